# Read bitline split over mismatch

Written by `make read-mismatch` (benches/sweeps.py) from runs of signoff sim on signoff/luzel.toml, each with the day it ended. Each section is the table that signoff printed for one run. Every macro bench simulates the extracted column slice in all sixteen columns with the periphery's schematics, which signoff labels 'on the schematic'; write and hold_snm simulate the schematic cell.

## bitline_split, 30 samples, at sf, -40 C

`signoff sim signoff/luzel.toml bitline_split --corner sf -j 2 --at temp=-40 --samples 30` exited with 0 (2026-12-26 23:17 UTC).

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

The bench's rows have no mismatch samples of their own, so signoff's table judges one value a row. Each mismatch sample's figures follow, as its measurement printed them, with their mean, sigma (n - 1), least and greatest:

| sample | dip_mv | release_margin_ps | rwlb_low_pct | rwlb_window_ps | split_decision_0_mv | split_decision_1_mv | split_decision_mv | split_mv | split_same_mv |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 112.85 | 331.51 | 1.83 | 229.7 | 231.41 | 212.64 | 212.64 | 275.79 | 304.75 |
| 2 | 115.88 | 313.61 | 1.88 | 222.56 | 225.04 | 202.47 | 202.47 | 263.27 | 291.44 |
| 3 | 112.12 | 324.29 | 1.74 | 240.54 | 247.36 | 226.63 | 226.63 | 290.63 | 330.74 |
| 4 | 113.84 | 321.59 | 1.69 | 255.46 | 266.5 | 239.11 | 239.11 | 309.79 | 355.16 |
| 5 | 117.99 | 333.57 | 1.97 | 216.4 | 206.09 | 196.85 | 196.85 | 252.37 | 288.91 |
| 6 | 114.44 | 328.1 | 1.73 | 238.84 | 244.58 | 225.37 | 225.37 | 284.7 | 325.16 |
| 7 | 115.69 | 328.76 | 1.75 | 241.23 | 237.8 | 228.61 | 228.61 | 293.62 | 334.77 |
| 8 | 114.49 | 328.34 | 1.69 | 242.51 | 249.28 | 233.58 | 233.58 | 298.32 | 332.59 |
| 9 | 112.14 | 337.76 | 1.8 | 232.08 | 236.74 | 217.58 | 217.58 | 281.99 | 310.68 |
| 10 | 117.88 | 313.75 | 1.88 | 224.69 | 230.04 | 205.25 | 205.25 | 265.5 | 295.84 |
| 11 | 113.24 | 348.07 | 1.68 | 252.43 | 262.31 | 241.64 | 241.64 | 313.14 | 344.37 |
| 12 | 118.11 | 324.63 | 1.83 | 236.02 | 232.56 | 218.49 | 218.49 | 282.45 | 314.25 |
| 13 | 113.41 | 321.03 | 1.77 | 236.9 | 238.92 | 224.51 | 224.51 | 285.86 | 324.99 |
| 14 | 114.13 | 328.32 | 1.78 | 235.54 | 241.61 | 221.76 | 221.76 | 281.06 | 316.26 |
| 15 | 116.27 | 347.03 | 1.9 | 217.99 | 212.56 | 194.51 | 194.51 | 252.15 | 280.51 |
| 16 | 115.06 | 320.45 | 1.86 | 224.6 | 224.22 | 204.94 | 204.94 | 263.04 | 293.55 |
| 17 | 114.09 | 315.93 | 1.72 | 238.11 | 246.86 | 216.44 | 216.44 | 275 | 322.22 |
| 18 | 114.21 | 308.52 | 1.77 | 237.11 | 238.98 | 218.61 | 218.61 | 279.76 | 327.05 |
| 19 | 115.8 | 359.97 | 1.99 | 215.68 | 210.72 | 193.68 | 193.68 | 251.15 | 293.55 |
| 20 | 114.61 | 330.66 | 1.72 | 241.67 | 240.72 | 225.12 | 225.12 | 288.72 | 333.41 |
| 21 | 112.48 | 325.65 | 1.71 | 245.13 | 248.75 | 230.53 | 230.53 | 298.48 | 334.14 |
| 22 | 113.08 | 349 | 1.77 | 238.22 | 242.77 | 225.78 | 225.78 | 289.69 | 328.82 |
| 23 | 113.78 | 319.78 | 1.74 | 241.95 | 249.11 | 228.39 | 228.39 | 294.57 | 327.68 |
| 24 | 111.85 | 328.88 | 1.78 | 238.86 | 244.79 | 224.48 | 224.48 | 289.86 | 319.59 |
| 25 | 113.15 | 318.39 | 1.67 | 251.23 | 252.36 | 242.03 | 242.03 | 311.78 | 353.03 |
| 26 | 113.26 | 322.91 | 1.69 | 254.43 | 260.41 | 245.56 | 245.56 | 312.31 | 349.28 |
| 27 | 114.08 | 320.23 | 1.83 | 227.87 | 221.67 | 212.9 | 212.9 | 275.41 | 300.35 |
| 28 | 114.06 | 319.76 | 1.74 | 240.34 | 244.11 | 223.13 | 223.13 | 289.54 | 327.65 |
| 29 | 118.1 | 318.49 | 1.86 | 224.45 | 224.65 | 204.85 | 204.85 | 262.3 | 300.59 |
| 30 | 113.85 | 347.5 | 1.79 | 228.2 | 229.68 | 213.73 | 213.73 | 272.12 | 304.93 |
| mean | 114.5 | 327.9 | 1.785 | 235.7 | 238.1 | 220 | 220 | 282.8 | 318.9 |
| sigma | 1.794 | 12.14 | 0.08337 | 10.8 | 14.66 | 13.93 | 13.93 | 17.62 | 20 |
| least | 111.8 | 308.5 | 1.67 | 215.7 | 206.1 | 193.7 | 193.7 | 251.2 | 280.5 |
| greatest | 118.1 | 360 | 1.99 | 255.5 | 266.5 | 245.6 | 245.6 | 313.1 | 355.2 |

## bitline_split, 30 samples, at ss

`signoff sim signoff/luzel.toml bitline_split --corner ss -j 2 --samples 30` exited with 0 (2026-12-26 22:47 UTC).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, extracted column | at least 120 | 241.12 | mV | ss | 241.12 | 241.12 | met on the schematic |
| RBL/RBLB swing at RWLB release with every unselected cell holding the same data, below the clamp onset | at most 450 | 278.72 | mV | ss | 278.72 | 278.72 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, slow NMOS corners | at most 150 | 101.98 | mV | ss | 101.98 | 101.98 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, below 25 % of VDD | at most 400 | 101.98 | mV | ss | 101.98 | 101.98 | met on the schematic |
| RBL/RBLB split at SAE with every unselected cell holding the opposite data, fast NMOS at -40 C | at least 120 | 241.12 | mV | ss temp=-40 | 241.12 | 241.12 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, held to the slow corners' bound | at most 150 | 101.98 | mV | ss temp=-40 | 101.98 | 101.98 | met on the schematic |
| dip of the selected cell's high node while RWLB falls, fast NMOS at -40 C, below 25 % of VDD | at most 400 | 101.98 | mV | ss temp=-40 | 101.98 | 101.98 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS | at least -10, at most 10 | 1.39 | % | ss | 1.39 | 1.39 | met on the schematic |
| lowest level of the read row's RWLB as a share of VDD, negative where it undershoots VSS, fast NMOS at -40 C | at least -10, at most 10 | 1.39 | % | ss temp=-40 | 1.39 | 1.39 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD | at least 0 | 333.64 | ps | ss | 333.64 | 333.64 | met on the schematic |
| SAE at 50 % after the read row's RWLB is back at 90 % of VDD, fast NMOS at -40 C | at least 0 | 333.64 | ps | ss temp=-40 | 333.64 | 333.64 | met on the schematic |
| RBL/RBLB split when the sense amplifier's latch has decided, the smaller of a stored 0 and a stored 1, opposite background | at least 90 | 188 | mV | ss | 188 | 188 | met on the schematic |

The bench's rows have no mismatch samples of their own, so signoff's table judges one value a row. Each mismatch sample's figures follow, as its measurement printed them, with their mean, sigma (n - 1), least and greatest:

| sample | dip_mv | release_margin_ps | rwlb_low_pct | rwlb_window_ps | split_decision_0_mv | split_decision_1_mv | split_decision_mv | split_mv | split_same_mv |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 102.65 | 345.49 | 1.41 | 262.81 | 202.97 | 180.26 | 180.26 | 235.85 | 270.64 |
| 2 | 104.13 | 328.14 | 1.43 | 254.33 | 192.94 | 166.96 | 166.96 | 219.42 | 264.88 |
| 3 | 103.74 | 333.4 | 1.37 | 271.63 | 201.86 | 187.53 | 187.53 | 242.27 | 296.89 |
| 4 | 102.65 | 333.45 | 1.35 | 286.11 | 207.94 | 198.78 | 198.78 | 256.65 | 302.03 |
| 5 | 105.4 | 340.49 | 1.47 | 247.48 | 187.67 | 159.09 | 159.09 | 208.51 | 261.57 |
| 6 | 102.76 | 343.52 | 1.36 | 269.7 | 181.55 | 184.85 | 181.55 | 238.21 | 290.28 |
| 7 | 104.39 | 336.25 | 1.38 | 271.04 | 206.78 | 189.3 | 189.3 | 244.29 | 285.06 |
| 8 | 103.5 | 340.5 | 1.34 | 273.61 | 214.03 | 185.72 | 185.72 | 242.61 | 290.33 |
| 9 | 103.54 | 355.59 | 1.39 | 263.52 | 183.98 | 181.17 | 181.17 | 236.63 | 282.15 |
| 10 | 104.59 | 321.23 | 1.45 | 255.46 | 175.66 | 180.46 | 175.66 | 229.93 | 264.32 |
| 11 | 101.83 | 359.54 | 1.35 | 283.66 | 214.43 | 195.72 | 195.72 | 257.74 | 308.36 |
| 12 | 105.34 | 341.08 | 1.41 | 267.24 | 203.2 | 195.36 | 195.36 | 248.83 | 278.52 |
| 13 | 104.14 | 332.54 | 1.4 | 267.36 | 211.69 | 183.59 | 183.59 | 235.82 | 286.98 |
| 14 | 103.55 | 339.3 | 1.39 | 266.82 | 178.33 | 182.43 | 178.33 | 232.44 | 280.33 |
| 15 | 104.57 | 355.29 | 1.43 | 249.29 | 166.43 | 165.04 | 165.04 | 213 | 259.98 |
| 16 | 103.64 | 327.97 | 1.43 | 255.93 | 187.51 | 166.57 | 166.57 | 217.78 | 269.28 |
| 17 | 102.72 | 327.17 | 1.35 | 268.41 | 210.46 | 187.25 | 187.25 | 235.88 | 294.42 |
| 18 | 104.08 | 319.98 | 1.4 | 266.34 | 207.15 | 185.54 | 185.54 | 241.7 | 294.67 |
| 19 | 101.59 | 371.57 | 1.49 | 247.62 | 168.17 | 164.4 | 164.4 | 211.84 | 257.23 |
| 20 | 103.06 | 339.02 | 1.34 | 273.4 | 204.09 | 182.97 | 182.97 | 237.46 | 298.82 |
| 21 | 103.99 | 337.92 | 1.35 | 275.83 | 202.78 | 185.14 | 185.14 | 242.99 | 292.55 |
| 22 | 101.7 | 361.17 | 1.4 | 267.45 | 192.6 | 186.6 | 186.6 | 236.75 | 291.99 |
| 23 | 101.45 | 335.74 | 1.37 | 272.36 | 191.23 | 195.46 | 191.23 | 250.28 | 282.6 |
| 24 | 102.32 | 336.18 | 1.39 | 269.09 | 187.69 | 182.45 | 182.45 | 239.06 | 288.5 |
| 25 | 102.15 | 332.95 | 1.33 | 282.39 | 208.6 | 194.27 | 194.27 | 253.28 | 310.05 |
| 26 | 102.25 | 337.81 | 1.36 | 283.65 | 221.53 | 205.35 | 205.35 | 263.16 | 308.82 |
| 27 | 102.18 | 329.46 | 1.41 | 259.01 | 203.53 | 179.78 | 179.78 | 230.12 | 266.84 |
| 28 | 101.96 | 331.21 | 1.37 | 270.32 | 211.89 | 173.48 | 173.48 | 231.39 | 285.52 |
| 29 | 105.87 | 332.02 | 1.43 | 255.68 | 200.5 | 174.28 | 174.28 | 223.07 | 264.16 |
| 30 | 102.52 | 363.28 | 1.39 | 257.31 | 193.81 | 172.82 | 172.82 | 221.94 | 272.61 |
| mean | 103.3 | 339.6 | 1.391 | 266.5 | 197.4 | 182.4 | 181.9 | 236 | 283.3 |
| sigma | 1.206 | 12.58 | 0.0398 | 10.51 | 14.17 | 11.01 | 10.93 | 13.77 | 15.39 |
| least | 101.5 | 320 | 1.33 | 247.5 | 166.4 | 159.1 | 159.1 | 208.5 | 257.2 |
| greatest | 105.9 | 371.6 | 1.49 | 286.1 | 221.5 | 205.3 | 205.3 | 263.2 | 310.1 |
