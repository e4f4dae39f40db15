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

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at temp=85` exited with 0 (2026-12-26 06:20 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 212.39 | mV | ss temp=85.0 | 212.39 | 212.39 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 228.08 | mV | ss temp=85.0 | 228.08 | 228.08 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 98.07 | mV | ss temp=85.0 | 98.07 | 98.07 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 98.07 | mV | ss temp=85.0 | 98.07 | 98.07 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 212.39 | mV | ss temp=85.0 | 212.39 | 212.39 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 98.07 | mV | ss temp=85.0 | 98.07 | 98.07 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 98.07 | mV | ss temp=85.0 | 98.07 | 98.07 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.85 | % | ss temp=85.0 | 0.85 | 0.85 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.85 | % | ss temp=85.0 | 0.85 | 0.85 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 261.75 | ps | ss temp=85.0 | 261.75 | 261.75 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 261.75 | ps | ss temp=85.0 | 261.75 | 261.75 | met on the schematic |

## bitline_split at ff, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at temp=-40` exited with 0 (2026-12-26 06:20 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 298.27 | mV | ff temp=-40.0 | 298.27 | 298.27 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 336.68 | mV | ff temp=-40.0 | 336.68 | 336.68 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 132.68 | mV | ff temp=-40.0 | 132.68 | 132.68 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 132.68 | mV | ff temp=-40.0 | 132.68 | 132.68 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 298.27 | mV | ff temp=-40.0 | 298.27 | 298.27 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 132.68 | mV | ff temp=-40.0 | 132.68 | 132.68 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 132.68 | mV | ff temp=-40.0 | 132.68 | 132.68 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.57 | % | ff temp=-40.0 | 1.57 | 1.57 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.57 | % | ff temp=-40.0 | 1.57 | 1.57 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 124.88 | ps | ff temp=-40.0 | 124.88 | 124.88 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 124.88 | ps | ff temp=-40.0 | 124.88 | 124.88 | met on the schematic |

## bitline_split at fs, 85 C

`signoff sim signoff/luzel.toml bitline_split --corner fs -j 1 --at temp=85` exited with 0 (2026-12-26 06:20 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 198.75 | mV | fs temp=85.0 | 198.75 | 198.75 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 212.77 | mV | fs temp=85.0 | 212.77 | 212.77 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 93.69 | mV | fs temp=85.0 | 93.69 | 93.69 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 93.69 | mV | fs temp=85.0 | 93.69 | 93.69 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 198.75 | mV | fs temp=85.0 | 198.75 | 198.75 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 93.69 | mV | fs temp=85.0 | 93.69 | 93.69 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 93.69 | mV | fs temp=85.0 | 93.69 | 93.69 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 0.89 | % | fs temp=85.0 | 0.89 | 0.89 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 0.89 | % | fs temp=85.0 | 0.89 | 0.89 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 183.65 | ps | fs temp=85.0 | 183.65 | 183.65 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 183.65 | ps | fs temp=85.0 | 183.65 | 183.65 | met on the schematic |

## bitline_split at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 1 --at temp=-40` exited with 0 (2026-12-26 06:21 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 270.82 | mV | sf temp=-40.0 | 270.82 | 270.82 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 287.15 | mV | sf temp=-40.0 | 287.15 | 287.15 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 111.59 | mV | sf temp=-40.0 | 111.59 | 111.59 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 111.59 | mV | sf temp=-40.0 | 111.59 | 111.59 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 270.82 | mV | sf temp=-40.0 | 270.82 | 270.82 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 111.59 | mV | sf temp=-40.0 | 111.59 | 111.59 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 111.59 | mV | sf temp=-40.0 | 111.59 | 111.59 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.82 | % | sf temp=-40.0 | 1.82 | 1.82 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.82 | % | sf temp=-40.0 | 1.82 | 1.82 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 310.1 | ps | sf temp=-40.0 | 310.1 | 310.1 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 310.1 | ps | sf temp=-40.0 | 310.1 | 310.1 | met on the schematic |

## bitline_split at ss, 1.98 V

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 1 --at vdd=1.98` exited with 0 (2026-12-26 06:23 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 276.27 | mV | ss vdd=1.98 | 276.27 | 276.27 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 305.47 | mV | ss vdd=1.98 | 305.47 | 305.47 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 131.13 | mV | ss vdd=1.98 | 131.13 | 131.13 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 131.13 | mV | ss vdd=1.98 | 131.13 | 131.13 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 276.27 | mV | ss temp=-40 vdd=1.98 | 276.27 | 276.27 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 131.13 | mV | ss temp=-40 vdd=1.98 | 131.13 | 131.13 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 131.13 | mV | ss temp=-40 vdd=1.98 | 131.13 | 131.13 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.47 | % | ss vdd=1.98 | 1.47 | 1.47 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.47 | % | ss temp=-40 vdd=1.98 | 1.47 | 1.47 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 200.21 | ps | ss vdd=1.98 | 200.21 | 200.21 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 200.21 | ps | ss temp=-40 vdd=1.98 | 200.21 | 200.21 | met on the schematic |

## bitline_split at ff, 1.62 V

`signoff sim signoff/luzel.toml bitline_split --corner ff -j 1 --at vdd=1.62` exited with 0 (2026-12-26 06:23 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 225.99 | mV | ff vdd=1.62 | 225.99 | 225.99 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 244.27 | mV | ff vdd=1.62 | 244.27 | 244.27 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 103.63 | mV | ff vdd=1.62 | 103.63 | 103.63 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 103.63 | mV | ff vdd=1.62 | 103.63 | 103.63 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 260.39 | mV | ff temp=-40 vdd=1.62 | 260.39 | 260.39 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 107.57 | mV | ff temp=-40 vdd=1.62 | 107.57 | 107.57 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 107.57 | mV | ff temp=-40 vdd=1.62 | 107.57 | 107.57 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.12 | % | ff vdd=1.62 | 1.12 | 1.12 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.35 | % | ff temp=-40 vdd=1.62 | 1.35 | 1.35 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 142.85 | ps | ff vdd=1.62 | 142.85 | 142.85 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 185.16 | ps | ff temp=-40 vdd=1.62 | 185.16 | 185.16 | met on the schematic |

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
