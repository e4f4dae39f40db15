# Crossings outside the corner table

Written by `make crossings` (benches/sweeps.py) from runs of signoff sim on signoff/luzel.toml, each with the day it ended. Each section is the table that signoff printed for one run. Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.

## checkerboard at sf, -40 C

`signoff sim signoff/luzel.toml checkerboard --corner sf -j 1 --at temp=-40` exited with 1 (2026-12-25 18:54 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, typical alone | at least 512 | 512 |  | sf temp=-40.0 | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, every corner | at least 512 | 512 |  | sf temp=-40.0 | 512 | 512 | met on the schematic |
| average VDD current at 40 MHz, alternating checkerboard reads and writes | at most 100 | 162.05 | uA | sf temp=-40.0 | 162.05 | 162.05 | missed on the schematic |

## checkerboard at ff, -40 C

`signoff sim signoff/luzel.toml checkerboard --corner ff -j 1 --at temp=-40` exited with 1 (2026-12-25 19:38 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, typical alone | at least 512 | 512 |  | ff temp=-40.0 | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, every corner | at least 512 | 512 |  | ff temp=-40.0 | 512 | 512 | met on the schematic |
| average VDD current at 40 MHz, alternating checkerboard reads and writes | at most 100 | 210.03 | uA | ff temp=-40.0 | 210.03 | 210.03 | missed on the schematic |

## bitline_split at ss, 85 C

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at temp=85` exited with 0 (2026-12-25 19:37 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 195.5 | mV | ss temp=85.0 | 195.5 | 195.5 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 210.72 | mV | ss temp=85.0 | 210.72 | 210.72 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 100.59 | mV | ss temp=85.0 | 100.59 | 100.59 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 100.59 | mV | ss temp=85.0 | 100.59 | 100.59 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 195.5 | mV | ss temp=85.0 | 195.5 | 195.5 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 100.59 | mV | ss temp=85.0 | 100.59 | 100.59 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 100.59 | mV | ss temp=85.0 | 100.59 | 100.59 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.78 | % | ss temp=85.0 | 0.78 | 0.78 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.78 | % | ss temp=85.0 | 0.78 | 0.78 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 251.61 | ps | ss temp=85.0 | 251.61 | 251.61 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 251.61 | ps | ss temp=85.0 | 251.61 | 251.61 | met on the schematic |

## bitline_split at ff, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at temp=-40` exited with 0 (2026-12-25 19:38 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 278.84 | mV | ff temp=-40.0 | 278.84 | 278.84 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 314.61 | mV | ff temp=-40.0 | 314.61 | 314.61 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 135.57 | mV | ff temp=-40.0 | 135.57 | 135.57 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 135.57 | mV | ff temp=-40.0 | 135.57 | 135.57 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 278.84 | mV | ff temp=-40.0 | 278.84 | 278.84 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 135.57 | mV | ff temp=-40.0 | 135.57 | 135.57 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 135.57 | mV | ff temp=-40.0 | 135.57 | 135.57 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.52 | % | ff temp=-40.0 | 1.52 | 1.52 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.52 | % | ff temp=-40.0 | 1.52 | 1.52 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 112.27 | ps | ff temp=-40.0 | 112.27 | 112.27 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 112.27 | ps | ff temp=-40.0 | 112.27 | 112.27 | met on the schematic |

## bitline_split at fs, 85 C

`signoff sim signoff/luzel.toml bitline_split --corner fs -j 1 --at temp=85` exited with 0 (2026-12-25 19:39 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 184.09 | mV | fs temp=85.0 | 184.09 | 184.09 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 197.83 | mV | fs temp=85.0 | 197.83 | 197.83 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 97.82 | mV | fs temp=85.0 | 97.82 | 97.82 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 97.82 | mV | fs temp=85.0 | 97.82 | 97.82 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 184.09 | mV | fs temp=85.0 | 184.09 | 184.09 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 97.82 | mV | fs temp=85.0 | 97.82 | 97.82 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 97.82 | mV | fs temp=85.0 | 97.82 | 97.82 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.79 | % | fs temp=85.0 | 0.79 | 0.79 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.79 | % | fs temp=85.0 | 0.79 | 0.79 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 176.81 | ps | fs temp=85.0 | 176.81 | 176.81 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 176.81 | ps | fs temp=85.0 | 176.81 | 176.81 | met on the schematic |

## bitline_split at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 1 --at temp=-40` exited with 0 (2026-12-25 19:39 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 221.31 | mV | sf temp=-40.0 | 221.31 | 221.31 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 235.64 | mV | sf temp=-40.0 | 235.64 | 235.64 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 118.43 | mV | sf temp=-40.0 | 118.43 | 118.43 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 118.43 | mV | sf temp=-40.0 | 118.43 | 118.43 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 221.31 | mV | sf temp=-40.0 | 221.31 | 221.31 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 118.43 | mV | sf temp=-40.0 | 118.43 | 118.43 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 118.43 | mV | sf temp=-40.0 | 118.43 | 118.43 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.75 | % | sf temp=-40.0 | 1.75 | 1.75 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.75 | % | sf temp=-40.0 | 1.75 | 1.75 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 282.94 | ps | sf temp=-40.0 | 282.94 | 282.94 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 282.94 | ps | sf temp=-40.0 | 282.94 | 282.94 | met on the schematic |

## bitline_split at ss, 1.98 V

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at vdd=1.98` exited with 0 (2026-12-25 19:43 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 248.51 | mV | ss vdd=1.98 | 248.51 | 248.51 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 275.53 | mV | ss vdd=1.98 | 275.53 | 275.53 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 135.99 | mV | ss vdd=1.98 | 135.99 | 135.99 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 135.99 | mV | ss vdd=1.98 | 135.99 | 135.99 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 248.51 | mV | ss temp=-40 vdd=1.98 | 248.51 | 248.51 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 135.99 | mV | ss temp=-40 vdd=1.98 | 135.99 | 135.99 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 135.99 | mV | ss temp=-40 vdd=1.98 | 135.99 | 135.99 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.44 | % | ss vdd=1.98 | 1.44 | 1.44 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.44 | % | ss temp=-40 vdd=1.98 | 1.44 | 1.44 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 192.98 | ps | ss vdd=1.98 | 192.98 | 192.98 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 192.98 | ps | ss temp=-40 vdd=1.98 | 192.98 | 192.98 | met on the schematic |

## bitline_split at ff, 1.62 V

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at vdd=1.62` exited with 0 (2026-12-25 19:43 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 210.63 | mV | ff vdd=1.62 | 210.63 | 210.63 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 228.02 | mV | ff vdd=1.62 | 228.02 | 228.02 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 108.37 | mV | ff vdd=1.62 | 108.37 | 108.37 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 108.37 | mV | ff vdd=1.62 | 108.37 | 108.37 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 229.4 | mV | ff temp=-40 vdd=1.62 | 229.4 | 229.4 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 112.73 | mV | ff temp=-40 vdd=1.62 | 112.73 | 112.73 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 112.73 | mV | ff temp=-40 vdd=1.62 | 112.73 | 112.73 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.02 | % | ff vdd=1.62 | 1.02 | 1.02 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.27 | % | ff temp=-40 vdd=1.62 | 1.27 | 1.27 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 128.14 | ps | ff vdd=1.62 | 128.14 | 128.14 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 164.69 | ps | ff temp=-40 vdd=1.62 | 164.69 | 164.69 | met on the schematic |

## write, 20 samples, at ss, 85 C

`signoff sim signoff/luzel.toml write --corner ss -j 1 --at temp=85 --samples 20` exited with 0 (2026-12-25 19:44 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ss temp=85.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ff, -40 C

`signoff sim signoff/luzel.toml write --corner ff -j 1 --at temp=-40 --samples 20` exited with 0 (2026-12-25 19:45 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ff temp=-40.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at fs, 85 C

`signoff sim signoff/luzel.toml write --corner fs -j 1 --at temp=85 --samples 20` exited with 0 (2026-12-25 19:46 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | fs temp=85.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at sf, -40 C

`signoff sim signoff/luzel.toml write --corner sf -j 1 --at temp=-40 --samples 20` exited with 0 (2026-12-25 19:47 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | sf temp=-40.0 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ss, 1.98 V

`signoff sim signoff/luzel.toml write --corner ss -j 1 --at vdd=1.98 --samples 20` exited with 0 (2026-12-25 19:47 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ss vdd=1.98 sample 1 | 1 | 1 | met on the schematic |

## write, 20 samples, at ff, 1.62 V

`signoff sim signoff/luzel.toml write --corner ff -j 1 --at vdd=1.62 --samples 20` exited with 0 (2026-12-25 19:48 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cell written in both directions within a 2 ns WWL pulse, schematic, each of 100 mismatch samples | at least 1 | 1 |  | ff vdd=1.62 sample 1 | 1 | 1 | met on the schematic |

## hold_snm, 100 samples, at ss, 85 C

`signoff sim signoff/luzel.toml hold_snm --corner ss -j 1 --at temp=85 --samples 100` exited with 0 (2026-12-25 19:48 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 658.75 | mV | ss temp=85.0 sample 96 | 658.75 | 692.19 | met on the schematic |

## hold_snm, 100 samples, at ff, -40 C

`signoff sim signoff/luzel.toml hold_snm --corner ff -j 1 --at temp=-40 --samples 100` exited with 0 (2026-12-25 19:49 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 740.15 | mV | ff temp=-40.0 sample 18 | 740.15 | 789.82 | met on the schematic |

## hold_snm, 100 samples, at fs, 85 C

`signoff sim signoff/luzel.toml hold_snm --corner fs -j 1 --at temp=85 --samples 100` exited with 0 (2026-12-25 19:49 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 638.77 | mV | fs temp=85.0 sample 88 | 638.77 | 667.77 | met on the schematic |

## hold_snm, 100 samples, at sf, -40 C

`signoff sim signoff/luzel.toml hold_snm --corner sf -j 1 --at temp=-40 --samples 100` exited with 0 (2026-12-25 19:49 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 565.22 | mV | sf temp=-40.0 sample 18 | 565.22 | 625.74 | met on the schematic |

## hold_snm, 100 samples, at ss, 1.98 V

`signoff sim signoff/luzel.toml hold_snm --corner ss -j 1 --at vdd=1.98 --samples 100` exited with 0 (2026-12-25 19:50 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 787.89 | mV | ss vdd=1.98 sample 18 | 787.89 | 842.75 | met on the schematic |

## hold_snm, 100 samples, at ff, 1.62 V

`signoff sim signoff/luzel.toml hold_snm --corner ff -j 1 --at vdd=1.62 --samples 100` exited with 0 (2026-12-25 19:50 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum butterfly hold SNM, schematic, each of 100 mismatch samples | at least 200 | 616.73 | mV | ff vdd=1.62 sample 96 | 616.73 | 650.03 | met on the schematic |
