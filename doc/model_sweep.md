# Read failure rate against supply

Written by `make model-sweep` (model/sweep.py) from runs of the model bench through signoff sim on signoff/luzel.toml, one a corner and supply at the corner's temperature, each with the time it ended. The split columns are the model's split at the sense amplifier's decision for a stored 0 and a stored 1, from block runs on the schematic cell and sense amplifier and the extracted slice. The failure rate is the model's, with the noise estimate from .noise included. split_error_pct compares the model with the extracted column at the same point.

| corner | vdd | fail_rate_per_bit | margin_sigmas | split_zero_mv | split_one_mv | offset_sigma_mv | split_error_pct | ended |
|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | 4.112e-59 | 16.13 | 198.9 | 201.2 | 11.48 | 7.932 | 2026-12-26 17:25 UTC |
| ss | 1.71 | 1.633e-29 | 11.16 | 219.1 | 221.2 | 19.01 | 3.121 | 2026-12-26 17:26 UTC |
| ss | 1.80 | 3.865e-51 | 14.95 | 237.3 | 239.4 | 15.29 | 3.119 | 2026-12-26 17:28 UTC |
| ss | 1.89 | 8.252e-49 | 14.59 | 253.4 | 255.5 | 16.8 | 3.251 | 2026-12-26 17:28 UTC |
| ss | 1.98 | 3.697e-63 | 16.69 | 269.1 | 271.2 | 15.54 | 3.511 | 2026-12-26 17:30 UTC |
| fs | 1.62 | 1.073e-43 | 13.76 | 196.8 | 198.9 | 13.69 | 2.344 | 2026-12-26 17:31 UTC |
| fs | 1.71 | 1.073e-41 | 13.43 | 215.6 | 217.6 | 15.45 | 2.709 | 2026-12-26 17:33 UTC |
| fs | 1.80 | 2.735e-61 | 16.44 | 233.7 | 235.7 | 13.6 | 2.88 | 2026-12-26 17:33 UTC |
| fs | 1.89 | 8.478e-61 | 16.37 | 251 | 252.9 | 14.74 | 3.086 | 2026-12-26 17:36 UTC |
| fs | 1.98 | 2.629e-84 | 19.39 | 268 | 269.9 | 13.05 | 3.402 | 2026-12-26 17:36 UTC |
| sf | 1.62 | 8.576e-49 | 14.59 | 231.5 | 232.4 | 15.32 | 2.298 | 2026-12-26 17:38 UTC |
| sf | 1.71 | 7.421e-44 | 13.79 | 248.5 | 249.4 | 17.48 | 2.209 | 2026-12-26 17:39 UTC |
| sf | 1.80 | 3.484e-47 | 14.33 | 265.4 | 266.2 | 17.98 | 2.02 | 2026-12-26 17:41 UTC |
| sf | 1.89 | 5.556e-56 | 15.68 | 282.1 | 282.9 | 17.47 | 2.066 | 2026-12-26 17:41 UTC |
| sf | 1.98 | 1.385e-83 | 19.3 | 298.9 | 299.6 | 14.95 | 2.024 | 2026-12-26 17:43 UTC |
