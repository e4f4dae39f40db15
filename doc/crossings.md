# Crossings outside the corner table

Written by `make crossings` (benches/sweeps.py) from runs of signoff sim on signoff/luzel.toml, each with the day it ended. Each section is the table that signoff printed for one run. Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.

## checkerboard at sf, -40 C

`signoff sim signoff/luzel.toml checkerboard --corner sf -j 1 --at temp=-40` exited with 1 (2026-12-26 17:29 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, typical alone | at least 512 | 512 |  | sf temp=-40.0 | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, every corner | at least 512 | 512 |  | sf temp=-40.0 | 512 | 512 | met on the schematic |
| average VDD current at 40 MHz, alternating checkerboard reads and writes | at most 100 | 118.86 | uA | sf temp=-40.0 | 118.86 | 118.86 | missed on the schematic |
| highest RBL or RBLB level above VDD during the checkerboard's writes | at most 100 | 19.75 | mV | sf temp=-40.0 | 19.75 | 19.75 | met on the schematic |

## checkerboard at ff, -40 C

`signoff sim signoff/luzel.toml checkerboard --corner ff -j 1 --at temp=-40` exited with 1 (2026-12-26 17:50 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, typical alone | at least 512 | 512 |  | ff temp=-40.0 | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, every corner | at least 512 | 512 |  | ff temp=-40.0 | 512 | 512 | met on the schematic |
| average VDD current at 40 MHz, alternating checkerboard reads and writes | at most 100 | 160.55 | uA | ff temp=-40.0 | 160.55 | 160.55 | missed on the schematic |
| highest RBL or RBLB level above VDD during the checkerboard's writes | at most 100 | 39.66 | mV | ff temp=-40.0 | 39.66 | 39.66 | met on the schematic |

## bitline_split at ss, 85 C

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at temp=85` exited with 0 (2026-12-26 13:27 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 232.58 | mV | ss temp=85.0 | 232.58 | 232.58 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 241.2 | mV | ss temp=85.0 | 241.2 | 241.2 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 100.86 | mV | ss temp=85.0 | 100.86 | 100.86 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 100.86 | mV | ss temp=85.0 | 100.86 | 100.86 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 232.58 | mV | ss temp=85.0 | 232.58 | 232.58 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 100.86 | mV | ss temp=85.0 | 100.86 | 100.86 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 100.86 | mV | ss temp=85.0 | 100.86 | 100.86 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.84 | % | ss temp=85.0 | 0.84 | 0.84 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.84 | % | ss temp=85.0 | 0.84 | 0.84 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 266.66 | ps | ss temp=85.0 | 266.66 | 266.66 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 266.66 | ps | ss temp=85.0 | 266.66 | 266.66 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 191.52 | mV | ss temp=85.0 | 191.52 | 191.52 | met on the schematic |

## bitline_split at ff, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at temp=-40` exited with 0 (2026-12-26 13:29 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 407.54 | mV | ff temp=-40.0 | 407.54 | 407.54 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 420.52 | mV | ff temp=-40.0 | 420.52 | 420.52 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 143.86 | mV | ff temp=-40.0 | 143.86 | 143.86 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 143.86 | mV | ff temp=-40.0 | 143.86 | 143.86 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 407.54 | mV | ff temp=-40.0 | 407.54 | 407.54 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 143.86 | mV | ff temp=-40.0 | 143.86 | 143.86 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 143.86 | mV | ff temp=-40.0 | 143.86 | 143.86 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.53 | % | ff temp=-40.0 | 1.53 | 1.53 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.53 | % | ff temp=-40.0 | 1.53 | 1.53 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 136.18 | ps | ff temp=-40.0 | 136.18 | 136.18 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 136.18 | ps | ff temp=-40.0 | 136.18 | 136.18 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 319.53 | mV | ff temp=-40.0 | 319.53 | 319.53 | met on the schematic |

## bitline_split at fs, 85 C

`signoff sim signoff/luzel.toml bitline_split --corner fs -j 1 --at temp=85` exited with 0 (2026-12-26 13:31 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 223 | mV | fs temp=85.0 | 223 | 223 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 231.03 | mV | fs temp=85.0 | 231.03 | 231.03 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 95.51 | mV | fs temp=85.0 | 95.51 | 95.51 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 95.51 | mV | fs temp=85.0 | 95.51 | 95.51 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 223 | mV | fs temp=85.0 | 223 | 223 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 95.51 | mV | fs temp=85.0 | 95.51 | 95.51 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 95.51 | mV | fs temp=85.0 | 95.51 | 95.51 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.86 | % | fs temp=85.0 | 0.86 | 0.86 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.86 | % | fs temp=85.0 | 0.86 | 0.86 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 187.06 | ps | fs temp=85.0 | 187.06 | 187.06 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 187.06 | ps | fs temp=85.0 | 187.06 | 187.06 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 183.6 | mV | fs temp=85.0 | 183.6 | 183.6 | met on the schematic |

## bitline_split at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 1 --at temp=-40` exited with 0 (2026-12-26 13:33 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 288.58 | mV | sf temp=-40.0 | 288.58 | 288.58 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 314.19 | mV | sf temp=-40.0 | 314.19 | 314.19 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 111.87 | mV | sf temp=-40.0 | 111.87 | 111.87 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 111.87 | mV | sf temp=-40.0 | 111.87 | 111.87 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 288.58 | mV | sf temp=-40.0 | 288.58 | 288.58 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 111.87 | mV | sf temp=-40.0 | 111.87 | 111.87 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 111.87 | mV | sf temp=-40.0 | 111.87 | 111.87 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.77 | % | sf temp=-40.0 | 1.77 | 1.77 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.77 | % | sf temp=-40.0 | 1.77 | 1.77 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 322.25 | ps | sf temp=-40.0 | 322.25 | 322.25 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 322.25 | ps | sf temp=-40.0 | 322.25 | 322.25 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 224.84 | mV | sf temp=-40.0 | 224.84 | 224.84 | met on the schematic |

## bitline_split at ss, 1.98 V

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at vdd=1.98` exited with 0 (2026-12-26 13:37 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 343.3 | mV | ss vdd=1.98 | 343.3 | 343.3 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 357.69 | mV | ss vdd=1.98 | 357.69 | 357.69 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 134.6 | mV | ss vdd=1.98 | 134.6 | 134.6 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 134.6 | mV | ss vdd=1.98 | 134.6 | 134.6 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 343.3 | mV | ss temp=-40 vdd=1.98 | 343.3 | 343.3 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 134.6 | mV | ss temp=-40 vdd=1.98 | 134.6 | 134.6 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 134.6 | mV | ss temp=-40 vdd=1.98 | 134.6 | 134.6 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.42 | % | ss vdd=1.98 | 1.42 | 1.42 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.42 | % | ss temp=-40 vdd=1.98 | 1.42 | 1.42 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 204.69 | ps | ss vdd=1.98 | 204.69 | 204.69 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 204.69 | ps | ss temp=-40 vdd=1.98 | 204.69 | 204.69 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 271.61 | mV | ss vdd=1.98 | 271.61 | 271.61 | met on the schematic |

## bitline_split at ff, 1.62 V

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at vdd=1.62` exited with 0 (2026-12-26 13:40 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 264.79 | mV | ff vdd=1.62 | 264.79 | 264.79 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 270.66 | mV | ff vdd=1.62 | 270.66 | 270.66 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 106.59 | mV | ff vdd=1.62 | 106.59 | 106.59 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 106.59 | mV | ff vdd=1.62 | 106.59 | 106.59 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 298.75 | mV | ff temp=-40 vdd=1.62 | 298.75 | 298.75 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 109.91 | mV | ff temp=-40 vdd=1.62 | 109.91 | 109.91 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 109.91 | mV | ff temp=-40 vdd=1.62 | 109.91 | 109.91 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.1 | % | ff vdd=1.62 | 1.1 | 1.1 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.31 | % | ff temp=-40 vdd=1.62 | 1.31 | 1.31 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 151.43 | ps | ff vdd=1.62 | 151.43 | 151.43 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 196.1 | ps | ff temp=-40 vdd=1.62 | 196.1 | 196.1 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 218.24 | mV | ff vdd=1.62 | 218.24 | 218.24 | met on the schematic |

## write, 20 samples, at ss, 85 C

`signoff sim signoff/luzel.toml write --corner ss -j 1 --at temp=85 --samples 20` exited with 0 (2026-12-26 17:04 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ss temp=85.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ff, -40 C

`signoff sim signoff/luzel.toml write --corner ff -j 1 --at temp=-40 --samples 20` exited with 0 (2026-12-26 17:07 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ff temp=-40.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at fs, 85 C

`signoff sim signoff/luzel.toml write --corner fs -j 1 --at temp=85 --samples 20` exited with 0 (2026-12-26 17:09 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | fs temp=85.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at sf, -40 C

`signoff sim signoff/luzel.toml write --corner sf -j 1 --at temp=-40 --samples 20` exited with 0 (2026-12-26 17:11 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | sf temp=-40.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ss, 1.98 V

`signoff sim signoff/luzel.toml write --corner ss -j 1 --at vdd=1.98 --samples 20` exited with 0 (2026-12-26 17:14 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ss vdd=1.98 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ff, 1.62 V

`signoff sim signoff/luzel.toml write --corner ff -j 1 --at vdd=1.62 --samples 20` exited with 0 (2026-12-26 17:16 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ff vdd=1.62 sample 1 | 1 | 1 | met on the schematic |

## hold_snm, 100 samples, at ss, 85 C

`signoff sim signoff/luzel.toml hold_snm --corner ss -j 1 --at temp=85 --samples 100` exited with 0 (2026-12-26 17:17 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 658.75 | mV | ss temp=85.0 sample 96 | 658.75 | 692.19 | met on the schematic |

## hold_snm, 100 samples, at ff, -40 C

`signoff sim signoff/luzel.toml hold_snm --corner ff -j 1 --at temp=-40 --samples 100` exited with 0 (2026-12-26 17:18 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 740.15 | mV | ff temp=-40.0 sample 18 | 740.15 | 789.82 | met on the schematic |

## hold_snm, 100 samples, at fs, 85 C

`signoff sim signoff/luzel.toml hold_snm --corner fs -j 1 --at temp=85 --samples 100` exited with 0 (2026-12-26 17:19 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 638.77 | mV | fs temp=85.0 sample 88 | 638.77 | 667.77 | met on the schematic |

## hold_snm, 100 samples, at sf, -40 C

`signoff sim signoff/luzel.toml hold_snm --corner sf -j 1 --at temp=-40 --samples 100` exited with 0 (2026-12-26 17:20 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 565.22 | mV | sf temp=-40.0 sample 18 | 565.22 | 625.74 | met on the schematic |

## hold_snm, 100 samples, at ss, 1.98 V

`signoff sim signoff/luzel.toml hold_snm --corner ss -j 1 --at vdd=1.98 --samples 100` exited with 0 (2026-12-26 17:21 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 787.89 | mV | ss vdd=1.98 sample 18 | 787.89 | 842.75 | met on the schematic |

## hold_snm, 100 samples, at ff, 1.62 V

`signoff sim signoff/luzel.toml hold_snm --corner ff -j 1 --at vdd=1.62 --samples 100` exited with 0 (2026-12-26 17:22 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 616.73 | mV | ff vdd=1.62 sample 96 | 616.73 | 650.03 | met on the schematic |
