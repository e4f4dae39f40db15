# Input timing and clock to DOUT

Written by `make timing` (benches/timing.py) from runs of signoff sim on build/timing/timing.toml, which includes signoff/luzel.toml and adds the two benches below. Each run's day is in the last table.

Every input is captured by a latch that closes on CLK rising, behind a weak long-channel inverter, so the hold time is negative and the setup time is set mostly by that inverter. The capture bench simulates the schematics of the control block, the sense-enable delay and the sixteen data I/O blocks, with the decoder and the columns as load capacitors.

- CLK and each input come through sky130_fd_sc_hd__buf_1 into a 10 fF pin, and the CLK pin also carries the clock pins of the macro benches' 38 flip-flops, so its edge is theirs (table of pin edges below).
- For each input and edge, the launch is bisected in nine steps from 4 ns before to 1.12 ns after CLK, down to a 10 ps bracket. Each step reads what the input latch holds 4 ns after CLK rises.
- A latch within 10 % of neither rail by then counts against both setup and hold, and from that launch on the two are bisected apart.
- ADDR is ADDR0 rising and ADDR1 falling, and DIN is DIN0 rising and DIN1 falling, all in a write with CSB and WEB low. CSB and WEB are tested together, in a cycle that turns a read into a deselect and in one that turns a deselect into a read.

Times are taken at 50 % of VDD on the pins. Setup is counted before CLK and is the latest launch that still captured the new value. Hold is counted after CLK and is the earliest launch that kept the old value, so a negative hold lets the input change before CLK. Setup and hold of one edge therefore add up to 10 ps, or more where some launches left the latch undecided.

Clock to DOUT comes from the read access bench (extracted slice in all sixteen columns) at the far word, as the first and the last of its 32 DOUT edges at 50 %, each DOUT loaded by a dfxtp_1.

## Datasheet figures

Each figure is the larger of the rising and the falling input's, in ns. The flip-flop column is the faster edge of a dfxtp_1 on the same CLK pin, which every hold time must stay under. The last line takes the worst of each column over the corners above it.

| corner | CSB setup | CSB hold | WEB setup | WEB hold | ADDR setup | ADDR hold | DIN setup | DIN hold | dfxtp_1 clock to Q | earliest DOUT | last DOUT |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.082 (falling) | -0.507 (rising) | 1.111 (falling) | -0.587 (rising) | 0.903 (falling) | -0.458 (rising) | 0.654 (falling) | -0.379 (rising) | 0.295 | 2.175 | 2.224 |
| ss, -40 C | 1.582 (falling) | -0.267 (rising) | 1.647 (falling) | -0.351 (rising) | 1.303 (falling) | -0.202 (rising) | 0.974 (falling) | -0.134 (rising) | 0.775 | 3.579 | 3.649 |
| ss, 85 C | 1.690 (falling) | -0.741 (rising) | 1.730 (falling) | -0.871 (rising) | 1.422 (falling) | -0.662 (rising) | 1.043 (falling) | -0.554 (rising) | 0.589 | 3.338 | 3.415 |
| ff | 0.756 (falling) | -0.526 (rising) | 0.766 (falling) | -0.616 (rising) | 0.617 (falling) | -0.497 (rising) | 0.418 (rising) | -0.408 (rising) | 0.170 | 1.602 | 1.645 |
| ff, -40 C | 0.710 (falling) | -0.321 (rising) | 0.730 (falling) | -0.371 (rising) | 0.601 (falling) | -0.292 (rising) | 0.431 (falling) | -0.233 (rising) | 0.151 | 1.439 | 1.473 |
| fs | 1.139 (falling) | -0.246 (rising) | 1.179 (falling) | -0.325 (rising) | 0.930 (falling) | -0.186 (rising) | 0.671 (falling) | -0.118 (rising) | 0.601 | 2.826 | 2.881 |
| sf | 1.616 (falling) | -0.823 (rising) | 1.636 (falling) | -0.933 (rising) | 1.347 (falling) | -0.774 (rising) | 1.038 (falling) | -0.666 (rising) | 0.242 | 2.644 | 2.708 |
| every corner | 1.690 | -0.246 | 1.730 | -0.325 | 1.422 | -0.186 | 1.043 | -0.118 | 0.151 | 1.439 | 3.649 |

## Each edge

| corner | input | setup, rising | setup, falling | hold, rising | hold, falling |
|---|---|---|---|---|---|
| tt | CSB | 0.517 | 1.082 | -0.507 | -1.072 |
| tt | WEB | 0.597 | 1.111 | -0.587 | -1.102 |
| tt | ADDR | 0.468 | 0.903 | -0.458 | -0.893 |
| tt | DIN | 0.389 | 0.654 | -0.379 | -0.644 |
| ss, -40 C | CSB | 0.281 | 1.582 | -0.267 | -1.572 |
| ss, -40 C | WEB | 0.361 | 1.647 | -0.351 | -1.637 |
| ss, -40 C | ADDR | 0.212 | 1.303 | -0.202 | -1.293 |
| ss, -40 C | DIN | 0.144 | 0.974 | -0.134 | -0.964 |
| ss, 85 C | CSB | 0.751 | 1.690 | -0.741 | -1.680 |
| ss, 85 C | WEB | 0.881 | 1.730 | -0.871 | -1.720 |
| ss, 85 C | ADDR | 0.672 | 1.422 | -0.662 | -1.412 |
| ss, 85 C | DIN | 0.564 | 1.043 | -0.554 | -1.033 |
| ff | CSB | 0.537 | 0.756 | -0.526 | -0.746 |
| ff | WEB | 0.626 | 0.766 | -0.616 | -0.756 |
| ff | ADDR | 0.508 | 0.617 | -0.497 | -0.607 |
| ff | DIN | 0.418 | 0.418 | -0.408 | -0.408 |
| ff, -40 C | CSB | 0.331 | 0.710 | -0.321 | -0.700 |
| ff, -40 C | WEB | 0.381 | 0.730 | -0.371 | -0.720 |
| ff, -40 C | ADDR | 0.301 | 0.601 | -0.292 | -0.591 |
| ff, -40 C | DIN | 0.242 | 0.431 | -0.233 | -0.421 |
| fs | CSB | 0.256 | 1.139 | -0.246 | -1.129 |
| fs | WEB | 0.335 | 1.179 | -0.325 | -1.169 |
| fs | ADDR | 0.196 | 0.930 | -0.186 | -0.920 |
| fs | DIN | 0.128 | 0.671 | -0.118 | -0.661 |
| sf | CSB | 0.833 | 1.616 | -0.823 | -1.606 |
| sf | WEB | 0.943 | 1.636 | -0.933 | -1.626 |
| sf | ADDR | 0.784 | 1.347 | -0.774 | -1.337 |
| sf | DIN | 0.676 | 1.038 | -0.666 | -1.028 |

## Pin edges

10 to 90 % rise times at the pins in the capture bench, in ns.

| corner | CLK | ADDR0 |
|---|---|---|
| tt | 1.599 | 0.377 |
| ss, -40 C | 2.783 | 0.630 |
| ss, 85 C | 2.212 | 0.516 |
| ff | 1.259 | 0.304 |
| ff, -40 C | 1.319 | 0.312 |
| fs | 1.686 | 0.384 |
| sf | 2.139 | 0.501 |

## Runs

| run | command | exit | ended | CPU min |
|---|---|---|---|---|
| clock_to_dout_tt | `signoff sim build/timing/timing.toml clock_to_dout --corner tt -j 1` | 0 | 2026-12-26 04:34 UTC | 4.6 |
| clock_to_dout_ss_40_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ss -j 1` | 0 | 2026-12-26 04:38 UTC | 4.7 |
| clock_to_dout_ss_85_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ss -j 1 --at temp=85` | 0 | 2026-12-26 04:43 UTC | 4.3 |
| clock_to_dout_ff | `signoff sim build/timing/timing.toml clock_to_dout --corner ff -j 1` | 0 | 2026-12-26 04:47 UTC | 4.5 |
| clock_to_dout_ff_40_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ff -j 1 --at temp=-40` | 0 | 2026-12-26 04:53 UTC | 5.9 |
| clock_to_dout_fs | `signoff sim build/timing/timing.toml clock_to_dout --corner fs -j 1` | 0 | 2026-12-26 04:58 UTC | 4.7 |
| clock_to_dout_sf | `signoff sim build/timing/timing.toml clock_to_dout --corner sf -j 1` | 0 | 2026-12-26 05:02 UTC | 4.6 |
| capture_tt | `signoff sim build/timing/timing.toml capture --corner tt -j 1` | 0 | 2026-12-26 04:32 UTC | 2.9 |
| capture_ss_40_c | `signoff sim build/timing/timing.toml capture --corner ss -j 1` | 0 | 2026-12-26 04:35 UTC | 3.3 |
| capture_ss_85_c | `signoff sim build/timing/timing.toml capture --corner ss -j 1 --at temp=85` | 0 | 2026-12-26 04:38 UTC | 3.0 |
| capture_ff | `signoff sim build/timing/timing.toml capture --corner ff -j 1` | 0 | 2026-12-26 04:41 UTC | 3.0 |
| capture_ff_40_c | `signoff sim build/timing/timing.toml capture --corner ff -j 1 --at temp=-40` | 0 | 2026-12-26 04:46 UTC | 4.4 |
| capture_fs | `signoff sim build/timing/timing.toml capture --corner fs -j 1` | 0 | 2026-12-26 04:48 UTC | 2.9 |
| capture_sf | `signoff sim build/timing/timing.toml capture --corner sf -j 1` | 0 | 2026-12-26 04:51 UTC | 3.1 |
| in all | | | | 56.1 |
