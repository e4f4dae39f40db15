# luzel datasheet

luzel is a 256-bit synchronous SRAM macro for the scratch RAM of a SKY130 microcontroller. It holds sixteen
16-bit words behind a 4-bit address and one read-write port, and runs at 40 MHz from 1.62 to 1.98 V over
-40 to 85 C. Every bit is an 8T cell: a 6T latch written through WWL, and two read NMOS gated by Q and QB
whose drains are RBL and RBLB and whose sources share the row line RWLB. A read pulls one RWLB low, so one
read bitline of each column falls while the other stays precharged, and a StrongARM latch per column
decides between them. A row is a word, so there is no column multiplexer and no half-selected cell.

Every figure below names its source: the model, the schematic, or the extracted slice (the drawn column
slice's capacitance extraction in all sixteen columns, with the decoder, control, delay and data I/O as
schematics). Unless a line says otherwise, figures come from the clean-clone CI run named in the README
(Results), which ran `signoff run` on both configurations.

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
                                                          v
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | clock, 40 MHz nominal; an access starts on the rising edge |
| CSB | input | chip select, active low; high means no access and no activity |
| WEB | input | write enable, active low |
| ADDR0 to ADDR3 | input | word address, ADDR0 is the least significant bit |
| DIN0 to DIN15 | input | write data |
| DOUT0 to DOUT15 | output | read data, valid at most 5 ns after CLK rises and held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

Each input presents about 10 fF (the gate area of its input inverter, 0.42/3 um NMOS and 0.42/1 um PMOS),
and each DOUT is specified into one sky130_fd_sc_hd__dfxtp_1 D input. DOUT powers up unknown, because its
SR latch has no reset, and keeps its value through writes and deselected cycles.

rtl/luzel.sv is a behavioural SystemVerilog model of the macro with these pins (VDD and VSS under
`USE_POWER_PINS`). It captures on CLK rising, writes in the same cycle, and drives DOUT unknown from 1 ns to
5 ns after a read's CLK edge. It also checks the setup and hold of every input against CLK rising, each pin
held to the worst figure of its column in the timing table below (parameters CSB_SETUP_NS to DIN_HOLD_NS).
CSB is checked at every edge, WEB and ADDR whenever the macro may be selected, and DIN whenever it may write.
A change inside a pin's window is reported as a timing violation naming the pin, and the pin is unknown for
that access, so a read returns an unknown DOUT and a write may leave the word unknown.

## Cycle

| phase | what happens |
|---|---|
| CLK rises | CSB, WEB, ADDR and DIN are captured. A read raises PCHB and then RCLK, and a write starts the write clock once the input latches have closed |
| read | RWLB of the row falls for a window set by the sense-enable delay's inner tap and ended by RELB, then SAE rises once RWLB is back up, and the sense amplifier sets or resets the output latch through one inverter a side |
| write | PCHB stays low, so the read bitlines stay precharged. The write drivers take the write bitlines, then WWL of the row rises and stays high for the rest of the high phase |
| CLK falls | after a read, RCLK and SAE fall and then PCHB, and precharge starts. After a write, WWL falls and then WEN |
| CLK low | read bitlines precharged and equalised, sense amplifier outputs low, every RWLB high, every WWL low |

The input latches reopen on NOR(ck, PCHB, WEN), so what they captured stays put until the access has shut
down, and the inputs may change at any time after the hold time, including while CLK is high.

```
        0 ns           12.5 ns           25 ns
CLK     ____/~~~~~~~~~~~~~~\_______________/~~~~~~~~
inputs  ==A==X======== B ===================X== C ===   B is captured at 25 ns, A at 0 ns
PCHB    ____/~~~~~~~~~~~~~~~~~~\___________/~~~~~~~~   reads only, falls once the access has shut down
RWLB    ~~~~~~~~\_____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   the read row only
SAE     ______________/~~~~~~~~\____________________
DOUT    ==============X====== word read at 0 ns =====   valid at most 5 ns after CLK rises
```

## Timing

Setup and hold are taken at 50 % of VDD on the pins against CLK rising. The hold time is negative at every
corner, so inputs launched from sky130_fd_sc_hd flip-flops on the same CLK edge are always safe. Clock to
DOUT is CLK rising to DOUT at 50 % at the flip-flop input, over all sixteen bits and both data values.

The figures come from `make timing` (doc/timing.md, runs of 26 December 2026 16:41 to 17:16 UTC on the final
circuits). Setup and hold are bisected to 10 ps on the schematic control, delay and data I/O, with CLK and
each input driven through sky130_fd_sc_hd__buf_1 and the CLK pin loaded as in the macro benches (a 1.3 to
2.8 ns edge from 10 to 90 %). The decoder and the columns are load capacitors there, and those on SAE, WEN,
PCHB and D include the extracted slice's wire. Clock to DOUT is the read access bench on the extracted slice.
Each figure is the worse of the rising and the falling input, in ns.

| corner | CSB setup / hold | WEB setup / hold | ADDR setup / hold | DIN setup / hold | earliest DOUT | DOUT valid |
|---|---|---|---|---|---|---|
| tt | 1.072 / -0.468 | 1.082 / -0.557 | 0.883 / -0.428 | 0.644 / -0.369 | 2.192 | 2.323 |
| ss, -40 C | 1.552 / -0.222 | 1.622 / -0.301 | 1.283 / -0.152 | 0.954 / -0.114 | 3.616 | 3.865 |
| ss, 85 C | 1.660 / -0.691 | 1.700 / -0.821 | 1.382 / -0.622 | 1.023 / -0.524 | 3.357 | 3.580 |
| ff | 0.746 / -0.507 | 0.746 / -0.586 | 0.597 / -0.477 | 0.408 / -0.398 | 1.603 | 1.694 |
| ff, -40 C | 0.710 / -0.291 | 0.720 / -0.351 | 0.581 / -0.271 | 0.421 / -0.232 | 1.449 | 1.533 |
| fs | 1.119 / -0.216 | 1.149 / -0.285 | 0.900 / -0.146 | 0.651 / -0.108 | 2.873 | 3.050 |
| sf | 1.586 / -0.793 | 1.606 / -0.903 | 1.317 / -0.734 | 1.028 / -0.646 | 2.659 | 2.825 |
| every corner | 1.660 / -0.216 | 1.700 / -0.285 | 1.382 / -0.146 | 1.028 / -0.108 | 1.449 | 3.865 |

These setup times hold only for CLK and input edges as slow as the timing bench's. In whole-macro runs on the
extracted slice, outside CI and not kept in the project, with CLK from a sky130_fd_sc_hd__clkbuf_4 (an edge
under 0.1 ns at the pin) and every input at the setup of the last line, a write at ss, 85 C was lost and one
at sf kept the old 1 in every bit that should have fallen. A fast CLK edge closes the input latches sooner
after CLK crosses 50 %, so it needs more setup than the table gives. At ss, 85 C, DIN alone was written with
0.30 ns more setup than the last line gives and CSB, WEB and ADDR with 0.40 ns more, and no other corner was
searched. The behavioural model checks against the table's figures, so it does not report an input that misses
with a fast CLK edge.

The corners are those of the specification (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C, fs 1.62 V
-40 C, sf 1.62 V 85 C), with ss at 85 C and ff at -40 C added. A dfxtp_1 on the same CLK pin takes at least
0.151 ns from clock to Q (ff, -40 C), so the least hold margin is 0.383 ns there (DIN). No mismatch was run
on these figures.

## Electrical characteristics

The figures come from the CI run named in the README (Results), on the circuits of the redrawn slice.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| read access, CLK rising to valid DOUT at the flip-flop input | at most 5 ns at ss, 1.62 V, -40 and 85 C | 3.865 ns (3.580 ns at 85 C) | ss, -40 C | extracted slice |
| RBL/RBLB split at SAE, every unselected cell holding the opposite data | at least 120 mV at every corner | 240.70 mV | ss | extracted slice |
| cell written within a 2 ns WWL pulse, 100 mismatch samples | every sample | 100 of 100 | ss | schematic |
| butterfly hold SNM, 100 mismatch samples a corner | at least 200 mV | 610.64 mV | sf | schematic |
| sense amplifier offset sigma, 100 samples, untrimmed | at most 15 mV | 12.75 mV | tt | schematic |
| checkerboard and inverse in all sixteen words at 40 MHz, 512 bit reads | no error, typical and every corner | 512 of 512 at tt, ss, ff, fs and sf | every corner | extracted slice |
| average supply current at 40 MHz, alternating checkerboard reads and writes | at most 100 uA | 146.43 uA, missed | tt | extracted slice |
| model split against the extracted column's | within 15 % at every corner | 8.165 % | ss | model and extracted slice |
| standby current, CLK stopped low (stretch) | at most 250 nA at ff, 1.98 V, 85 C | 808.8 nA, missed | ff | extracted slice |
| model read margin, the smaller of a stored 0 and a stored 1 over its total spread (stretch row read_fail_rate) | at most 1e-6 Gaussian rate at 1.62 V | 14.64 sigma | fs | model |
| sense amplifier input noise, an estimate from .noise | none | 0.55 to 0.99 mV | ss (largest) | model bench, schematic |
| swing at release, every unselected cell holding the same data (project row) | at most 450 mV | 361.10 mV (419.08 mV at ff, -40 C) | ff | extracted slice |
| dip of the read cell's high node (project rows) | at most 150 mV at ss, fs and at -40 C, 400 mV elsewhere | 142.04 mV (102.23 mV at ss) | ff, -40 C | extracted slice |
| split at sf and ff, -40 C (project row) | at least 120 mV | 290.50 mV | sf, -40 C | extracted slice |
| lowest RWLB of the read row (project rows) | within 10 % of VDD | 1.79 % | sf, -40 C | extracted slice |
| SAE at 50 % after RWLB is back at 90 % (project rows) | positive | 118.41 ps | ff | extracted slice |
| split when the latch has decided, the smaller of a stored 0 and a stored 1 (project row) | at least 90 mV | 187.7 mV (215.7 mV for a stored 0) | ss | extracted slice |
| highest RBL or RBLB above VDD during writes (project row) | at most 100 mV | 32.6 mV | tt | extracted slice |

The sense amplifier's input noise is an estimate from .noise at a mid-integration bias (SAE set so that SN
and SP sit at half VDD), integrated to 1 / (2 T) with T the time from SAE to the decision. A clocked latch
has no periodic noise analysis in ngspice, so the figure is labelled as an estimate wherever it appears.

The stretch row read_fail_rate is judged at ss, fs and sf, the three 1.62 V corners. signoff's table prints
it as 4.886e-55 at ss, which is the least of the three, while the largest is 3.937e-49 at fs, where the
margin is smallest. Each is the Gaussian tail of the model's margin, and no sample count can confirm a rate
that far out, so the margin in sigma is the figure to read.

## Energy and leakage

Read and write energy are the checkerboard's mean supply energy over the reads and over the writes of its
alternating section, each from one CLK rise to the next, in the CI run, on the extracted slice. They hold
for alternating reads and writes, in which every read returns the inverse of the last word and every write
flips every bit. Back-to-back writes take more energy a write than the table gives, because the charge that
a cycle draws depends on the access before it.
Leakage is the standby bench's current with CLK stopped low and CSB high, at ff in the CI run and at tt in a
separate `signoff sim signoff/luzel.toml standby --corner tt` run on the same circuits (26 December 2026,
13:13 UTC). The leakage is higher with CLK stopped high.

| corner | read energy (pJ) | write energy (pJ) | average current at 40 MHz (uA) | leakage (nA) |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 7.230 | 5.948 | 146.43 | 7.7 |
| ss, 1.62 V, -40 C | 5.677 | 4.419 | 124.64 | |
| ff, 1.98 V, 85 C | 9.407 | 8.177 | 177.63 | 808.8 |
| fs, 1.62 V, -40 C | 5.768 | 4.529 | 127.13 | |
| sf, 1.62 V, 85 C | 5.811 | 4.166 | 123.17 | |

At ff, 85 C the cells alone leak about 360 nA (design notes, Standby current), and the rest has not been
split by block on these circuits.

## Read margin

The model (model/read_error.py) predicts the split that the sense amplifier decides on as
dV = Q / C_RBL (1 - a) (1 - k), with Q the read device's charge over the development window, a the share
of the fall that the floating bitline follows and k the kickback's share before the decision, each for a
stored 0 and a stored 1. The per-bit failure rate is the Gaussian tail of that split against the sense
amplifier's offset, with the split's spread from the read charge, the offset's spread and the noise
estimate added in quadrature. Its parameters come from block runs that the model bench makes at each corner.

The model bench's figures in the CI run, one run a corner (model from schematic cell and sense amplifier
blocks and the extracted slice, against the extracted column in the macro):

| corner | split at decision, 0 / 1, model | same, extracted column | error | offset mean / sigma | noise estimate | margin | failure rate per bit |
|---|---|---|---|---|---|---|---|
| tt | 244.4 / 246.0 mV | 248.9 / 243.1 mV | 2.4 % | -2.37 / 14.86 mV | 0.58 mV | 15.86 sigma | 3.2e-57 |
| ss | 198.1 / 200.4 mV | 215.7 / 187.7 mV | 8.2 % | -1.67 / 12.13 mV | 0.99 mV | 15.54 sigma | 4.9e-55 |
| ff | 295.8 / 297.0 mV | 299.7 / 293.4 mV | 2.1 % | -2.84 / 17.66 mV | 0.59 mV | 16.26 sigma | 4.9e-60 |
| fs | 195.5 / 197.7 mV | 198.4 / 197.4 mV | 2.5 % | -2.08 / 12.73 mV | 0.55 mV | 14.64 sigma | 3.9e-49 |
| sf | 231.4 / 232.3 mV | 233.0 / 227.4 mV | 2.2 % | -2.34 / 15.23 mV | 0.71 mV | 14.67 sigma | 2.5e-49 |

The error is the worst over columns 0 to 7 of two comparisons, at SAE and at the decision. The offset comes
from the model's own 32 samples, so it differs from the 100-sample sense_offset row (12.75 mV at tt). The
redrawn sense amplifier couples its tail 0.36 fF into RBL and 0.40 fF into RBLB, so a stored 0 and a stored
1 now keep about the same split at the decision, where the first drawing lost 22 to 28 % of a stored 0's to
the kickback. At ss the column still decides a stored 1 on 28 mV less than a stored 0, which the model,
built from symmetric blocks, does not predict; that is the largest error. The margin is the smaller of the
two split margins over the total spread.

The worst margin is 14.64 sigma at fs, a failure rate of 3.9e-49 per bit, with sf close behind at
14.67 sigma. `make model-sweep` (21:39 to 22:14 UTC on 26 December 2026) ran the same offset search at ss,
fs and sf at 1.62 V, before the split benches and the model's column run moved to 20 ps steps at reltol
1e-4. It gave the same offset sigmas and margins of 15.60, 14.73 and 14.68 sigma, within 0.09 sigma of
these, so its worst point is sf. All of these are model figures.

## Curves

The curves are drawn by `make plots` (doc/plots.py) from signoff sim runs on the circuits of the redrawn
slice, each named in the picture's footer. The read, butterfly, offset and access runs ended on 26 December
2026 between 17:46 and 18:13 UTC. The failure-rate curve was redrawn alone (`python3 doc/plots.py
fail_rate`, 22:16 UTC the same day) from the `make model-sweep` runs in doc/model_sweep.md, which ended
between 21:46 and 22:14 UTC. The other curves were not redrawn, since none of them depends on the model.

![Read bitlines, RWLB and SAE at fs](curve_read.png)

The read of row 15 at fs (1.62 V, -40 C) on the extracted slice, in column 1, the column with the least
split of those whose unselected cells hold the opposite data. RWLB is back up before SAE rises, so the
bitlines are still when they are sensed. The split at SAE is 250.48 mV, against 221.95 mV in column 0
before the periphery redraw.

![Hold butterfly at sf](curve_butterfly.png)

The hold butterfly of the schematic cell at sf (1.62 V, 85 C), mismatch sample 1, with the largest square
of the smaller lobe. The worst of the 100 samples at sf is 610.6 mV.

![Sense amplifier offset](curve_offset.png)

The input offset of the StrongARM sense amplifier over 100 mismatch samples at tt on the schematic. The
sigma is 12.75 mV and the mean 1.41 mV. Before the redraw the amplifier gave a sigma of 10.67 mV.

![Read access against VDD and temperature](curve_access.png)

CLK to valid DOUT at the flip-flop input for the far word at ss on the extracted slice, in ns:

| VDD | -40 C | 27 C | 85 C |
|---|---|---|---|
| 1.62 V | 3.865 | 3.680 | 3.580 |
| 1.80 V | 2.806 | 2.814 | 2.847 |
| 1.98 V | 2.204 | 2.300 | 2.378 |

Every point is 4 to 6 % slower than before the periphery redraw.

![Read failure rate against VDD](curve_fail_rate.png)

The model's per-bit read failure rate at ss and fs (-40 C) and sf (85 C), from the model with the offset
search at reltol 1e-4. The rates are Gaussian tails far beyond what 64 cell samples and 32 sense amplifier
samples can confirm, so the margin in sigmas in doc/model_sweep.md is the figure to compare. The worst
margin over the sweep is 14.68 sigma (2.3e-49) at sf, 1.62 V, with 14.73 sigma at fs and 15.60 sigma at ss
at the same supply. The circuits before the redraw gave 13.85 sigma at fs, 1.62 V as their worst, with the
earlier offset search. The margin rises with VDD at every corner, except for a step of 0.05 sigma down at
sf between 1.80 and 1.89 V. The offset sigma of the 32 samples rises slowly with VDD, from 12.13 to
14.42 mV at ss and from 12.73 to 14.75 mV at fs. At sf it goes from 15.23 to 16.95 mV with a dip to 15.41 mV
at 1.80 V.

![Column slice layout](luzel_column.png)

The drawn column slice, 9.8 x 89.56 um (54.9 um2 a bit). The sixteen cells are mirrored in pairs, and the
periphery below them is drawn in five channels of met2 tracks, each between two rows of devices. From the
array down the rows hold the write driver's pull-downs and NOR gates, its keepers and local inverses, the
sense amplifier's latch PMOS and resets with the precharge, the common-centroid input quad with the tail and
latch NMOS, and the two output inverters.

## Changes from the published design

luzel takes its cell from a conference paper whose copy carries no title. It is named here by its subject,
a 7 nm double-gate FinFET 8T SRAM cell with a decoupled differential read, and the cell is that of its
Section IV (the proposed cell and its hold, write and read operations). None of the paper's figures carry
over, including the power and delay of Section V, Table 1, and the cell was resized and surrounded for
planar SKY130 devices:

- The devices are planar nfet_01v8 and pfet_01v8, sized continuously instead of in whole fins. The read
  NMOS are 0.42/1.3 um, long enough to bring the read current into the window that the development delay
  tracks, the pull-ups 2.5/0.18 um to hold the high node against the RWLB edge, the pull-downs 1/0.15 um
  and the pass gates 0.84/0.15 um.
- Unselected cells start to clamp a read bitline once it falls by about a threshold (0.6 to 0.9 V in this
  kit), so the read row's RWLB is released before SAE and the swing at release equals the split. The split
  aim is 150 to 300 mV, and the swing with every unselected cell holding the same data stays under 450 mV
  (project row split_same).
- Each RWLB driver sinks the read current of a whole row, sixteen cells of about 36 to 63 uA each, so the
  driver is sized to keep the read row's RWLB within 10 % of VDD of VSS (project rows rwlb_low and
  rwlb_low_cold).
- A differential sense amplifier per column (a StrongARM latch with one output inverter a side), a
  precharge and equaliser, a write driver, a row decoder with separate WWL and RWLB drivers and an
  inverter-chain sense-enable delay surround the array; the paper simulates the cell alone.

## Self-test

rtl/luzel_march.sv is a synthesisable March C- controller for the macro: up(w0), up(r0,w1), up(r1,w0),
down(r0,w1), down(r1,w0), up(r0), first with a solid and then with a checkerboard background, 320
accesses in 323 cycles. Every output comes from a flip-flop on CLK rising, and reset is synchronous.

| port | direction | function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | synchronous reset, active low |
| start | input | starts a test when high at a rising edge while idle |
| csb, web, addr[3:0], din[15:0] | output | to the macro's CSB, WEB, ADDR and DIN |
| dout[15:0] | input | from the macro's DOUT |
| done | output | the test has finished |
| fail | output | a read mismatched, valid with done |

The self-test's own figures from the CI run (march and march_flow benches):

| figure | limit | value | source |
|---|---|---|---|
| wrong verdicts of the self-checking bench (19 planted memory faults, 2 clean runs, 24 model checks) | 0 | 0 | Icarus, RTL against rtl/luzel.sv |
| unknown output bits after reset | 0 | 0 | Icarus reset test |
| worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V, 5 % derate | at least 0 ns | 17.29 ns (ss) | routed sky130_fd_sc_hd block |
| worst hold slack, same corners | at least 0 ns | 0.25 ns (ff) | routed sky130_fd_sc_hd block |
| detailed-route violations | 0 | 0 | routed sky130_fd_sc_hd block |

The values come from the CI run named in the README (Results), whose model bench ran 24 checks with the
setup and hold checks in place and reported no timing violation in the March and reset runs.

The routed block holds 281 standard cells (29 flip-flops, 70 taps, 44 repair buffers) on 5553 um2. Its SDC
clocks it at 25 ns, takes 2.5 ns of setup and 0 ns of hold at the macro's inputs and 5 ns clock to DOUT,
and loads each macro input with the 10 fF computed from the transistor netlist. The sky130_fd_sc_hd
Liberty has no 1.98 V view, so the fast corner is timed at 1.95 V.

## Not built

- Replica-bitline timing: the development window is set by an inverter-chain delay whose timed stage is
  an NMOS pull-down loaded like a bitline, not by a replica column. It is later work.
- Bit interleaving: a row is one word, so a particle strike that flips neighbouring cells corrupts
  neighbouring bits of one word. It is later work.
- The supply current at 40 MHz is over its limit on the extracted slice (pending), and the standby
  current misses its stretch limit.
