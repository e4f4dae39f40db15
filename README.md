# luzel

luzel is a 256-bit synchronous SRAM macro for the scratch RAM of a SKY130 microcontroller: sixteen 16-bit
words, a 4-bit address and one read-write port at 40 MHz, over 1.62 to 1.98 V and -40 to 85 C. Every bit is
an 8T cell. The 6T latch is written through WWL, and two read NMOS, gated by Q and QB, hang from RBL and
RBLB with their sources on a row line RWLB. A read pulls one RWLB low, so one read bitline of each column
falls while the other stays precharged, and a StrongARM latch per column compares the two. Unselected rows
hold RWLB at VDD, so their read devices draw nothing from the bitlines. A row is a word, so there is no
column multiplexer and no half-selected cell.

The whole macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, with junction areas on every
device and estimated wire loads as capacitors named after their wires. The column slice (sixteen cells,
precharge, sense amplifier and write driver) is drawn by a klayout.db script, checked by DRC and LVS, and
every macro bench simulates its extraction in all sixteen columns. The decoder, control, delay and data I/O
stay schematic. The read-error model, the March C- self-test and the datasheet come later.

## Block diagram

```
 CLK CSB WEB ADDR[3:0]                                         DIN[15:0]
   |                                                               |
 +------------------------+  RCLK   +-----------------+            |
 | luzel_control          |-------->| luzel_sae_delay |            |
 | input delays, latches, |<--------| TAP, OUT        |            |
 | phase gates            |         +-----------------+            |
 +------------------------+                                        |
   | A, AB     | WCLK, RCLK, REL | PCHB, SAE, WEN      | LATEN      |
   v           v                 v                     v            v
 +----------------+   +---------------------------+   +--------------------+
 | luzel_row_     |   | luzel_column  x16 (drawn) |   | luzel_data_io  x16 |
 | decoder        |==>|   16 x luzel_bitcell      |<--| DIN delay, latch   |
 | WWL[15:0]      |   |   luzel_precharge         |-->| SR latch on        |
 | RWLB[15:0]     |   |   luzel_sense_amp         |   | OUTP/OUTN, DOUT    |
 +----------------+   |   luzel_write_driver      |   +--------------------+
                      +---------------------------+       | DOUT[15:0]
                                                          v flip-flop
```

| block | file | content |
|---|---|---|
| 8T cell | cells/luzel_bitcell.sp | 6T latch, two read NMOS 0.42/1.3 um on RWLB |
| precharge | cells/luzel_precharge.sp | two PMOS to VDD and one across, minimum size |
| sense amplifier | cells/luzel_sense_amp.sp | StrongARM latch, NMOS input pair 2/0.5 um, buffered outputs |
| write driver | cells/luzel_write_driver.sp | one 3 um pull-down a side, keepers gated by the data |
| column | cells/luzel_column.sp | 16 cells, precharge, sense amplifier, write driver (typed out by cells/make_array.py) |
| column layout | layout/luzel_column.py | the slice, 9.8 x 101.7 um, cells mirrored in pairs, VSS lines along both edges |
| data I/O | cells/luzel_data_io.sp | DIN input delay and latch on LATEN, NAND SR latch, DOUT driver |
| row decoder | cells/luzel_row_decoder.sp | two 2-to-4 predecoders, 16 rows with separate WWL and RWLB drivers, RCLK AND NOT REL per row |
| sense-enable delay | cells/luzel_sae_delay.sp | one NMOS-timed stage loaded by dummy read drains, TAP, release chain |
| control | cells/luzel_control.sp | clock buffer, delayed input latches, PCHB, LATEN, RCLK, REL, SAE, WEN, WCLK |
| macro | cells/luzel.sp | instances and wire loads (typed out by cells/make_array.py) |

The cycle follows the architecture. CLK rising closes the input latches and raises PCHB, then the read or
write clock starts. Each input passes a weak long-channel inverter before its latch, so it is captured on
CLK rising with a negative hold time, and the latches stay closed until the access has shut down. A read
raises RCLK, and the selected row's RWLB falls through a NAND of RCLK, NOT REL and its row select. REL rises
with TAP, the inner tap of the sense-enable delay, so the development window is the skew between two full
edges. SAE rises one release delay later, when the bitlines are still. A write turns the write drivers on
(WEN), and WWL rises only after a delay that lets the keeper restore the far write bitline. WWL falls
before WEN releases the bitlines.

Setup and hold are taken against CLK rising at the pins. The hold time of a rising input is negative
(-368 ps for ADDR and -328 ps for DIN at ff, 1.98 V, -40 C, where a dfxtp_1 takes 256 ps from clock to
output), and a falling input must arrive about 2 ns before CLK at ss. Both come from a scratch deck of the
control block, the delay and the data I/O on the schematic. The hold was measured on the final circuit at
ff, -40 C only.

## Results

The figures below come from one clean-clone CI run (`.ci/run`, which calls `make test`, from 23:49 UTC on 25
December 2026 to 00:40 UTC on 26 December), named here the CI run, on the circuits and benches of this
commit. Every macro bench (checkerboard, read_access, bitline_split, standby and the slice's own column
bench) simulates the drawn slice's extraction (Magic, capacitance only) in all sixteen columns, with the
decoder, control, delay and data I/O as schematics; signoff labels such runs "on the schematic" because part
of them is. The cell, sense amplifier and write benches simulate schematics. The corner is the one where the
figure is worst, and mismatch rows use signoff's fixed seeds. The run ended SIGNOFF OPEN for luzel, with
every miss on the pending list, and SIGNOFF PASS for luzel_column.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| read access, CLK to valid DOUT at the flip-flop input | at most 5 ns | 3.338 ns | ss, -40 C (3.163 ns at 85 C) | extracted slice | met |
| RBL/RBLB split at SAE, opposite background | at least 120 mV | 194.7 mV (257.3 mV at ff) | fs | extracted slice | met |
| column split, the slice's own configuration | at least 120 mV | 194.5 mV (257.3 mV at ff) | fs | extracted slice | met; DRC, LVS and extraction pass |
| write within a 2 ns WWL pulse, 100 mismatch samples | 1 in every sample | 1 in all 100 | ss | schematic cell, decoder and write driver | met |
| hold SNM, 100 mismatch samples a corner | at least 200 mV | 610.6 mV | sf | schematic cell | met |
| sense amplifier offset sigma, 100 samples | at most 15 mV | 10.67 mV | tt | schematic | met |
| checkerboard and inverse, 512 bit reads, typical | 512 | 512 | tt | extracted slice | met |
| checkerboard and inverse, 512 bit reads, every corner | 512 | 512 at tt, ss, ff, fs and sf | every corner | extracted slice | met |
| average supply current at 40 MHz | at most 100 uA | 191.55 uA | tt | extracted slice | missed, pending |
| model split against the extracted column | at most 15 % | none | | | not built, pending |
| March C- bench, reset test, slack and routing | 0 errors, 0 unknowns, no negative slack, 0 violations | none | | | not built, pending |
| standby current (stretch) | at most 250 nA | 11.2 uA | ff | extracted slice | missed, gates nothing, pending |
| read failure rate (stretch) | at most 1e-6 | none | | | not built, pending |
| swing at release, same background (project row) | at most 450 mV | 289.3 mV | ff | extracted slice | met |
| storage-node dip, ss and fs (project row) | at most 150 mV | 103.0 mV | ss | extracted slice | met |
| storage-node dip, every corner (project row) | at most 400 mV | 134.5 mV | ff | extracted slice | met |
| split at sf and ff, -40 C (project row) | at least 120 mV | 221.3 mV | sf, -40 C | extracted slice | met |
| dip at sf and ff, -40 C (project rows) | at most 150 mV | 135.6 mV | ff, -40 C | extracted slice | met |
| lowest RWLB level of the read row (project row) | within 10 % of VDD | 1.37 % | ss | extracted slice | met |
| lowest RWLB level at sf and ff, -40 C (project row) | within 10 % of VDD | 1.75 % | sf, -40 C | extracted slice | met |
| RWLB back at 90 % to SAE at 50 % (project row) | positive | 96.6 ps | ff | extracted slice | met |
| RWLB back at 90 % to SAE at 50 %, sf and ff, -40 C (project row) | positive | 112.3 ps | ff, -40 C | extracted slice | met |

The planted faults are caught: the left pass gate typed 1.5 um long fails the write row, and the WWL via
left out of the drawn slice fails LVS. On the schematic the standby current was dominated by the leakage
of 0.15 um long pfet_01v8 devices at ff, 85 C, which the cell, write driver and data I/O already avoid with 0.18 um PMOS;
the decoder, control and sense amplifier still use 0.15 um PMOS. The extracted macro draws 73 uA more than
the schematic at tt, mostly into the wiring of the sense amplifier and write driver inside the slice and
into SAE, WEN and PCHB across the sixteen slices (design notes, Supply current).

Outside CI, doc/crossings.md holds the crossing runs, doc/read_mismatch.md the split over mismatch and
doc/timestep.md the time-step check, each written by its make target with the day of each run.

## Commands

| command | what it does |
|---|---|
| `make sim` | the checkerboard at the typical corner, with its figures; a missed row is named, and the verdict is left to `make test` |
| `make bench BENCH=bitline_split CORNER=ss` | one bench at one corner |
| `make test` | the measurement tests, the layout, then `signoff run` on signoff/luzel.toml and signoff/luzel_column.toml, then the pending list |
| `make layout` | draws the column slice into build/layout/luzel_column.gds |
| `make generated` | types out the column, the macro and the bench stimuli again |

Runs outside CI, each with its result in doc/ or the design notes:

| command | what it does |
|---|---|
| `make crossings` | bitline_split, write (20 samples) and hold_snm (100 samples) at ss 85 C, ff -40 C, fs 85 C, sf -40 C, ss 1.98 V and ff 1.62 V, and the checkerboard at sf and ff, -40 C, into doc/crossings.md |
| `make timestep` | the checkerboard at ss, bitline_split at sf, -40 C and read_access at ss, -40 C with a 20 ps maximum step and reltol 1e-4, into doc/timestep.md |
| `make read-mismatch` | bitline_split over 30 mismatch samples at sf, -40 C and at ss, into doc/read_mismatch.md |
| `make margin` | the split at sf, -40 C and at ss, again with one delay load fewer |
| `make supply-split` | the checkerboard at tt with every block on its own supply (schematic column with its bitline estimates) |
| `make supply-split-extracted` | the same on the extracted slice, whose sixteen columns share one supply |
| `make edge-coupling` | three abutted slices extracted together, the middle one read beside neighbours that hold all ones |
| `make layout-picture` | doc/luzel_column.png |

The sign-off tool `signoff` is needed, with ngspice, Magic, netgen, KLayout's Python module, the SKY130 kit
under `$PDK_ROOT`, and Python 3 with NumPy and pytest. signoff is installed on the project's machines and is
not part of this repository. It runs every bench at every corner of the configurations in signoff/ and holds
each figure to the specification's limits, and for the drawn slice it also runs DRC, LVS and extraction. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (signoff/pending), which `make test` prints after the run.

## CPU time

CPU minutes of each bench in the CI run, summed over all its runs by `.ci/usage.py` (user and system
time of the processes under build/, sampled every 0.25 s):

| bench | runs | CPU min |
|---|---|---|
| checkerboard | 5 corners | 96.3 |
| bitline_split | 5 corners, sf and ff at -40 C | 11.1 |
| read_access | ss at -40 C and 85 C | 9.0 |
| column (the slice's configuration) | 5 corners | 7.2 |
| write | 100 samples at ss | 5.7 |
| planted fault in the cell (write row, 100 samples at ss) | 100 | 5.5 |
| sense_offset | 100 samples at tt | 5.0 |
| hold_snm | 100 samples at each of 5 corners | 0.8 |
| standby | ff | 0.7 |
| DRC, LVS, extraction and the planted layout fault | | 0.1 |
| in all | | 141.4 |

`make test` took 49 minutes on 8 cores with four runs at once, and 145.5 CPU minutes by the shell's
`times` (143.4 user, 2.1 system), which also counts signoff's own work. The watched processes held at most
13.6 GiB together, and the machine at most 14.1 GiB. A checkerboard run takes about 22 CPU minutes
(31 at sf, -40 C), since its step is held at 100 ps only through the reads (design notes, Benches). With a
0.1 ns cap throughout, the five corners had taken 174 CPU minutes and the whole CI 237.
