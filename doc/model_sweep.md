# Read failure rate against supply

Written by `make model-sweep` (model/sweep.py) from runs of the model bench through signoff sim on signoff/luzel.toml, one a corner and supply at the corner's temperature, each with the time it ended. The split columns are the model's split at the sense amplifier's decision for a stored 0 and a stored 1, from block runs on the schematic cell and sense amplifier and the extracted slice. The failure rate is the model's, with the noise estimate from .noise included. split_error_pct compares the model with the extracted column at the same point.

| corner | vdd | fail_rate_per_bit | margin_sigmas | split_zero_mv | split_one_mv | offset_sigma_mv | split_error_pct | ended |
|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | 9.374e-43 | 13.6 | 152.3 | 216.5 | 10.87 | 7.846 | 2026-12-26 03:11 UTC |
| ss | 1.71 | 6.473e-50 | 14.76 | 166.6 | 235.8 | 10.99 | 3.16 | 2026-12-26 03:11 UTC |
| ss | 1.80 | 1.849e-47 | 14.38 | 179 | 253.2 | 12.18 | 4.534 | 2026-12-26 03:13 UTC |
| ss | 1.89 | 1.13e-67 | 17.3 | 190.7 | 269.8 | 10.7 | 5.473 | 2026-12-26 03:13 UTC |
| ss | 1.98 | 4.202e-83 | 19.24 | 200.9 | 284.9 | 10.1 | 6.274 | 2026-12-26 03:15 UTC |
| fs | 1.62 | 9.41e-35 | 12.18 | 147 | 211.5 | 11.8 | 3.8 | 2026-12-26 03:15 UTC |
| fs | 1.71 | 6.024e-48 | 14.45 | 160 | 229.3 | 10.77 | 3.903 | 2026-12-26 03:17 UTC |
| fs | 1.80 | 7.976e-68 | 17.32 | 171.8 | 245.9 | 9.563 | 4.097 | 2026-12-26 03:17 UTC |
| fs | 1.89 | 5.416e-69 | 17.48 | 183.2 | 262.1 | 10.13 | 4.624 | 2026-12-26 03:19 UTC |
| fs | 1.98 | 5.41e-49 | 14.62 | 194.5 | 278 | 13.06 | 5.369 | 2026-12-26 03:19 UTC |
| sf | 1.62 | 8.965e-47 | 14.27 | 190 | 261.6 | 13.05 | 6.809 | 2026-12-26 03:21 UTC |
| sf | 1.71 | 7.99e-58 | 15.94 | 202.7 | 278.6 | 12.43 | 6.706 | 2026-12-26 03:21 UTC |
| sf | 1.80 | 2.679e-74 | 18.16 | 215.1 | 295.3 | 11.52 | 5.918 | 2026-12-26 03:23 UTC |
| sf | 1.89 | 1.968e-85 | 19.52 | 227.7 | 312 | 11.34 | 4.594 | 2026-12-26 03:23 UTC |
| sf | 1.98 | 4.342e-72 | 17.88 | 240.2 | 328.6 | 13.16 | 2.984 | 2026-12-26 03:25 UTC |
