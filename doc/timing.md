# Input timing and clock to DOUT

Written by `make timing` (benches/timing.py) from runs of signoff sim on build/timing/timing.toml, which includes signoff/luzel.toml and adds the two benches below. Each run's day is in the last table.

Every input is captured by a latch that closes on CLK rising, behind a weak long-channel inverter, so the hold time is negative and the setup time is set mostly by that inverter. The capture bench simulates the schematics of the control block, the sense-enable delay and the sixteen data I/O blocks, with the decoder and the columns as load capacitors, which carry the drawn slice's extracted wire on SAE, WEN, PCHB and D.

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
| tt | 1.072 (falling) | -0.468 (rising) | 1.082 (falling) | -0.557 (rising) | 0.883 (falling) | -0.428 (rising) | 0.644 (falling) | -0.369 (rising) | 0.295 | 2.192 | 2.323 |
| ss, -40 C | 1.552 (falling) | -0.222 (rising) | 1.622 (falling) | -0.301 (rising) | 1.283 (falling) | -0.152 (rising) | 0.954 (falling) | -0.114 (rising) | 0.775 | 3.616 | 3.865 |
| ss, 85 C | 1.660 (falling) | -0.691 (rising) | 1.700 (falling) | -0.821 (rising) | 1.382 (falling) | -0.622 (rising) | 1.023 (falling) | -0.524 (rising) | 0.589 | 3.357 | 3.580 |
| ff | 0.746 (falling) | -0.507 (rising) | 0.746 (falling) | -0.586 (rising) | 0.597 (falling) | -0.477 (rising) | 0.408 (falling) | -0.398 (rising) | 0.170 | 1.603 | 1.694 |
| ff, -40 C | 0.710 (falling) | -0.291 (rising) | 0.720 (falling) | -0.351 (rising) | 0.581 (falling) | -0.271 (rising) | 0.421 (falling) | -0.232 (rising) | 0.151 | 1.449 | 1.533 |
| fs | 1.119 (falling) | -0.216 (rising) | 1.149 (falling) | -0.285 (rising) | 0.900 (falling) | -0.146 (rising) | 0.651 (falling) | -0.108 (rising) | 0.601 | 2.873 | 3.050 |
| sf | 1.586 (falling) | -0.793 (rising) | 1.606 (falling) | -0.903 (rising) | 1.317 (falling) | -0.734 (rising) | 1.028 (falling) | -0.646 (rising) | 0.242 | 2.659 | 2.825 |
| every corner | 1.660 | -0.216 | 1.700 | -0.285 | 1.382 | -0.146 | 1.028 | -0.108 | 0.151 | 1.449 | 3.865 |

## Each edge

| corner | input | setup, rising | setup, falling | hold, rising | hold, falling |
|---|---|---|---|---|---|
| tt | CSB | 0.477 | 1.072 | -0.468 | -1.062 |
| tt | WEB | 0.567 | 1.082 | -0.557 | -1.072 |
| tt | ADDR | 0.438 | 0.883 | -0.428 | -0.873 |
| tt | DIN | 0.379 | 0.644 | -0.369 | -0.634 |
| ss, -40 C | CSB | 0.232 | 1.552 | -0.222 | -1.542 |
| ss, -40 C | WEB | 0.311 | 1.622 | -0.301 | -1.612 |
| ss, -40 C | ADDR | 0.163 | 1.283 | -0.152 | -1.273 |
| ss, -40 C | DIN | 0.125 | 0.954 | -0.114 | -0.944 |
| ss, 85 C | CSB | 0.701 | 1.660 | -0.691 | -1.650 |
| ss, 85 C | WEB | 0.831 | 1.700 | -0.821 | -1.690 |
| ss, 85 C | ADDR | 0.632 | 1.382 | -0.622 | -1.372 |
| ss, 85 C | DIN | 0.534 | 1.023 | -0.524 | -1.013 |
| ff | CSB | 0.517 | 0.746 | -0.507 | -0.736 |
| ff | WEB | 0.596 | 0.746 | -0.586 | -0.736 |
| ff | ADDR | 0.487 | 0.597 | -0.477 | -0.587 |
| ff | DIN | 0.408 | 0.408 | -0.398 | -0.398 |
| ff, -40 C | CSB | 0.301 | 0.710 | -0.291 | -0.700 |
| ff, -40 C | WEB | 0.361 | 0.720 | -0.351 | -0.710 |
| ff, -40 C | ADDR | 0.281 | 0.581 | -0.271 | -0.570 |
| ff, -40 C | DIN | 0.243 | 0.421 | -0.232 | -0.411 |
| fs | CSB | 0.226 | 1.119 | -0.216 | -1.109 |
| fs | WEB | 0.295 | 1.149 | -0.285 | -1.139 |
| fs | ADDR | 0.156 | 0.900 | -0.146 | -0.890 |
| fs | DIN | 0.118 | 0.651 | -0.108 | -0.641 |
| sf | CSB | 0.803 | 1.586 | -0.793 | -1.576 |
| sf | WEB | 0.913 | 1.606 | -0.903 | -1.596 |
| sf | ADDR | 0.744 | 1.317 | -0.734 | -1.307 |
| sf | DIN | 0.656 | 1.028 | -0.646 | -1.018 |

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
| clock_to_dout_tt | `signoff sim build/timing/timing.toml clock_to_dout --corner tt -j 1` | 0 | 2026-12-26 16:47 UTC | 5.5 |
| clock_to_dout_ss_40_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ss -j 1` | 0 | 2026-12-26 16:47 UTC | 5.7 |
| clock_to_dout_ss_85_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ss -j 1 --at temp=85` | 0 | 2026-12-26 16:51 UTC | 4.4 |
| clock_to_dout_ff | `signoff sim build/timing/timing.toml clock_to_dout --corner ff -j 1` | 0 | 2026-12-26 16:52 UTC | 5.2 |
| clock_to_dout_ff_40_c | `signoff sim build/timing/timing.toml clock_to_dout --corner ff -j 1 --at temp=-40` | 0 | 2026-12-26 16:58 UTC | 7.1 |
| clock_to_dout_fs | `signoff sim build/timing/timing.toml clock_to_dout --corner fs -j 1` | 0 | 2026-12-26 16:57 UTC | 5.1 |
| clock_to_dout_sf | `signoff sim build/timing/timing.toml clock_to_dout --corner sf -j 1` | 0 | 2026-12-26 17:02 UTC | 5.1 |
| capture_tt | `signoff sim build/timing/timing.toml capture --corner tt -j 1` | 0 | 2026-12-26 17:02 UTC | 4.1 |
| capture_ss_40_c | `signoff sim build/timing/timing.toml capture --corner ss -j 1` | 0 | 2026-12-26 17:07 UTC | 4.6 |
| capture_ss_85_c | `signoff sim build/timing/timing.toml capture --corner ss -j 1 --at temp=85` | 0 | 2026-12-26 17:07 UTC | 4.4 |
| capture_ff | `signoff sim build/timing/timing.toml capture --corner ff -j 1` | 0 | 2026-12-26 17:11 UTC | 4.1 |
| capture_ff_40_c | `signoff sim build/timing/timing.toml capture --corner ff -j 1 --at temp=-40` | 0 | 2026-12-26 17:12 UTC | 5.3 |
| capture_fs | `signoff sim build/timing/timing.toml capture --corner fs -j 1` | 0 | 2026-12-26 17:15 UTC | 4.6 |
| capture_sf | `signoff sim build/timing/timing.toml capture --corner sf -j 1` | 0 | 2026-12-26 17:16 UTC | 4.2 |
| in all | | | | 69.3 |
