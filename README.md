# luzel

luzel is a 256-bit synchronous SRAM macro for the scratch RAM of a SKY130 microcontroller: sixteen 16-bit
words, a 4-bit address and one read-write port at 40 MHz, over 1.62 to 1.98 V and -40 to 85 C. Every bit is
an 8T cell. The 6T latch is written through WWL, and two read NMOS, gated by Q and QB, hang from RBL and
RBLB with their sources on a row line RWLB. A read pulls one RWLB low, so one read bitline of each column
falls while the other stays precharged, and a StrongARM latch per column compares the two. Unselected rows
hold RWLB at VDD, so their read devices draw nothing from the bitlines. A row is a word, so there is no
column multiplexer and no half-selected cell.

The whole macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, with junction areas on every
device. Wire outside the drawn slices is estimated by capacitors named after their wires. The column slice
(sixteen cells, precharge, sense amplifier and write driver) is drawn by a klayout.db script, checked by DRC
and LVS, and every macro bench simulates its extraction in all sixteen columns. The decoder, control, delay
and data I/O stay schematic. A Python model predicts the read split and its margin in sigma from block runs at
each corner and is held to the extracted column's split. A March C- self-test controller in SystemVerilog runs
against a behavioural model of the macro and goes through the stock OpenROAD flow on sky130_fd_sc_hd.
doc/datasheet.md is the macro's datasheet.

## Set-up

The project needs the tools below on the path, the SKY130 kit under `$PDK_ROOT` (sky130A) and the OpenROAD
flow scripts under `$FLOW_HOME`. The versions are those installed on the machine the project is developed
on.

| tool | version | used for |
|---|---|---|
| signoff | 1.6c | the sign-off command |
| ngspice | 45, with KLU | every transistor bench |
| Magic | 8.3.629 | the slice's DRC and extraction, run by signoff |
| netgen | 1.5.321 | the slice's LVS, run by signoff |
| KLayout Python module (klayout.db) | 0.30.12 | draws the column slice |
| Icarus Verilog | 13.0 | the self-test bench and the model's own bench |
| Yosys | 0.69 | the model's port list, and synthesis in the self-test flow |
| OpenROAD | 26Q2 | the self-test flow |
| Python | 3.11.7 | generators, measurements, the model and the sweeps |
| pytest | 9.2.0 | the measurement tests |
| NumPy | 2.4.6 | the measurements and the model |
| GNU Make | 4.4.1 | the commands below |

`make test` installs pytest and NumPy itself, and `make plots` installs matplotlib. signoff is installed on
the project's machines and is not part of this repository. It runs every bench at every corner of the
configurations in signoff/ and holds each figure to the specification's limits, and for the drawn slice it
also runs DRC, LVS and extraction. The last line of `signoff run` is the verdict: SIGNOFF PASS, SIGNOFF OPEN
or SIGNOFF FAIL. Only SIGNOFF PASS is signed off.

A fresh clone needs no step before `make sim` or any other command, because every target that simulates the
macro draws the slice first. The terms below are used throughout this file and the design notes:

- A project row is a row that the project adds to signoff/luzel.toml beside the specification's rows, for a
  hazard found in design (the storage-node dip, for example). It gates CI as the specification's rows do.
- A stretch row is a row of the specification beyond the binding ones (standby current, read failure rate).
  signoff prints its figure, and it gates nothing.
- The pending list (signoff/pending) names each row that is missed and each part not yet built, with the
  reason. A run in which every failure is on the list ends SIGNOFF OPEN instead of SIGNOFF FAIL, and
  `make test` prints the list after the run.
- A crossing is a combination of process, supply and temperature at the edge of the specified ranges that
  the corner table leaves out, such as ss at 85 C or ff at 1.62 V. The crossings are run outside CI.
- A planted fault is a deliberate bug kept as a patch in tests/faults (a pass gate typed too long, for
  example). signoff applies it to a copy of the project, and the row named in its `[[fault]]` entry must then
  fail, which shows that the check catches that slip.

## Block diagram

```
 CLK CSB WEB ADDR[3:0]                                         DIN[15:0]
   |                                                               |
 +------------------------+  RCLK   +-----------------+            |
 | luzel_control          |-------->| luzel_sae_delay |            |
 | input delays, latches, |<--------| TAP, OUT        |            |
 | phase gates            |         +-----------------+            |
 +------------------------+                                        |
   | A, AB     | WCLK, RCLK, RELB| PCHB, SAE, WEN      | LATEN      |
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
| sense amplifier | cells/luzel_sense_amp.sp | StrongARM latch, NMOS input pair 2/0.5 um, reset PMOS on the tail, one output inverter a side, outputs low between reads |
| write driver | cells/luzel_write_driver.sp | one 2 um pull-down a side, 1 um keepers gated by the data |
| column | cells/luzel_column.sp | 16 cells, precharge, sense amplifier, write driver (typed out by cells/make_array.py) |
| column layout | layout/luzel_column.py | the slice, 9.8 x 89.56 um (54.9 um2 a bit), cells mirrored in pairs, periphery in five channels of met2 tracks, VSS lines along both edges |
| data I/O | cells/luzel_data_io.sp | DIN input delay and latch on LATEN, NOR SR latch with each sense output on the inner PMOS of its stack, DOUT driver |
| row decoder | cells/luzel_row_decoder.sp | two 2-to-4 predecoders, four group clocks split from WCLK and RCLK by the high predecode, 16 rows with separate WWL and RWLB drivers, read on row clock AND RELB AND select |
| sense-enable delay | cells/luzel_sae_delay.sp | one NMOS-timed stage loaded by dummy read drains, TAP, release chain |
| control | cells/luzel_control.sp | clock buffer, delayed input latches reopened on NOR(ck, PCHB, WEN), PCHB for reads only, LATEN, RCLK, RELB, SAE, WEN, WCLK |
| macro | cells/luzel.sp | instances and estimates of the wire outside the drawn slices (typed out by cells/make_array.py) |
| read-error model | model/read_error.py, model/bench.py | the split and failure-rate equations, and the bench that runs their block simulations |
| self-test | rtl/luzel_march.sv | March C- controller, solid and checkerboard backgrounds |
| macro model | rtl/luzel.sv | behavioural SystemVerilog model with the macro's pins, cycle and input setup and hold checks |
| self-test bench | tb/ | testbench with planted memory faults, reset test, the model's own testbench with late inputs, and the `march` bench script |
| self-test flow | flow/ | the stock OpenROAD flow on sky130_fd_sc_hd and the `march_flow` bench script |

The cycle follows the architecture. CLK rising closes the input latches. Each input passes a weak
long-channel inverter before its latch, so it is captured on CLK rising with a negative hold time. The
latches reopen on NOR(ck, PCHB, WEN), so they stay closed until the access has shut down.

A read raises PCHB and then RCLK. The decoder passes RCLK only to the group clock of the addressed group of
four rows, and the selected row's RWLB falls through a NAND of that group clock, RELB and its row select.
RELB falls after TAP, the inner tap of the sense-enable delay, so the development window is the skew between
two full edges. The control makes RELB once for all sixteen rows. SAE rises one release delay later, when
the bitlines are still. The sense amplifier drives the data I/O's latch through one inverter a side, and its
outputs sit low between reads.

A write leaves PCHB low, so the read bitlines stay precharged. The write clock starts once the input latches
have closed and reaches only the addressed group of four rows. It turns the write drivers on (WEN), and WWL
rises only after a delay that lets the keeper restore the far write bitline. WWL falls before WEN releases
the bitlines.

Setup and hold are taken against CLK rising at the pins (`make timing`, doc/timing.md, runs of 16:41 to
17:16 UTC on 26 December 2026 on the final circuits). The capture bench simulates the schematic control,
delay and data I/O, and the loads that stand for the columns carry the extracted slice's wire. Every hold
time is negative at every corner, the least being -108 ps (DIN rising, fs), so inputs launched by a dfxtp_1
on the same edge are safe with at least 383 ps to spare (ff, -40 C). Setup is at most 1.70 ns (WEB falling,
ss, 85 C) for CLK and input edges as slow as the timing bench's (CLK takes 1.3 to 2.8 ns from 10 to 90 %).
With a clock buffer driving CLK, writes at ss, 85 C and at sf failed with every input at these setups, so a
faster CLK edge needs more setup than these figures (datasheet, Timing).
The behavioural model holds each input to the worst setup and hold of its pin over these corners. A change
inside that window is reported as a timing violation naming the pin, and the pin is unknown for that access,
so a read gives an unknown DOUT and a write may leave the word unknown. An input that misses its latch only
because the CLK edge is fast is not reported.

## Results

The figures below come from one clean-clone CI run (`.ci/run`, which calls `make test`, from 00:27 to 01:28 UTC on
27 December 2026), named here the CI run, on commit 333b013. Its circuits, benches and layout are those of
this commit. Every macro bench (checkerboard, read_access,
bitline_split, standby, the model's column run and the slice's own column bench) simulates the drawn slice's
extraction (Magic, capacitance only) in all sixteen columns, with the decoder, control, delay and data I/O as
schematics; signoff labels such runs "on the schematic" because part of them is. The cell, sense amplifier and
write benches simulate schematics. The corner is the one where the figure is worst, and mismatch rows use
signoff's fixed seeds. The run ended SIGNOFF OPEN for luzel, with its one failing row on the pending list, and
SIGNOFF PASS for luzel_column.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| read access, CLK to valid DOUT at the flip-flop input | at most 5 ns | 3.865 ns | ss, -40 C (3.580 ns at 85 C) | extracted slice | met |
| RBL/RBLB split at SAE, opposite background | at least 120 mV | 240.70 mV (356.86 mV at ff) | ss | extracted slice | met |
| column split, the slice's own configuration | at least 120 mV | 240.56 mV (356.59 mV at ff) | ss | extracted slice | met; DRC, LVS and extraction pass |
| write within a 2 ns WWL pulse, 100 mismatch samples | 1 in every sample | 1 in all 100 | ss | schematic cell, decoder and write driver | met |
| hold SNM, 100 mismatch samples a corner | at least 200 mV | 610.6 mV | sf | schematic cell | met |
| sense amplifier offset sigma, 100 samples | at most 15 mV | 12.75 mV | tt | schematic | met |
| checkerboard and inverse, 512 bit reads, typical | 512 | 512 | tt | extracted slice | met |
| checkerboard and inverse, 512 bit reads, every corner | 512 | 512 at tt, ss, ff, fs and sf | every corner | extracted slice | met |
| average supply current at 40 MHz | at most 100 uA | 146.43 uA | tt | extracted slice | missed, pending |
| model split against the extracted column | at most 15 % | 8.17 % | ss (2.1 to 2.5 % elsewhere) | model and extracted slice | met |
| March C- bench, wrong verdicts | 0 | 0 | | RTL in Icarus | met |
| March C- reset test, unknown outputs | 0 | 0 | | RTL in Icarus | met |
| March C- setup slack, slow and fast, 5 % derate | at least 0 ns | 17.29 ns | ss 100 C 1.60 V | routed sky130_fd_sc_hd block | met |
| March C- hold slack, slow and fast, 5 % derate | at least 0 ns | 0.25 ns | ff -40 C 1.95 V | routed sky130_fd_sc_hd block | met |
| March C- detailed-route violations | 0 | 0 | | routed sky130_fd_sc_hd block | met |
| standby current, CLK stopped low (stretch) | at most 250 nA | 808.8 nA | ff | extracted slice | missed, gates nothing, pending |
| read failure rate (stretch) | at most 1e-6 | 3.9e-49, a margin of 14.6 sigma | fs | model | met, gates nothing |
| swing at release, same background (project row) | at most 450 mV | 361.1 mV | ff | extracted slice | met |
| storage-node dip, ss and fs (project row) | at most 150 mV | 102.2 mV | ss | extracted slice | met |
| storage-node dip, every corner (project row) | at most 400 mV | 137.3 mV | ff | extracted slice | met |
| split at sf and ff, -40 C (project row) | at least 120 mV | 290.5 mV | sf, -40 C | extracted slice | met |
| dip at sf and ff, -40 C (project rows) | at most 150 mV | 142.0 mV | ff, -40 C | extracted slice | met |
| lowest RWLB level of the read row (project row) | within 10 % of VDD | 1.46 % | ss | extracted slice | met |
| lowest RWLB level at sf and ff, -40 C (project row) | within 10 % of VDD | 1.79 % | sf, -40 C | extracted slice | met |
| RWLB back at 90 % to SAE at 50 % (project row) | positive | 118.4 ps | ff | extracted slice | met |
| RWLB back at 90 % to SAE at 50 %, sf and ff, -40 C (project row) | positive | 136.9 ps | ff, -40 C | extracted slice | met |
| split at the latch's decision, the smaller of a stored 0 and a stored 1 (project row) | at least 90 mV | 187.7 mV (215.7 mV for a stored 0) | ss | extracted slice | met |
| highest read bitline above VDD during writes (project row) | at most 100 mV | 32.6 mV | tt | extracted slice | met |

signoff names 4.886e-55 at ss as the worst of the stretch row read_fail_rate, although that is the least
of its three values. The largest, 3.937e-49 at fs, is in the table. All three are far inside the limit, so
the verdict does not depend on it.

The planted faults are caught: the left pass gate typed 1.5 um long fails the write row, the WWL via left
out of the drawn slice fails LVS, the right read device of the cell schematic typed 0.65 um long fails the
model's agreement with the drawn column, and the March C- controller's descending order decoded one element
late fails its bench.

The slice is 9.8 x 89.56 um as `make layout` draws it (layout/luzel_column.py), 877.7 um2 for sixteen bits
or 54.9 um2 a bit before the decoder and control (9.8 x 101.7 um and 62.3 um2 a bit before the redraw). At
tt the CI run's checkerboard, alternating reads and writes, spends 7.230 pJ on a read of all sixteen bits
and 5.948 pJ on a write of all sixteen, on the extracted slice, against 9.70 and 7.38 pJ for the first
drawing (a checkerboard run at tt of commit 4d9fab6). doc/datasheet.md gives both at every corner, with the
leakage.

The supply current came down from 189.8 uA to 146.4 uA at tt and still misses its 100 uA limit. The design
notes hold the ledger by block before and after (Supply current, Ledger of the extracted macro), the three
recorded attempts on the drawn slice, and why the rest needs a change of architecture. Checkerboards on the
extraction edited to the floor plan's wiring aims, with 1 um cell pull-ups as well, still read 115.2 uA
(scratch runs at tt, design notes, What the drawn slice can still give). The row stays on the pending list
with its best figure.

Outside CI, doc/crossings.md holds the crossing runs, doc/read_mismatch.md the split over mismatch and
doc/timestep.md the time-step check, each written by its make target with the day of each run. Each was run
on the final circuits (commit 85dbe22) on 26 December 2026, on the extracted slice, before the split benches
moved to 20 ps steps at reltol 1e-4:

- Crossings (13:27 to 17:50 UTC): the six bitline_split points are met, with the least split 223.0 mV at
  fs, 85 C and the most swing 420.5 mV and dip 143.9 mV at ff, -40 C. Every write sample was written, and
  the least hold SNM is 565.2 mV at sf, -40 C. The checkerboard at sf and ff, -40 C read 512 bits each at
  118.86 and 160.55 uA, with the read bitlines at most 39.7 mV above VDD.
- Read mismatch (`make read-mismatch JOBS=2`, 21:50 to 23:17 UTC, the sf, -40 C case run again after the
  out-of-memory killer ended 12 of its samples): over 30 samples the split at SAE has a mean of 282.8 mV and
  a sigma of 17.6 mV at sf, -40 C (least 251.2 mV), and 236.0 and 13.8 mV at ss (least 208.5 mV). The split
  at the latch's decision is at least 159.1 mV in every sample.
- Time step (`make timestep JOBS=3`, 21:09 to 23:49 UTC, every step at most 20 ps and reltol 1e-4):
  bitline_split at sf, -40 C and read_access at ss, -40 C moved by less than 1 %, and the checkerboard at ss
  read all 512 bits at 125.39 uA against 124.64 uA in CI.
- doc/timing.md (16:41 to 17:16 UTC), the datasheet's curves (17:46 to 18:13 UTC), `make
  supply-split-extracted`, `make margin` and `make edge-coupling` (design notes, Ledger of the extracted
  macro, Periphery and Layout). Beside neighbours that hold all ones, a slice now loses about twice the split
  that the first drawing lost.
- doc/model_sweep.md was run again after the change to the offset search (`make model-sweep`, 21:39 to
  22:14 UTC, model figures), and the failure-rate curve was redrawn from it. Its worst margin is 14.68 sigma
  at sf, 1.62 V.

Scratch runs of the checkerboard on an edited extraction show what the drawn slice can still give to the
supply current (design notes, What the drawn slice can still give).

## Commands

| command | what it does |
|---|---|
| `make sim` | draws the slice, then runs the checkerboard at the typical corner and prints its figures (bits read, supply current, energy of a read and of a write, highest read-bitline level during writes); a missed row is named, and the verdict is left to `make test` |
| `make bench BENCH=bitline_split CORNER=ss` | one bench at one corner |
| `make test` | the measurement tests, the layout, then `signoff run` on signoff/luzel.toml and signoff/luzel_column.toml, then the pending list |
| `make layout` | draws the column slice into build/layout/luzel_column.gds, which every target that runs a macro bench does first |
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
| `make supply-split-drivers` | the checkerboard at tt on the extracted slice with the current of every PMOS of the control, decoder, delay and data I/O printed, summed over its instances |
| `python3 -m measure.netcap NETLIST` | the capacitance of every net of the slice's extracted NETLIST, by group, and the sense amplifier's coupling to each read bitline |
| `make edge-coupling` | three abutted slices extracted together, the middle one read beside neighbours that hold all ones |
| `make layout-picture` | doc/luzel_column.png |
| `make timing` | setup and hold of CSB, WEB, ADDR and DIN against CLK rising, and the earliest and last DOUT edge of a read, at every corner, at ss, 85 C and at ff, -40 C, into doc/timing.md |
| `make model-sweep` | the model bench at ss, fs and sf from 1.62 to 1.98 V, into doc/model_sweep.md |
| `make plots` | the read, butterfly, offset, access and failure-rate curves of the datasheet, into doc/curve_*.png |

## CPU time

CPU minutes of each bench in the CI run, summed over all its runs by `.ci/usage.py` (user and system
time of the processes under build/, sampled every 0.25 s), with the clean-clone run of e5eb3e6 (23:27 to
00:26 UTC, the same circuits and benches, every figure the same) beside it:

| bench | runs | CPU min | CPU min, e5eb3e6 |
|---|---|---|---|
| checkerboard | 5 corners | 96.2 | 95.8 |
| model | 5 corners | 11.5 | 10.1 |
| planted fault in the cell schematic (model row at 5 corners) | 5 | 10.9 | 9.4 |
| read_access | ss at -40 C and 85 C | 10.7 | 9.4 |
| write | 100 samples at ss | 9.7 | 7.1 |
| bitline_split | 5 corners, sf and ff at -40 C | 8.9 | 7.9 |
| planted fault in the cell (write row, 100 samples at ss) | 100 | 8.3 | 6.9 |
| column (the slice's configuration) | 5 corners | 5.4 | 5.1 |
| sense_offset | 100 samples at tt | 4.5 | 4.0 |
| standby | ff | 3.8 | 2.3 |
| hold_snm | 100 samples at each of 5 corners | 1.1 | 1.0 |
| march_flow (the controller through OpenROAD) | 1 | 1.1 | 0.9 |
| march, the planted logic fault, DRC, LVS, extraction and the planted layout fault | | 0.1 | 0.1 |
| in all | | 172.2 | 160.2 |

`make test` took 60 minutes on 8 cores with four runs at once, and 179.0 CPU minutes by the shell's `times`
(172.2 user, 6.8 system), which also counts signoff's own work. The run of e5eb3e6 took 56 minutes and 166.3
CPU minutes (161.3 user, 5.0 system), with the time-step checkerboard outside CI beside it for its first
22 minutes. Nothing else ran beside the CI run, yet most benches took 5 to 65 % more CPU than in the
run of e5eb3e6, so the machine itself was slower. Both are within the project's 180-minute budget, the CI run
only just, and both are over our aim of 150. On two cores it would take about 90 minutes. The watched
processes held at most 13.6 GiB together, and the machine peaked at 14.1 GiB.

Two later clean-clone runs, whose changes against 333b013 are in documents and a comment only, took more on
the same decks, with nothing else of ours running beside them. The run of 559d9dd (27 December 2026, 09:43
to 10:54 UTC) took 71 minutes and 211.2 CPU minutes by `times` (203.5 user, 7.6 system), its checkerboard
114.1. The run of 416dd85 (10:55 to 12:12 UTC) took 76 minutes and 232.1 CPU minutes (224.2 user, 7.9
system), its checkerboard 125.4. Both peaked at 14.1 GiB. The same decks are therefore over the 180-minute
budget when the machine is slow, and the budget needs cheaper benches, the checkerboard first.

The model's offset search now runs at reltol 1e-4 (design notes, Read-error model), 40 to 50 s more a model
run. The split benches and the model's column run moved to 20 ps steps at reltol 1e-4, which more than paid
for it (bitline_split 11.4, column 7.3 and model with its fault 20.9 CPU minutes in the run of 5a93b2f).
A checkerboard run takes about 19 CPU minutes, since its step is held near 100 ps only through the reads, by
step marks 200 ps apart (design notes, Benches). Marks 100 ps apart had cost 100 CPU minutes for the five
corners, and a 0.1 ns cap throughout 174. Device bypass and a looser voltage tolerance, which would have made
it cheaper, lost bits in the bench's own input flip-flops.
