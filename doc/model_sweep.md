# Read failure rate against supply

Written by `make model-sweep` (model/sweep.py) from runs of the model bench through signoff sim on signoff/luzel.toml, one a corner and supply at the corner's temperature, each with the time it ended. The split columns are the model's split at the sense amplifier's decision for a stored 0 and a stored 1, from block runs on the schematic cell and sense amplifier and the extracted slice. The failure rate is the model's, with the noise estimate from .noise included. split_error_pct compares the model with the extracted column at the same point.

| corner | vdd | fail_rate_per_bit | margin_sigmas | split_zero_mv | split_one_mv | offset_sigma_mv | split_error_pct | ended |
|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | 5.745e-57 | 15.82 | 178.9 | 236.5 | 10.87 | 7.726 | 2026-12-26 05:19 UTC |
| ss | 1.71 | 2.166e-64 | 16.86 | 192.1 | 256 | 10.99 | 3.244 | 2026-12-26 05:21 UTC |
| ss | 1.80 | 5.655e-60 | 16.25 | 203.8 | 273.8 | 12.18 | 4.555 | 2026-12-26 05:23 UTC |
| ss | 1.89 | 6.856e-84 | 19.33 | 214.8 | 290.7 | 10.7 | 5.565 | 2026-12-26 05:26 UTC |
| ss | 1.98 | 9.868e-102 | 21.35 | 224.8 | 306.1 | 10.1 | 6.116 | 2026-12-26 05:28 UTC |
| fs | 1.62 | 3.407e-44 | 13.85 | 168.3 | 229 | 11.8 | 3.563 | 2026-12-26 04:59 UTC |
| fs | 1.71 | 1.267e-59 | 16.2 | 180.9 | 247.2 | 10.77 | 3.763 | 2026-12-26 05:00 UTC |
| fs | 1.80 | 2.185e-83 | 19.27 | 192.9 | 264.6 | 9.563 | 4.116 | 2026-12-26 05:01 UTC |
| fs | 1.89 | 1.762e-80 | 18.93 | 204.4 | 281.2 | 10.13 | 4.801 | 2026-12-26 05:02 UTC |
| fs | 1.98 | 8.268e-59 | 16.08 | 215 | 296.8 | 13.06 | 5.424 | 2026-12-26 05:03 UTC |
| sf | 1.62 | 1.992e-55 | 15.59 | 208.7 | 278 | 13.05 | 6.653 | 2026-12-26 05:04 UTC |
| sf | 1.71 | 6.801e-68 | 17.33 | 221.4 | 295.4 | 12.43 | 6.119 | 2026-12-26 05:05 UTC |
| sf | 1.80 | 2.054e-86 | 19.63 | 233.7 | 312.1 | 11.52 | 5.072 | 2026-12-26 05:06 UTC |
| sf | 1.89 | 9.587e-99 | 21.03 | 246.5 | 329.2 | 11.34 | 3.6 | 2026-12-26 05:07 UTC |
| sf | 1.98 | 6.318e-83 | 19.22 | 259.2 | 346 | 13.16 | 2.004 | 2026-12-26 05:08 UTC |
