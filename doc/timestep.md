# Time step of 20 ps and reltol 1e-4

Written by `make timestep` (benches/sweeps.py) from runs of signoff sim on signoff/luzel.toml, each with the day it ended. Each section is the table that signoff printed for one run. Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.

## checkerboard at ss

`signoff sim signoff/luzel.toml checkerboard --corner ss -j 1` exited with 1 (2026-12-26 23:48 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, typical alone | at least 512 | 512 |  | ss | 512 | 512 | met on the schematic |
| checkerboard and inverse written and read in all 16 words at 40 MHz, transistors, every corner | at least 512 | 512 |  | ss | 512 | 512 | met on the schematic |
| average VDD current at 40 MHz, alternating checkerboard reads and writes | at most 100 | 125.39 | uA | ss | 125.39 | 125.39 | missed on the schematic |
| highest RBL or RBLB level above VDD during the checkerboard's writes | at most 100 | 30.27 | mV | ss | 30.27 | 30.27 | met on the schematic |

## bitline_split at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 1 --at temp=-40` exited with 0 (2026-12-26 21:13 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 288.71 | mV | sf temp=-40.0 | 288.71 | 288.71 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 314.34 | mV | sf temp=-40.0 | 314.34 | 314.34 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 112.52 | mV | sf temp=-40.0 | 112.52 | 112.52 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 112.52 | mV | sf temp=-40.0 | 112.52 | 112.52 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 288.71 | mV | sf temp=-40.0 | 288.71 | 288.71 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 112.52 | mV | sf temp=-40.0 | 112.52 | 112.52 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 112.52 | mV | sf temp=-40.0 | 112.52 | 112.52 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.76 | % | sf temp=-40.0 | 1.76 | 1.76 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.76 | % | sf temp=-40.0 | 1.76 | 1.76 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 323.83 | ps | sf temp=-40.0 | 323.83 | 323.83 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 323.83 | ps | sf temp=-40.0 | 323.83 | 323.83 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 224.9 | mV | sf temp=-40.0 | 224.9 | 224.9 | met on the schematic |

## read_access at ss, -40 C

`signoff sim signoff/luzel.toml read_access --corner ss -j 1 --at temp=-40` exited with 0 (2026-12-26 21:22 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CLK rising to valid DOUT at the flip-flop input, extracted column | at most 5 | 3.8568 | ns | ss temp=-40.0 | 3.8568 | 3.8568 | met on the schematic |
