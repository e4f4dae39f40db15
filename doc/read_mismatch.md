# Read bitline split over mismatch

Written by `make read-mismatch` (benches/sweeps.py) from runs of signoff sim on signoff/luzel.toml, each with the day it ended. Each section is the table that signoff printed for one run. Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.

## bitline_split, 30 samples, at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 1 --at temp=-40 --samples 30` exited with 0 (2026-12-25 19:34 UTC).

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

The bench's rows have no mismatch samples of their own, so signoff's table judges one value a row. Each mismatch sample's figures follow, as its measurement printed them, with their mean, sigma (n - 1), least and greatest:

| sample | dip_mv | release_margin_ps | rwlb_low_pct | rwlb_window_ps | split_mv | split_same_mv |
|---|---|---|---|---|---|---|
| 1 | 120.58 | 267.16 | 1.8 | 195.44 | 206.4 | 229.87 |
| 2 | 118.36 | 282.78 | 1.78 | 199.07 | 217.6 | 235.55 |
| 3 | 120.12 | 294.65 | 1.75 | 200.67 | 217.2 | 247.7 |
| 4 | 120.18 | 282.5 | 1.82 | 199.16 | 212.64 | 246.36 |
| 5 | 120.75 | 309.98 | 1.74 | 200.71 | 214.36 | 240.71 |
| 6 | 119.49 | 273.28 | 1.77 | 197.07 | 213.61 | 236.94 |
| 7 | 120.15 | 306 | 1.74 | 200.08 | 207.33 | 238.63 |
| 8 | 120.84 | 303.61 | 1.88 | 195.93 | 208.56 | 235.43 |
| 9 | 118.7 | 282.92 | 1.8 | 199.52 | 214.91 | 238.61 |
| 10 | 120.22 | 303.21 | 1.83 | 196.46 | 213.16 | 232.08 |
| 11 | 121.29 | 280.62 | 1.72 | 201.04 | 216.32 | 243.91 |
| 12 | 119.02 | 276.61 | 1.72 | 201.68 | 213.22 | 243.25 |
| 13 | 118.57 | 289.83 | 1.71 | 205.57 | 228.9 | 246.43 |
| 14 | 118.15 | 289.26 | 1.67 | 209.83 | 240.03 | 258.07 |
| 15 | 119.21 | 288.28 | 1.7 | 214.04 | 240.86 | 268.16 |
| 16 | 119.94 | 286.65 | 1.87 | 195.09 | 213.62 | 236.36 |
| 17 | 121.41 | 292.71 | 1.7 | 198.32 | 213.84 | 245.58 |
| 18 | 116.81 | 282.48 | 1.68 | 208.9 | 230.85 | 254.54 |
| 19 | 118.94 | 254.41 | 1.74 | 208.34 | 235.94 | 262.37 |
| 20 | 118.25 | 290.92 | 1.75 | 198.13 | 214.6 | 238.68 |
| 21 | 120.93 | 293.03 | 1.73 | 202.65 | 220.85 | 251.42 |
| 22 | 119.8 | 278.18 | 1.78 | 197.14 | 211.74 | 237.7 |
| 23 | 118.58 | 275.78 | 1.74 | 209.37 | 236.95 | 257.48 |
| 24 | 119.11 | 278.3 | 1.85 | 195.57 | 204.9 | 238.04 |
| 25 | 118.77 | 276.81 | 1.84 | 197.1 | 208.44 | 230.33 |
| 26 | 118.16 | 284.05 | 1.86 | 190.61 | 204.9 | 225.79 |
| 27 | 117.92 | 279.06 | 1.74 | 201.83 | 216.79 | 247.54 |
| 28 | 118.75 | 287.02 | 1.73 | 203.37 | 221.66 | 249.21 |
| 29 | 118.6 | 261.83 | 1.78 | 202.7 | 217.48 | 241.91 |
| 30 | 118.15 | 275.01 | 1.64 | 213.94 | 245.56 | 262.8 |
| mean | 119.3 | 284.2 | 1.762 | 201.3 | 218.8 | 244 |
| sigma | 1.139 | 12.4 | 0.0615 | 5.733 | 11.32 | 10.47 |
| least | 116.8 | 254.4 | 1.64 | 190.6 | 204.9 | 225.8 |
| greatest | 121.4 | 310 | 1.88 | 214 | 245.6 | 268.2 |

## bitline_split, 30 samples, at ss

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 3 --samples 30` exited with 0 (2026-12-25 19:55 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 208.25 | mV | ss | 208.25 | 208.25 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 211.98 | mV | ss | 211.98 | 211.98 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 102.97 | mV | ss | 102.97 | 102.97 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 102.97 | mV | ss | 102.97 | 102.97 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 208.25 | mV | ss temp=-40 | 208.25 | 208.25 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 102.97 | mV | ss temp=-40 | 102.97 | 102.97 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 102.97 | mV | ss temp=-40 | 102.97 | 102.97 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.37 | % | ss | 1.37 | 1.37 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.37 | % | ss temp=-40 | 1.37 | 1.37 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 310.9 | ps | ss | 310.9 | 310.9 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 310.9 | ps | ss temp=-40 | 310.9 | 310.9 | met on the schematic |

The bench's rows have no mismatch samples of their own, so signoff's table judges one value a row. Each mismatch sample's figures follow, as its measurement printed them, with their mean, sigma (n - 1), least and greatest:

| sample | dip_mv | release_margin_ps | rwlb_low_pct | rwlb_window_ps | split_mv | split_same_mv |
|---|---|---|---|---|---|---|
| 1 | 106.36 | 291.57 | 1.36 | 227.96 | 199.12 | 222.18 |
| 2 | 104.48 | 311.38 | 1.36 | 231.25 | 202.93 | 210.59 |
| 3 | 104.13 | 325.07 | 1.37 | 232.72 | 191.17 | 217.7 |
| 4 | 107.91 | 312.28 | 1.38 | 231.31 | 204.23 | 223.54 |
| 5 | 105.23 | 346.86 | 1.36 | 233.85 | 197.74 | 232.09 |
| 6 | 105.98 | 297.04 | 1.34 | 230.03 | 187.79 | 211.83 |
| 7 | 105.53 | 338.03 | 1.35 | 232.35 | 188.34 | 213.56 |
| 8 | 103.96 | 337.83 | 1.41 | 228.45 | 199.75 | 219.42 |
| 9 | 106.01 | 315.99 | 1.35 | 232.95 | 188.94 | 215.02 |
| 10 | 107.54 | 331.62 | 1.39 | 229.86 | 185.92 | 210.93 |
| 11 | 107.63 | 312.57 | 1.31 | 234.25 | 196.57 | 228.45 |
| 12 | 105.7 | 306.75 | 1.31 | 235.2 | 183.14 | 233.06 |
| 13 | 103.12 | 319.13 | 1.33 | 237.96 | 197.82 | 221.06 |
| 14 | 104.48 | 322.12 | 1.3 | 243.64 | 212.02 | 231.05 |
| 15 | 106.01 | 322.21 | 1.32 | 248.67 | 229.06 | 256.36 |
| 16 | 105.97 | 312.71 | 1.42 | 226.88 | 198.91 | 207.34 |
| 17 | 105.53 | 320.84 | 1.32 | 230.98 | 200.04 | 226.42 |
| 18 | 105.76 | 309.66 | 1.31 | 242.16 | 199.02 | 242.27 |
| 19 | 107.79 | 275.74 | 1.35 | 242.1 | 205.74 | 233.98 |
| 20 | 103.56 | 315.85 | 1.36 | 230.7 | 196.03 | 226.07 |
| 21 | 107.87 | 322.75 | 1.34 | 235.7 | 210.89 | 237.47 |
| 22 | 105.95 | 305.31 | 1.35 | 229.47 | 186.16 | 226.4 |
| 23 | 105.45 | 308.53 | 1.36 | 242.47 | 204.36 | 234.2 |
| 24 | 104.28 | 302.12 | 1.39 | 227.2 | 186.86 | 207.08 |
| 25 | 105.08 | 303.38 | 1.4 | 230.98 | 187.48 | 227.95 |
| 26 | 105.89 | 316.27 | 1.4 | 221.71 | 188.4 | 214.63 |
| 27 | 103.14 | 302.37 | 1.33 | 234.97 | 195.2 | 234.64 |
| 28 | 105.29 | 315.57 | 1.35 | 235.95 | 187.68 | 221.51 |
| 29 | 105.74 | 286.82 | 1.35 | 235.52 | 208.4 | 217.09 |
| 30 | 105.08 | 302.91 | 1.28 | 247.15 | 214.83 | 241 |
| mean | 105.5 | 313 | 1.352 | 234.1 | 197.8 | 224.8 |
| sigma | 1.324 | 15.11 | 0.03395 | 6.241 | 10.46 | 11.54 |
| least | 103.1 | 275.7 | 1.28 | 221.7 | 183.1 | 207.1 |
| greatest | 107.9 | 346.9 | 1.42 | 248.7 | 229.1 | 256.4 |
