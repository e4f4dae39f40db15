# Design notes

Each entry is a design failure met while building and drawing the circuit, with its cause and the fix.
Figures are from the schematic in ngspice unless an entry says otherwise.

## Periphery

- **Development window far too long.** The first delay had two timed stages, and RCLKP was RCLK AND NOT TAP,
  which gave a 0.70 ns window and about 650 mV of split at ss. The read device carries 36 uA at ss, -40 C, so
  about 0.25 ns is enough, and the release path was one stage longer than the start path. We now build
  RCLKP as NOR(NOT RCLK, TAP) and keep a single timed stage.
- **RWLB pulse lost at ss.** After the decoder was upsized, RWLB no longer fell at ss. A pulse of about
  0.2 ns could not cross the heavy RCLKP line behind a NOR with series PMOS. A small NOR now drives two
  tapered inverters, and the decoder's read path is sized at a fanout of about 4.
- **SAE before release.** SAE rose 64 ps before RWLB was released at tt, because a four-stage release
  delay was shorter than the six-stage release path through the control block and the decoder. The release
  delay now has eight stages.
- **Storage-node dip.** While SAE still fired with RWLB low, the dip of the read cell's high node reached
  330 mV at ss and 440 mV at ff. With SAE after the release it is 135 mV at ss and 177 mV at ff.
- **Junction areas swapped.** AD and AS were exchanged on some series PMOS in the control block. Fixed.
- **Read word-line pulse lost at sf, -40 C.** RCLKP ended on the NMOS-timed edge, started through series
  PMOS and crossed five stages as a narrow pulse, so at fast NMOS, slow PMOS and cold it arrived as a
  runt, and with its wire estimate RWLB only fell to 0.78 V. RCLK and REL now run to the rows as full edges,
  and each row's NAND3 (RCLK at the top of the stack, then NOT REL and the row select) starts the read
  through series NMOS. The window is the skew between the two edges.
- **Full-edge window too long.** The first full-edge version gave a 560 ps window and an 899 mV split at
  sf, -40 C, because after TAP the release crossed seven untimed stages, four of them PMOS edges, against
  three on the start path. The release stages were made faster, the decoder's start path got two more
  inverters so that both paths have the same stage count, and the window is now set by the width of the
  timed pull-down in the delay (0.5/1.3 um). With the extracted column the shortest windows are 140 ps at
  ff, -40 C and 200 ps at sf, -40 C.
- **Delay margin.** One XMD load fewer lowers the split by 14.8 mV at sf, -40 C (288.6 to 273.8 mV) and by
  16.2 mV at ss (241.1 to 224.9 mV), 5 and 7 %, so a load is only a small part of the timed node and the split
  does not collapse (`make margin` on commit 85dbe22, extracted, 26 December 2026, 21:45 to 21:50
  UTC). The first drawing, with the cell-state names fixed by hand in a copy, had lost 14.9 mV (220.9 to
  205.9 mV) and 17.1 mV (208.3 to 191.3 mV).

## Input capture

- **Writes corrupted by inputs from flip-flops.** With CSB, WEB, ADDR and DIN launched from dfxtp_1 on CLK
  rising, the input latches closed after the flip-flops' clock-to-output, so a word took the AND of its own
  data and the next. Each latch now has a weak long-channel inverter in front of it (NMOS 0.42/3 um, PMOS
  0.42/1 um), which delays the input by more than CLK takes to close the latch. `make timing` bisects the
  launch of each input against CLK rising at every corner (doc/timing.md), with the CLK pin loaded as in
  the macro benches. Every hold is negative, the least being -108 ps (DIN, worst over corners), and the
  least margin to a dfxtp_1 on the same CLK pin is 383 ps at ff, -40 C (DIN rising) on the final circuits.
  An earlier scratch deck of the control block, the delay and the data I/O, with a lighter CLK pin, had
  given -368 ps (ADDR) and -328 ps (DIN) at ff, -40 C before the standby change slowed the clock buffer. The
  price is setup time, up to 1.73 ns for a falling input (WEB, ss, 85 C).
- **DIN latches toggled on reads.** LATEN now opens the DIN latches only ahead of a selected write.
- **Capture loads left from the old periphery.** The capture bench of `make timing` still loaded WCLK with
  sixteen WWL NAND inputs, and SAE, WEN and PCHB with the old 16 fF line estimate instead of the slice's
  extracted wire. Each load is now the gates on the line at about 1.5 fF per um of width, the macro netlist's
  wire estimate and, on lines that cross the slices, sixteen times the slice's extracted wire (table below).
  In the run of 16:41 to 17:16 UTC on 26 December 2026 no worst figure over the corners moved, so the
  behavioural model keeps its limits. Three edges moved by one 10 ps step of the search, setup and hold
  together: DIN rising at ss, 85 C (hold -534 to -524 ps) and at sf (-656 to -646 ps), and CSB rising at sf
  (-783 to -793 ps). Every other setup and hold is unchanged, which fits latches that close from ck through
  lnor's own NMOS, ahead of every line in the table. The least margin to a dfxtp_1 stays 383 ps (ff, -40 C).
  Clock to DOUT comes from the read access bench, so it moved with the driver trims and the SR latch's input
  order, not with these loads. The last DOUT edge went from 3.683 to 3.865 ns (ss, -40 C) and the earliest
  from 1.412 to 1.449 ns (ff, -40 C).

| line | before | now | what the load stands for |
|---|---|---|---|
| RCLK | 10 fF | 31 fF | four group row-clock NAND inputs (11.4 um) and the 14 fF run |
| WCLK | 62 fF | 22 fF | four group write-clock NAND inputs (5.0 um) and the 14 fF run |
| RELB | 146 fF | 146 fF | sixteen readb gate pairs (88 um) and the 14 fF run |
| SAE | 104 fF | 229 fF | sixteen tails and resets (58 um), 8.8 fF a slice and the 1.5 fF stub |
| WEN | 46 fF | 80 fF | sixteen write-driver inverters (20 um), 3.0 fF a slice and the stub |
| PCHB | 46 fF | 78 fF | 48 precharge gates (20 um), 2.9 fF a slice and the stub |
| D0 to D15 | 10 fF | 15 fF | write-driver gates (3.5 um), 7.0 fF in the slice and the 3 fF stub |

The slice's wire is what `python3 -m measure.netcap` gives on the extraction that
`signoff extract signoff/luzel.toml luzel_column` writes.

## Write path

- **Keeper overlapping its pull-down.** A keeper gated by its pull-down's own gate signal conducted while
  that gate rose. The keepers are now gated by the data (D and its inverse), which settles before WEN
  rises, so each keeper is off before its pull-down turns on. In a block deck at tt a write cost 119 fC a
  column instead of 135 fC.
- **Both write bitlines low under an open word line.** WWL rose before the keeper had restored the far write
  bitline. WCLK is now also gated by the end of a six-stage long-channel delay after WEN, so WWL crosses
  50 % 1.3 ns after WEN at tt against 0.5 ns for the restore (0.9 and 0.35 ns at ff, -40 C). The cells'
  share of the supply current fell from 17.0 to 8.4 uA.

## Cell and write driver

- **Storage-node dip too large.** With 0.42/0.15 um pull-ups the high node of the read cell dipped 323 mV
  at ss. About 3 fF of read-device channel charge couples the 40 ps RWLB edge into the node, and a larger node
  capacitance barely helped. The pull-ups are now 2.5 um wide, which gives 106 mV at ss and 103 mV at fs.
  The architecture's bound of about 1.4 um for the read device assumed a slower RWLB edge than the decoder
  gives.
- **PMOS leakage.** The wide pull-up at 0.15 um leaked 97 nA a cell at ff, 85 C, about 25 uA for the array.
  pfet_01v8 at 0.15 um leaks 37 to 140 nA for widths of 0.84 to 3 um there, against about 1.2 nA at 0.18 um.
  The cell, the write driver and the data I/O now use 0.18 um PMOS. The decoder, control and sense amplifier
  still use 0.15 um PMOS.
- **Write driver too weak.** Once the pull-up was widened, 2 um pull-down stacks gave only 1.6 times the
  pull-up current. They were made 5 um (4.9 times).
- **Write driver too costly.** Each column's two 5 um stacks put 10 um of gate on WEN and 10 um on D and its
  inverse. The driver now has one 3 um pull-down a side, driven by a local NOR of the inverted WEN and the
  data, so WEN sees one small inverter a column. The keepers are cut off while their own line is pulled
  down, so they no longer fight the pull-down. The slowest write of two mismatch samples stayed at 0.25 ns at
  ss and 0.22 ns at fs.
- **Bench input edges.** Through buf_1 the write bench's edges were 240 to 500 ps. WEN, D and WCLK now come
  through buf_4, buf_2 and buf_8 (98 to 129 ps at tt).
- **Control-language comparisons.** In an ngspice `let`, `<` and `>` act as redirection, so the write bench
  uses `lt` and `gt`.

## Sense amplifier

- **Slow strobe edges.** SAE and PCHB edges of about 700 ps from small buffers scrambled the decisions of the
  offset bench. It now drives SAE through buf_8 and PCHB through buf_4 (170 to 185 ps).
- **Offset that followed the last decision.** Driven straight into the NAND SR latch, whose input load depends
  on the stored bit, the latch nodes showed about 45 mV of hysteresis. Two inverters a side isolated them in
  the first drawing. The redrawn slice has one inverter a side into a NOR SR latch (Layout, Sense amplifier
  and data latch).
- **Offset that followed the NOR latch's state.** With the sense_offset bench's load changed to the NOR
  latch, sample 41 at tt crossed at 29.77 mV after a 0 and at 27.42 mV after a 1 (27.89 mV with no load), so
  the row gave no figure. An output on the outer PMOS of its NOR stack sees a load that depends on whether
  the latch will flip. Each output now drives the inner PMOS, and that sample reads 28.13 mV in both
  searches. The 100 samples give 12.75 mV sigma (`signoff sim signoff/luzel.toml sense_offset --corner tt`,
  12:08 UTC). Short (0.42/0.15 um) or wide (0.84/0.3 um) output inverters also cured that sample (28.36 and
  28.59 mV), with more shift.
- **Latch mismatch.** With 1/0.3 um latch devices the offset sigma was about 17 mV. At 2/0.3 um it was about
  10.7 mV over 100 samples, and at the redrawn slice's 1.5/0.3 um it is 12.75 mV, inside the 15 mV limit but
  above our 8 mV aim.
- **Decision chatter.** Near the crossing single decisions flipped within 1 to 2 mV, which looks numerical.
  The bench tightens reltol to 1e-4, and the offset search accepts a 2 mV band.

## Supply current

The average supply current over the 32 alternating reads and writes of the checkerboard is above the
specification's 100 uA at tt. Each attempt is one checkerboard run at tt (`signoff sim` on the schematic).

| attempt | change | supply current |
|---|---|---|
| first circuit | | 123.2 uA |
| 1 | write driver with one 3 um pull-down a side behind a local NOR, smaller LATEN and D gates in the data I/O | 119.2 uA |
| 2 | write driver keepers cut off while their own line is pulled down | 117.2 uA |
| 3 | WWL waits for the restored write bitline, keepers gated by the data, DIN latches closed on reads | 119.9 uA (schematic with 14 fF bitline estimates, blocks on separate supplies) |

A run of the first circuit with each block on its own supply source, over two read and write pairs in
which every column's data changes (cycles 20 to 23), split the 126.7 uA as follows: write drivers 41.4 uA,
control 32.6 uA, sense amplifiers 19.8 uA, data I/O 13.4 uA, cells 7.7 uA, decoder 7.4 uA, precharge 3.2 uA
and the sense-enable delay 1.1 uA. In the control block the drivers of WEN, LATEN, PCHB, SAE and RCLKP drew
6.3, 4.5, 3.9, 3.8 and 2.1 uA, and about 16 uA went into its own gates and latches. The write bitlines
alone (about 36 fF a line) account for roughly half of the write drivers' share, and we have not yet found
where the rest goes. The next attempt should measure the write driver and the sense amplifier on their own
before changing them, since the sense amplifier's 119 fJ a decision (its own bench, tt) is set by the latch
devices that also set its offset.

The third attempt was split by `make supply-split` (the schematic, with the 14 fF bitline estimates put
back, tt), over the whole 32 alternating cycles:

| block | first circuit | third attempt |
|---|---|---|
| write drivers | 32.4 uA | 31.9 uA |
| control | 27.1 uA | 28.7 uA |
| sense amplifiers | 20.1 uA | 19.8 uA |
| cells | 17.0 uA | 8.4 uA |
| data I/O | 10.3 uA | 11.1 uA |
| decoder | 6.7 uA | 15.1 uA |
| precharge | 2.1 uA | 3.5 uA |
| sense-enable delay | 1.1 uA | 1.4 uA |
| total | 117.2 uA | 119.9 uA |

Waiting for the restored bitline saved the 8.6 uA that the cells lost, but the full-edge read word line
raised the decoder's share by 8.4 uA, because RCLK and REL now swing across all sixteen row drivers on every
read. The input delay inverters and the longer write-clock chain added about 2.4 uA to the control and the
data I/O. After three recorded attempts the row stays pending with its best figure. The largest shares left
are the write drivers (the write bitlines alone are about half of theirs), the control block and the
sense amplifiers.

On the extracted slice the same row reads 193.95 uA at tt in the clean-clone CI run whose checkerboard
capped its step at 0.1 ns, and 191.6 uA with the step marks. `make supply-split-extracted` runs the
checkerboard at tt on the extracted macro with each block on its own source, the sixteen slices sharing
one. Beside it, `make supply-split` of the same commit (schematic column with its 14 fF bitline
estimates) gives the table below. Both ran before the standby change (Standby current), after which the row
reads 189.8 uA at tt on the extracted slice; the split was not run again.

| block | schematic | extracted slice | difference |
|---|---|---|---|
| column (cells, precharge, sense amplifiers, write drivers) | 62.5 uA | 113.2 uA | +50.7 uA |
| control | 28.5 uA | 45.9 uA | +17.5 uA |
| decoder | 14.7 uA | 17.1 uA | +2.4 uA |
| data I/O | 11.2 uA | 14.0 uA | +2.9 uA |
| sense-enable delay | 1.3 uA | 1.3 uA | 0 |
| total | 118.1 uA | 191.5 uA | +73.4 uA |

At 25 ns a cycle, the column's extra 50.7 uA is about 44 fF of full swing a slice a cycle. The schematic
carries no wire on the sense amplifier's and the write driver's own nodes, and the extraction gives them
about 85 fF a slice (latch nodes 11.5 and 11.3 fF, sn and sp 10.7 and 9.4, output buffers 7.7 and 6.5,
OUTP and OUTN 6.0 and 7.3, tail 4.4) and about 46 fF (db 12.8, wenb 10.8, gr 8.3, gl 7.5 and the rest).
Most of the sense amplifier's nodes are precharged and discharged on every read, and the write driver's
on every write whose data changes, so these two account for roughly 45 fF a cycle. The write bitlines add
8 and 6 fF over their estimates. The control's extra 17.5 uA is the lines it drives across all sixteen
slices: the extraction gives SAE 13.7 fF, WEN 6.3 fF and PCHB 3.6 fF a slice, 219, 101 and 58 fF in all,
against the 16 fF estimate that the schematic gave each line for the whole macro. SAE once a read, WEN
once a write and PCHB every cycle come to about 16 uA. These node figures are sums over the extracted
capacitors of each node, with coupling counted at both ends, so they are estimates. The data I/O's extra
share is of the size that the D line's 10.9 fF a slice would draw, and the decoder's goes into the row
lines' extracted wire, which comes on top of their 13 fF estimates.

So the extracted wiring adds about 73 uA at tt, and a schematic at the 85 uA aimed at would still read
about 158 uA once extracted. The row cannot be met by the schematic alone. The wiring of the sense
amplifier and the write driver inside the slice, and SAE's run across it, must come down as well. The
row stays pending.

- **Standby current.** The stretch row read 11214 nA at ff, 1.98 V, 85 C on the extracted macro. A standby
  run on the schematic with each block on its own supply gave 6982 nA to the decoder, 2330 nA to the
  control, 1183 nA to the sense amplifiers, 358 nA to the cells and 184 nA to the sense-enable delay. Nearly
  all of it flowed through pfet_01v8 at 0.15 um that are off with their drain low, which leak 37 to 57 nA/um
  there against 0.2 to 1.9 nA/um at 0.18 um. The sixteen read drivers alone took 3.8 uA and the WWL drivers
  2.2 uA. The 256 um of off RWLB pull-downs leak only 24 nA, so they were left alone. Every PMOS of the
  decoder and the control whose drain can sit low in standby was made 0.18 um long at its old width, and so
  was the release pull-up on readb. With rowclk's pull-up at 0.18 um as well, the window at sf, -40 C fell to
  157 ps and the split to 125 mV, because that edge into the sixteen row gates is the slowest of the read
  start, so that one device stays at 0.15 um and leaks about 150 nA. The row then read 2179.5 nA in a copy of
  the project, and is still missed (these are signoff sim runs in that copy, 26 December 2026, 02:30 to
  04:10 UTC; the CI run gives 2163.7 nA once the bench also sets the DOUT latches). The window at sf, -40 C grew to 234 ps, the split rose at every corner
  that was run (194.7 to 222.0 mV at fs, 221.3 to 270.8 mV at sf, -40 C), split_same reached 336.7 mV at ff,
  -40 C, the read access at ss became 3.649 ns at -40 C and 3.415 ns at 85 C, and the checkerboard read all
  512 bits at tt and ss. What is left is mostly in the drawn slice: 1.18 uA in the sense amplifiers' 0.15 um
  output buffer PMOS and about 0.3 uA in the cells' off pull-ups, with 0.18 uA in the delay's TAP driver. The
  cells alone are above 250 nA, so the row needs the cell's pull-ups longer than 0.18 um as well as the
  slice's buffers and the delay at 0.18 um. This is the one recorded attempt on standby.
- **Standby figure hanging on the operating point.** The standby bench set the cells and the input
  flip-flops but not the DOUT SR latches, whose set and reset nodes both sit high between reads. In one
  schematic run the operating point left all sixteen at their metastable point (set and reset near 0.9 V)
  and the data I/O drew 1.68 mA instead of about 0.13 uA. The bench now sets each latch with .ic.

### Ledger of the extracted macro

The ledger below splits the checkerboard's current at tt by block on the extracted macro (`make
supply-split-extracted`, the sixteen slices on one source). The first column is the first drawing with the
standby change (commit 2414610, run from 10:11 to 10:40 UTC on 26 December 2026 in a clean clone). The second
is the redrawn slice with the control and decoder changes (both merged in a scratch clone, 11:36 to 11:57
UTC). The third is commit 85dbe22, with the driver trims of Periphery trimmed for energy, run
from 21:20 to 21:45 UTC on 26 December 2026. The energy of a read and of a write comes from the checkerboard's
own figures at tt on the same circuits.

| share at tt, 40 MHz | first drawing | redrawn slice, control and decoder | 85dbe22 |
|---|---|---|---|
| sixteen slices (cells, precharge, sense amplifiers, write drivers, their wiring) | 110.9 uA | 85.8 uA | 85.9 uA |
| control | 46.1 uA | 36.4 uA | 35.9 uA |
| decoder | 17.4 uA | 11.4 uA | 11.4 uA |
| data I/O | 14.2 uA | 13.0 uA | 11.9 uA |
| sense-enable delay | 1.3 uA | 1.2 uA | 1.2 uA |
| total | 189.8 uA | 147.9 uA (148.6 uA with one source) | 146.37 uA (146.43 uA with one source) |
| energy of a read | 9.70 pJ | 7.41 pJ | 7.23 pJ |
| energy of a write | 7.38 pJ | 5.97 pJ | 5.94 pJ |
| highest read bitline during writes | 2.024 V | 1.835 V | 1.836 V |

In that run signoff sim exits 1 because the supply current row is missed, so the make target fails too. Against
the second column, the trims took 1.1 uA from the data I/O and 0.5 uA from the control, and the slices did not
move.

The slice's own nets, from `python3 -m measure.netcap` on each extraction, are in the Layout section
(sense amplifier 74.7 to 38.7 fF, write driver 48.9 to 23.3 fF, BL and BLB 21 to 14 fF, SAE 13.7 to 8.8 fF).
Outside the slices, `make supply-split-drivers` gives the current drawn through each PMOS of the schematic
blocks. On the redrawn circuits (the same scratch clone, 11:37 to 12:02 UTC, before the driver script was
committed, with the scratch version of its ammeters) the largest were SAE's pull-ups 10.9 uA, RELB's pull-up
4.3 uA, the sixteen D drivers 4.2 uA, the SR latches' PMOS 3.6 uA, WEN 3.1 uA, PCHB 3.0 uA, the row read
path (read, readb and RWLB pull-ups) 5.8 uA, the WWL drivers 2.4 uA, LATEN 1.9 uA, the DIN input delays
1.9 uA and RCLK 1.5 uA.

The slices cannot be split by source, because the extraction has one supply. From the extracted wiring and
the device areas we estimate their 85.8 uA as follows. These are estimates, not runs.

- Sense amplifiers, about 32 uA: both common nodes (sn, sp) and the tail fall and are reset on every read
  (about 8, 8 and 12 fF each), one latch node falls and the other dips (about 19 fF each), one output rises.
  About half of it is wiring.
- Write bitlines, about 16 uA: every checkerboard write flips all sixteen columns, so one write bitline a
  column charges from 0 V, about 28 fF with its 14 fF of wire, sixteen pass-gate drains and the keeper.
- Write drivers' own nodes (wenb, db, gl, gr), about 6 uA, and the cells' flips and fights, a few uA.
- Read bitlines, precharge and leakage, about 3 uA.

So the slices still hold about 35 uA of wiring-driven charge, the control about 17 uA in SAE, WEN and PCHB
across the slices, and the rest of the periphery about 30 uA at the activity of the checkerboard, where
every read returns the inverse of the last and every write flips every column. Reaching 100 uA needs about
50 uA more: a hand-placed sense amplifier near the 15 fF aim (about 10 uA), SAE near 4 fF a slice (about
5 uA), and a change of architecture for the rest, such as write bitlines that do not swing full rail on every
write or fewer nodes reset on every read.

| attempt | change | supply current at tt |
|---|---|---|
| 4 | slice periphery redrawn in channels, one inverter a side and a NOR SR latch, smaller write driver, precharge held through writes, RELB made once, group clocks in the decoder, wire estimates only outside the slices | 148.6 uA, extracted (the slice alone 159.7 uA, the control and decoder alone 182.9 uA) |
| 5 | driver trims in the control and data I/O, RELB split by the high predecode | 145.9 uA, extracted (RELB split by the high predecode gave 145.0 uA but widened the window at -40 C, so it was not kept) |
| 6 | sense amplifier regrouped in the channels (SAE 6.2 fF, its nets 34.2 fF a slice), not kept because the decision splits at ss moved 43 mV apart (Layout, A regrouped sense amplifier) | 144.9 uA, extracted |

Attempts 1 to 3 ran on the schematic. After these three on the drawn slice the row stays pending with its
best figure and this ledger.

### What the drawn slice can still give

We tried to split the slices' 85.8 uA by device on the extracted macro, and neither way gave a figure. With a
0 V source in front of each group of the slice's PMOS, or of each schematic block, the checkerboard's
operating point at tt no longer converged in these copies of the deck (the transient stopped at its first
step), although the same sources in front of the blocks had run in `make supply-split-extracted`. The drain
currents that ngspice saves for the kit's PMOS changed sign with the stored data and summed to 22 uA, so they
do not give the supply share either.

Instead we edited the extracted slice in scratch copies of the checkerboard deck at tt (final circuits, step
marks 200 ps apart, one thread, 26 December 2026, 17:24 to 18:07 UTC) and ran each through to the bench's
own figures. These are what-if runs on an edited extraction, not drawn circuits.

| change to the extracted slice | supply current at tt | read, write energy | bits read |
|---|---|---|---|
| none | 146.43 uA | 7.217, 5.962 pJ | 512 |
| wiring at the floor plan's aims: every capacitor on the sense amplifier's own nets scaled to 15 fF in all, the write driver's to 10 fF, BL and BLB to 10 fF each and SAE to 4 fF | 129.53 uA | 6.077, 5.580 pJ | 512 |
| cell pull-ups 1 um instead of 2.5 um | 136.41 uA | 7.217, 5.059 pJ | 512 |
| both | 115.25 uA | 6.069, 4.303 pJ | 512 |

A slice drawn to its wiring aims would save about 17 uA, mostly on reads. The cell's 2.5 um pull-ups cost
about 10 uA on writes, because every write flips all sixteen columns and each write driver pulls down
against a wide pull-up until the cell flips. Both together leave 115 uA, so the drawn slice alone cannot
meet the row even at its aims. The 1 um pull-up was not checked against the dip rows, which set its width
(Cell and write driver), and would need the slower RWLB fall or the replica-timed window of the next step.
The remaining 15 uA or more must come out of the periphery outside the slice (control 35.9 uA, data I/O
11.9 uA and decoder 11.4 uA in the ledger's final column), where SAE's and RELB's drivers and the control's
own gates and latches are the largest shares.

## Layout

- **Rule slips in the first drawing.** Magic's full rules and KLayout's deck found, in turn: a diffusion
  step 0.225 um from the pull-down gate (poly.7, moved to 0.35 um), an n-tap 0.255 um from the pull-up
  diffusion (difftap.3), a word-line poly contact whose li1 lacked end enclosure and area (li.5, li.6), PMOS
  gate contacts 0.19 um from p+ diffusion where 0.235 um is needed (licon.9, psdm.5a), a one-row PMOS band
  whose well was 0.78 um high (nwell.1), a met1 notch where a 0.30 um line met a 0.26 um via pad (m1.2),
  and rows that a computed shift put off the 5 nm grid.
- **Ideal capacitors in LVS.** The column netlist's bitline wire capacitors have no layout, so LVS refused
  them. They were removed, and the extraction now carries the bitline wiring (RBL 16.4 fF, RBLB 15.8 fF, BL
  22.1 fF, BLB 20.3 fF of wire, from `signoff run signoff/luzel_column.toml`).
- **RWLB beside WWL.** The two met2 row lines, 0.19 um apart, coupled 1.05 fF a cell. WWL was moved away,
  and the split at ss barely changed (126.5 to 125.9 mV in the column bench of that time).
- **Unbalanced sense amplifier.** A one-sided placement left the latch nodes at 10.9 and 13.6 fF. Its rows
  are now mirror images and the input pair is drawn ABBA, which gives 11.3 and 11.5 fF. The internal nodes
  sn and sp (10.7 and 9.4 fF) and the outputs (7.3 and 6.0 fF) are still uneven.
- **PCHB coupling.** PCHB couples about 0.8 fF into each read bitline, so RBL sits about 80 mV above VDD at
  ss before a read. It is common to both lines and costs no split.
- **Flat node names.** The extraction is flat, so the cell node `xcol0.xcell15.q` of the schematic is
  `xcol0.xcell15_q`, and the kit cells' internal nodes lose their `#`. The benches' stored states use the
  extracted names, and the column bench drives fixed inputs through buffers instead of setting flip-flops.
- **Neighbour coupling.** With the VSS lines along both slice edges, the middle one of three abutted slices
  of the first drawing, reading a 1 beside neighbours that hold all ones, lost 7.0 mV of split at tt (282.4
  against 289.4 mV for a lone slice in the same run), 5.9 mV at ss and 7.2 mV at ff (`make edge-coupling`,
  extracted, 25 December 2026). With all zeros in the neighbours the loss at tt was 4.8 mV, so only about
  2.3 mV depended on their data. On commit 85dbe22 (`make edge-coupling`, extracted, 26 December
  2026, 21:25 to 21:38 UTC) the loss is more than twice as large: 15.5 mV at tt (302.4 against 317.9 mV),
  12.8 mV at ss (253.9 against 266.7 mV) and 16.4 mV at ff (326.5 against 342.9 mV). The three-slice
  extraction puts 1.04 fF between the middle slice's RBL and the left neighbour's RBLB, and the same between
  its RBLB and the right neighbour's RBL, against at most 0.01 fF to any other net of the neighbours. Where
  the redrawn slice lets these lines face each other was not traced, and the all-zeros case was not run
  again. Every macro bench repeats a lone slice, so its split at ss is about 13 mV above what a word of all
  ones around a read column would give, which still leaves the least split far above the 120 mV row.

### Periphery redrawn for energy

The first drawing spread the periphery over nine one-row bands and half of the 101.7 um slice, so the sense
amplifier's and write driver's nets ran tens of micrometres on met2 tracks and met3 columns. The periphery
is now drawn in five channels of met2 tracks, each between a row of devices drawn upside down above it and a
row below it, so both rows strap into the same tracks. From the array down they hold the write driver's
pull-downs and NOR gates, its keepers and local inverses, the sense amplifier's latch PMOS and resets with the
precharge, the input quad with the tail and latch NMOS, and the two output inverters. BL and BLB end in the
first two channels. Nets of one channel share its tracks side by side, a net strapped only from above lies
above the others, and a net strapped from below beside a strap from above goes under it. A net that would
need a loop is split into an upper and a lower piece, each joined to its met3 column. SAE, WEN and PCHB each
run across the slice on one track in the channel of most of their gates.

The sense amplifier's rows are mirror images about the centre with the differential nets swapped, so sn and
sp, latchn and latchp share a track where they do not overlap, and every column of the amplifier has its
mirror twin (the tail and SAE take two). The input pair is a quad across the two NMOS rows of one channel,
XMIP at top left and bottom right. RBL and RBLB reach the top row of the quad on one track and the bottom row
on two tracks at the bottom of the channel, two empty tracks below the common nodes. The slice is now
9.8 x 89.56 um, 54.9 um2 a bit (62.3 um2 before).

Wiring capacitance per slice from `signoff extract signoff/luzel_column.toml`, summed over each net's
extracted capacitors with coupling counted at both ends:

| net | first drawing | redrawn |
|---|---|---|
| sense amplifier's own nets, OUTP and OUTN included | 74.7 fF | 38.7 fF |
| latchn, latchp | 11.3, 11.5 fF | 9.6, 9.0 fF |
| sn, sp | 10.7, 9.4 fF | 5.3, 5.3 fF |
| tail | 4.4 fF | 8.0 fF |
| bufn, bufp | 7.7, 6.5 fF | removed |
| OUTP, OUTN | 6.0, 7.3 fF | 0.8, 0.8 fF |
| write driver's own nets | 48.9 fF | 23.3 fF |
| wenb, db, gl, gr | 10.8, 12.8, 7.5, 8.3 fF | 7.5, 5.6, 2.5, 2.4 fF |
| D | 10.9 fF | 7.0 fF |
| BL, BLB | 22.1, 20.3 fF | 14.0, 13.8 fF |
| RBL, RBLB | 16.4, 15.8 fF | 17.4, 17.6 fF |
| SAE, WEN, PCHB | 13.7, 6.3, 3.6 fF | 8.8, 3.0, 2.9 fF |

The tail coupled 0.61 fF to RBL and 1.27 fF to RBLB, and now couples 0.36 and 0.40 fF. sn coupled 0.47 and
0.60 fF and sp 0.36 and 0.23 fF, and now sn couples 0.15 and 0.05 fF and sp 0.06 and 0.16 fF. The latch
nodes together couple 1.15 fF into RBL and 1.18 fF into RBLB.

- **Loops among straps.** With devices strapped into a channel from both sides, nets such as VDD, SAE and
  PCHB had to lie both above and below each other. Nets that reach a column are now split into an upper and
  a lower piece where that happens.
- **Quad bitlines next to the latch.** The bottom row of the quad puts RBL at the right and RBLB at the
  left, so both cross the channel. Placed by position they lay next to the tail (0.99 against 0.66 fF),
  and with one empty track between them and latchp the latch nodes coupled 1.08 fF into RBL and 0.77 fF into
  RBLB. Two empty tracks and the order RBLB above RBL bring these to 1.15 and 1.18 fF.
- **Mirrored straps that could not share a track.** The equaliser's source and drain straps were 0.43 um
  apart, so RBL and RBLB each took a track, and PCHB's track beside one of them coupled 0.77 fF into RBLB and
  0.16 fF into RBL. Every diffusion is now 0.03 um longer on its drain side, which lets the two share a track.
- **Metal notches.** Narrow 0.14 um tracks between a via pad and a via2 pad less than 0.3 um apart left
  met2 notches (met2.2). Such pads are now joined at full height.
- **Tap implants.** Substrate taps of two NMOS rows back to back 0.6 um apart had their p+ implants 0.35 um
  apart (psdm.1), and a well tap's n+ implant 0.35 um from an NMOS row's (nsdm.1). The gaps are 0.65 and
  1.45 um.

### Sense amplifier and data latch

The sense amplifier drives the SR latch through one inverter a side, each the inverse of the opposite latch
node, so OUTP rises for RBL above RBLB and both outputs sit low between reads. The data I/O's SR latch is
now built of NOR gates (OUTP high resets, OUTN high sets, DOUT is the inverse of reset), so DOUT keeps its
polarity, and set high with reset low is still the idle state that the benches' initial conditions give.

- **Decisions that followed the previous one.** With one inverter a side (0.84/0.18 um PMOS) and 1.5 um
  input pair and latch, 4 of the 100 sense_offset samples at tt failed the 2 mV limit between the searches
  after a 0 and after a 1, by 2.3 to 3.3 mV. The old sizes with one inverter failed 1, the same 1.5 um
  devices with 0.3 um long output inverters failed 5, and two inverters a side with the 1.5 um latch failed
  5 of the first 60. One run showed the floating tail 0.4 mV apart at SAE after the two previous decisions.
  A reset PMOS on the tail (0.42/0.15 um, gated by SAE) removed every failure, and the 100 samples give
  12.71 mV sigma (`signoff sim signoff/luzel.toml sense_offset --corner tt`). The tail now swings full rail
  on every read.
- **Sizes.** Input pair 2/0.5 um, latch 1.5/0.3 um (NMOS and PMOS), tail 1.5/0.15 um, output inverters
  0.42/0.3 um. Without the tail reset, a 1.5 um pair gave 13.0 mV over the 96 samples that passed and a 2 um
  pair 11.6 mV over 97.

### Write driver

With the driver at the array's edge the write bitlines carry about 14 fF of wire each. The pull-downs are
2 um (3 um before), the keepers 1 um (2 um) and the NOR gates' PMOS 0.84 um (1.26 um). `signoff sim
signoff/luzel.toml write --corner ss` wrote every one of its 100 samples, the slowest flip in 0.36 ns.

### Results on the redrawn slice

`signoff run signoff/luzel_column.toml` passes DRC, LVS and the planted WWL via fault, and the column
bench splits 273.9 mV at tt, 227.6 mV at ss, 315.2 mV at ff, 225.5 mV at fs and 260.3 mV at sf. The macro
benches with the extraction in every column gave the figures below (`signoff sim signoff/luzel.toml BENCH
--corner CORNER`).

| bench, corner | figure |
|---|---|
| checkerboard, tt | 512 bits correct, 159.7 uA (189.8 uA with the first drawing) |
| bitline_split, fs | split 225.4 mV, split_same 235.4 mV, dip 95.3 mV, RWLB low 1.3 %, release margin 158.5 ps |
| bitline_split, tt | split 274.1 mV, split_same 284.9 mV, dip 116.4 mV, RWLB low 1.2 %, release margin 123.3 ps |
| read_access, ss | 3.731 ns at -40 C, 3.502 ns at 85 C (3.649 and 3.415 ns before) |
| standby, ff | 948.6 nA (2163.7 nA before), the output inverters' PMOS now 0.3 um long |

The supply current is still above its 100 uA limit, although the wiring of the nets in the table came down
by about 90 fF a slice. `make supply-split-extracted` splits the 159.7 uA as below, beside the split of the
first drawing.

| block | first drawing, before the standby change | redrawn |
|---|---|---|
| column (cells, precharge, sense amplifiers, write drivers) | 113.2 uA | 86.3 uA |
| control | 45.9 uA | 41.5 uA |
| decoder | 17.1 uA | 17.4 uA |
| data I/O | 14.0 uA | 13.2 uA |
| sense-enable delay | 1.3 uA | 1.3 uA |
| total | 191.5 uA | 159.7 uA |

The column still draws more than half. Its write bitlines, the cells' flips and the sense amplifiers' devices
were not measured apart in this run.

### A regrouped sense amplifier, not kept

We tried drawing the input quad's two rows back to back in two neighbouring channels, XMIP at top right and
bottom left. The upper half, with the tail device, faced the resets, so every gate on SAE was in one channel
and SAE needed no met3 column. The lower half, with the latch NMOS, faced the latch PMOS, with the precharge
between XMUN and XMUP. It passed `signoff run signoff/luzel_column.toml` (column split 300.8 mV at tt,
235.4 mV at ss, 357.3 mV at ff, 246.7 mV at fs, 272.1 mV at sf) and saved about 5 fF of switched wiring a
slice:

| net | drawn | regrouped |
|---|---|---|
| sense amplifier's own nets | 37.1 fF | 34.2 fF |
| latchn, latchp | 9.56, 9.00 fF | 8.42, 8.35 fF |
| sn, sp | 5.34, 5.25 fF | 4.61, 4.52 fF |
| tail | 7.99 fF | 8.34 fF |
| SAE | 8.8 fF | 6.2 fF |
| PCHB | 2.9 fF | 3.6 fF |
| RBL, RBLB | 17.4, 17.6 fF | 17.1, 17.2 fF |

The checkerboard at tt read 512 bits and 144.9 uA (148.6 uA with the drawn slice). Every mirrored pair's
coupling into RBL and RBLB stayed within 0.05 fF of its twin, but the split at the decision did not:

| bitline_split | drawn, stored 0 / 1 | regrouped, stored 0 / 1 |
|---|---|---|
| fs | 200.4 / 199.5 mV | 212.2 / 197.4 mV |
| ss | 217.1 / 189.9 mV | 229.3 / 186.3 mV |

Because the quad's halves sit in different channels, sn and sp each cross one channel on a track of their
own. sn ran next to SAE and sp next to the tail, so sn coupled 0.96 fF to SAE and 0.94 fF to the tail, and sp
0.57 and 1.29 fF. SAE rises as the tail falls, so both kick sn up against sp, and the splits at the decision
for the two stored values end 43 mV apart at ss and 15 mV apart at fs, against 27 and 0.9 mV on the drawn
slice. Two free tracks either side of the pair brought the differences in SAE and tail coupling to 0.24 and
0.18 fF, still far from the drawn slice, where sn and sp cross side by side between latchn and latchp. The
drawn slice is kept.

The aims are still far off. Every sense amplifier net except SAE joins two or three channels through met3
columns (the latch nodes about 16 um each), and the track channels leave no cheaper route. Reaching about
15 fF needs the amplifier drawn by hand in one band with its latch, tail and common nodes on li1 and met1,
and sn and sp mirror images of each other. Other changes tried on the channel drawing, each measured with
`signoff run signoff/luzel_column.toml --only drc,lvs,pex` and `python3 -m measure.netcap`:

- Output inverters moved into the latch rows: the PMOS rows need 9.7 um of the 8.5 um available.
- Track pitch 0.40 um instead of 0.46 um: 0.6 fF less, and DRC fails.
- No free tracks between the quad's bitline crossings and its common nodes: 1.4 fF less, but latchn couples
  0.84 fF into RBL and latchp 1.07 fF into RBLB.
- Sense amplifier columns at 0.70 or 0.75 um pitch instead of 0.63 um: no saving, and the latch nodes'
  coupling into the bitlines rises to 1.1 to 1.6 fF.
- Three other row orders of the write driver: 36 to 38 fF instead of 23.3 fF, and DRC failures.

## Benches

- **Macro benches too slow.** The first read_access run took 15 minutes of CPU for 160 ns. ngspice had
  used its default sparse solver, and a TSTEP of 20 ps also capped the internal step at 20 ps through the
  whole idle part of each cycle. With KLU (in the sign-off configuration's spice options) and a TSTEP of
  0.1 ns the same run took under one minute, and the access time moved by 1.3 %.
- **Offset search too costly for CI.** The staircase of 241 decisions up and down took 30 s of CPU a
  sample, 50 CPU minutes for the 100 samples of the offset row. The bench now bisects. Each transient
  holds two decisions, a large input of known sign and then the input under test, so that every test
  decision follows a known previous one. Ten decisions after a 0 and ten after a 1 (both ends of the
  60 mV range, then eight halvings to 0.47 mV) take about 3.5 s a sample. Over the same 100 seeds at tt
  (`signoff sim signoff/luzel.toml sense_offset --corner tt --samples 100`, schematic) the sigma is
  10.67 mV and the mean 1.12 mV, against 10.7 mV and 1.1 mV from the staircase, and no sample shows a gap
  of over 2 mV between the two searches.
- **Latch still resolving when read.** In the first bisection runs 5 of 100 samples failed, because a
  decision within about 1 mV of the crossing had not split by the time it was read, and the measurement
  dropped it from the bracket that the search had built on its lean. Such a decision now counts by its
  lean, as the search took it, and must lie within 2 mV of the crossing. Both ends of the range must be
  resolved decisions.
- **Write bench step.** A TSTEP of 5 ps capped the internal step through the whole 11 ns transient, at
  15 s of CPU a sample. With 50 ps the slowest flip time of two samples at ss moved from 0.250 ns to
  0.249 ns and a sample takes 4 s, so the 100 samples of the write row cost about 7 CPU minutes instead
  of 25.
- **Split overstated by coarse steps.** With 50 ps steps the split at ss was 176 mV, against 150 mV at
  10 ps and at 4 ps. The split bench then stepped at 10 ps, and so did the column bench (both now step at
  20 ps with reltol 1e-4, below).
- **Operating point stuck at ff, -40 C.** The macro's operating point was still in gmin stepping after
  13 minutes. The split benches start from the stored cell states with `uic`, which lands within 5 mV of an
  operating-point start at ss and runs 3.3 times faster.
- **Reads lost by the checkerboard's step.** Once the read window became the skew between two full edges
  (140 to 200 ps at the fast corners), the checkerboard's 0.5 ns TSTEP let ngspice step about 200 ps at a
  time across a read and never pull RWLB down, so every read returned ones (264 of 512 bits at tt). A
  four-cycle deck read correctly at 0.2 ns and finer and failed at 0.5 ns. The checkerboard then capped its
  step at 0.1 ns, as the read access bench does.
- **Checkerboard too costly for CI.** With that cap and the extracted slice, a checkerboard run took about
  35 CPU minutes, and in one clean-clone CI run the five corners took 174 of its 237 CPU minutes, against
  180 for the whole of CI. The first four cycles took 1159 time points with the cap and 479 without it, so
  most of the cap's points fell where nothing moves. The cap is needed only through the reads, so the
  stimulus now carries step marks: a source on a node of its own with a PWL corner every 100 ps from 1.0
  to 4.0 ns after each read's CLK edge (RWLB falls 1.2 ns after it at ff, -40 C, and SAE rises 3.4 ns after
  it at ss), where ngspice must land a time point; elsewhere the step may reach 0.5 ns. With the marks
  (`signoff sim signoff/luzel.toml checkerboard`, extracted slice, one thread) tt read 512 bits at
  191.6 uA in 22 CPU minutes (193.95 uA with the cap), ss 512 bits at 163.1 uA in 22 minutes, and sf,
  -40 C 512 bits at 162.1 uA in 31 minutes (162.7 uA with the cap).
- **Step marks closer than needed.** ngspice restarts at a tenth of the gap after every breakpoint and
  doubles the step from there, so marks 100 ps apart held the step near 40 ps, and the 32 reads' marks gave
  more than a third of the checkerboard's 11,000 time points. With marks 200 ps apart the step through the
  reads stays at most 106 ps (median 28 ps) at ff. On the final circuits (`signoff sim
  signoff/luzel.toml checkerboard`, one thread, four to five runs on the machine at once, 26 December 2026,
  16:22 to 16:40 UTC) tt read 512 bits at 146.43 uA against 146.42 uA in the CI run with marks 100 ps apart, with 9,080 time points against
  11,027, and ff read 512 bits at 177.63 uA against 178.79 uA, each in about 18 minutes. Marks 250 ps apart gave 8,709 points
  and 146.44 uA at tt, but steps up to 131 ps through the reads. Raising the largest step outside the reads
  from 0.5 to 1 ns cut the points to 8,087 but not the time, and moved the current at ff by 0.8 %, so the
  transient keeps 0.5 ns.
- **Where the checkerboard's time goes.** A profile of the deck at tt (ngspice's `rusage all` on scratch
  copies) puts two thirds to three quarters of the analysis in device loading, at five to six Newton
  iterations an accepted point, with the factorisation most of the rest. Grounding every coupling capacitor
  of the extraction made a 460 ns run slower (164.7 against 150.4 s of analysis), so a smaller extraction
  would not make CI cheaper. A scratch copy of a signoff deck must be run with the configuration's
  .spiceinit (SPICE_USERINIT_DIR pointing at build/signoff/luzel/spice), because without `ngbehavior=hsa`
  ngspice spends six minutes expanding the macro's subcircuits instead of 15 s.
- **Access time late at the default reltol.** `make timestep` ran read_access at ss, -40 C with every
  step at most 20 ps and reltol 1e-4 (extracted slice) and gave 3.341 ns, against 3.437 ns in the CI run,
  2.8 % less. Two runs that changed one setting each (`signoff sim signoff/luzel.toml read_access --corner
  ss --at temp=-40` in copies of the project) gave 3.340 ns with the 20 ps step alone and 3.338 ns with
  reltol 1e-4 alone, so either one removes the 97 ps. The bench now sets reltol 1e-4 itself, which takes
  4.8 CPU minutes a run against 2.9, where the 20 ps step took 9.4. At ss the access was then 3.338 ns at
  -40 C and 3.163 ns at 85 C (3.285 ns before), and after the standby change 3.649 ns and 3.415 ns.
- **Time step.** `make timestep` reruns three benches on the extracted slice with every step at most
  20 ps and reltol 1e-4 (doc/timestep.md). On commit 85dbe22 (`make timestep JOBS=3`, 26 December
  2026, 21:09 to 21:23 UTC) bitline_split at sf, -40 C gave a split of 288.71 mV, a dip of 112.52 mV, the
  lowest RWLB at 1.76 % of VDD and a release margin of 323.83 ps, against 288.58 mV, 111.87 mV, 1.77 % and
  322.25 ps at the bench's own step (the nominal run of `make read-mismatch`, 23:17 UTC), so none moved by
  more than 0.6 %. read_access at ss, -40 C gave 3.857 ns against 3.865 ns in the CI run (-0.2 %), since the
  bench already sets reltol 1e-4 (above). The checkerboard at ss read all 512 bits and drew 125.39 uA against
  124.64 uA in the CI run (+0.6 %), with 5.683 and 4.474 pJ a read and a write against 5.677 and 4.419 pJ
  (`python3 benches/sweeps.py timestep --title checkerboard`, 21:45 to 23:49 UTC, about 120 CPU minutes).
  Two earlier attempts in that sweep were ended by the out-of-memory killer (21:12 and 21:43 UTC). On the
  circuits of 25 December the same check had raised the current by 2.8 %, so with step marks 200 ps apart the
  bench's step now understates it by under 1 %. The supply current row is missed either way. That run exits
  1 only because supply_current is printed and missed at ss.
- **Sweeps that ended well after a failed case.** `make timestep` and `make read-mismatch` exited 0 on
  26 December 2026 although the out-of-memory killer had ended cases in both, because benches/sweeps.py
  wrote the failure into the document and returned nothing. A sweep now exits 1 when a chosen case did not
  run, gave no figure, left a mismatch sample without figures, or exited non-zero with no missed row to
  explain it. A checkerboard case that exits 1 only for the missed supply current row still counts as run.
- **Split benches at reltol 1e-4.** The model's offset search at reltol 1e-4 (Read-error model) added
  about 50 s of CPU to every model run, which put CI close to its CPU budget. The three decks that read the
  split from a 10 or 12 ns start at `uic` (bitline_split, the column bench and the model's column run) spend
  half their points on the settling before the CLK edge, where 10 ps steps buy nothing. They were run at
  reltol 1e-4 with coarser steps against 10 ps steps at reltol 1e-4 (`signoff sim signoff/luzel.toml
  bitline_split --corner C -j 1` in copies of the project, extracted slice, 26 December 2026, 21:58 to
  22:53 UTC, with other runs on the machine):

  | steps, reltol | split at tt, tt -40 C, ss | dip at tt, tt -40 C, ss | RWLB window at ss | CPU a run |
  |---|---|---|---|---|
  | 10 ps, 1e-4 (reference) | 303.95, 322.02, 240.81 mV | 121.16, 117.45, 102.89 mV | 267.15 ps | 117 s at tt |
  | 10 ps, 1e-3 (before) | 304.38, 322.38, 241.12 mV | 120.40, 117.32, 101.98 mV | 267.43 ps | 98 s in CI |
  | 20 ps, 1e-4 (now) | 302.83, 321.35, 240.70 mV | 122.51, 118.78, 102.23 mV | 267.09 ps | 67 to 78 s |
  | 50 ps, 1e-4 | 304.89, 321.11, 246.35 mV | 121.43, 118.00, 102.04 mV | 271.73 ps | 55 to 63 s |

  With 50 ps steps the RWLB window at ss grew by 4.6 ps and the split by 5.5 mV, so that setting was not
  kept. At 20 ps every figure is within 1.4 mV of the reference, so the three decks now run at 20 ps and
  reltol 1e-4. The time-step check's 20 ps and reltol 1e-4 are now the bitline_split bench's own, so that
  case of `make timestep` no longer tests the bench's step, and the 10 ps runs at reltol 1e-4 above stand in
  for it. On the
  new decks bitline_split at ff, -40 C gave 406.14 mV of split and 142.04 mV of dip (407.54 and 143.86 mV
  before), and the model at ss gave 8.165 % of disagreement and 15.54 sigma (7.932 % and 15.60 sigma in
  `make model-sweep` at ss, 1.62 V, which ran before the change), 22:55 to 23:03 UTC.
- **Device bypass and a looser voltage tolerance, not kept.** Two checkerboard runs at tt with a solver
  setting changed (`signoff sim signoff/luzel.toml checkerboard --corner tt` in copies of the project, 26
  December 2026, 21:07 to 22:07 UTC, with other runs on the machine) both lost bits. With `.options
  bypass=1` the run read 504 of 512 bits in 15.5 CPU minutes against 19.1 for the deck as it is, and with
  vntol 1e-5 it read 496 in 22.0 minutes. Runs that saved the waves of the vntol case (22:10 to 23:22 UTC,
  20 to 22 CPU minutes each) found the cause in the bench, not in the macro. At the CLK rise of cycle 35,
  crossed in steps of about 0.2 ns, the master latch of the bench's WEB flip-flop (a kit dfxtp_1, whose
  netlist has no junction areas, so its stack nodes float to -0.27 V) fell from 1.79 to 0.30 V with its
  only pull-down path off. WEB stayed high, the macro made a correct read of address 9 instead of the
  write, and cycle 57 read back the old word. At the default vntol the same node dips by 38 mV and the run
  reads 512 bits. The WEB latch, LATEN, WCLK and every row line did what their inputs asked. The
  flip-flops' internal nodes also ring by a few millivolts from point to point, as trapezoidal
  integration does on nodes this stiff, at either vntol. The bench's result therefore hangs on the Newton
  path at its CLK edges, which lie outside the step marks. Two changes are left open. Step marks over
  every CLK rise would cost roughly a fifth more points in every checkerboard, which CI's CPU budget does
  not allow now. A check of the macro's input pins against the pattern at each capture edge would report a
  misfired driver as a bench fault instead of a misread.
- **Step marks in the split bench, not kept.** Marks every 40 ps from the CLK edge, with steps of up to
  50 ps elsewhere at the default reltol, cut a bitline_split run at tt from about 1,200 to 899 points, but
  moved the split by -7.3 mV at tt and +8.8 mV at tt, -40 C against 10 ps steps (same runs as above).

## Read-error model

The model (model/read_error.py) takes each read direction on its own, because the drawn slice does not
treat a falling RBL and a falling RBLB alike. For a stored 0 (RBL falls) and a stored 1 (RBLB falls):

- the split when RWLB is released is dV0 = Q / C (1 - a), where Q is the charge that one read device takes
  from its bitline between the read's CLK edge and SAE at 50 %, C the capacitance of the falling bitline
  and a the share of its fall that the other, floating bitline follows;
- the split at SAE and at the latch's decision are dV0 (1 - k_sae) and dV0 (1 - k), where k is the share
  that the kickback has taken by then;
- the split's spread is dV sigma_Q / Q, and the total spread adds the offset sigma and the noise estimate
  in quadrature;
- a 1 fails when dV1 falls below the offset and a 0 when dV0 falls below minus the offset, so the per-bit
  failure rate is the mean of the two Gaussian tails.

The model bench (model/bench.py) runs its own block simulations at signoff's corner, each in its own
folder, and shares nothing with other benches:

| block run | what it gives |
|---|---|
| the macro with the extracted slice, one read as in the bitline split bench | the column's split at SAE and at the decision for columns 0 to 7, and the read row's RWLB and SAE |
| one schematic cell a direction, then 64 cells with mismatch (seed 7101), RWLB replayed from the macro run | Q and sigma_Q |
| two extracted slices, RWLB15 pulled low by a source | C from the charge through RWLB15 over a 200 mV fall, and a |
| two extracted slices with the bitlines started at the model's split, SAE replayed | k_sae, k, the common mode and the integration time at the decision |
| 32 schematic sense amplifiers with mismatch (seed 7102), six halvings after a 0 and after a 1 | offset mean and sigma |
| .noise of the schematic sense amplifier, SAE set so that SN and SP sit at half VDD | input noise integrated to 1 / (2 T), an estimate |

The read row's RWLB and SAE are taken from the macro run because the row driver's low level depends on
the row's own read current. The model uses only those two waveforms from it, never the bitlines.

The first-cut figures below come from runs of the model bench and of its block decks alone at tt
(`signoff sim`, 26 December 2026, 02:45 to 03:30 UTC, before the standby change); the kickback shares come
from the model bench in the CI run that the README reports. All are model block runs on the schematic cell
and sense amplifier and the extracted slice.

- **Split 20 % high at SAE.** The first cut took the split as Q / C on the falling bitline alone, and gave
  278 mV at tt against 232 mV on the extracted column. The other bitline floats and follows 6.4 to 6.7 % of
  the fall through the 1.2 fF between them and the read devices' overlap, and the kickback has already
  begun when SAE is at 50 %. Both are now measured, on the extracted slice.
- **Kickback depends on the direction.** On the extracted column at tt a stored 0 loses 26 % of its split
  between release and decision, while a stored 1 loses only 1.5 % (the model bench in the CI run). The extraction puts 1.27 fF between the sense
  amplifier's tail and RBLB but only 0.61 fF to RBL, and 0.60 against 0.47 fF from SN, so the falling
  tail and SN pull RBLB down further than RBL. This acts as a systematic offset of the drawn sense
  amplifier of about 30 mV at tt in favour of a 1. The model carries it by measuring k for each direction, and
  the split row still holds, since the column's own split bench measures at SAE. Moving the tail wire to
  the middle of the quad would remove it; the slice was not redrawn.
- **Noise at the wrong bias.** With SAE fully high the operating point put SN and SP at 16 mV and the input
  pair in triode (gm 9 uS), and .noise gave 20 mV of input noise. A real decision never sees that bias. SAE
  is now set by bisection so that SN and SP sit at half VDD with the input pair in saturation, which gives
  0.6 mV at tt. The figure stays an estimate, since ngspice has no periodic noise analysis.
- **Offset search too slow for CI.** 32 fixtures with their own SAE and PCHB buffers at reltol 1e-4 took
  70 s a bisection step. With one buffer a line for all samples a step takes 11 s at the default reltol
  and 13 to 17 s at reltol 1e-4 with the longer SAE pulse described below. Six halvings of +-60 mV
  (1.9 mV) are enough beside a 12 to 17 mV sigma.
- **Column run too short after the standby change.** The standby change made the read at ss slower, so
  SAE crossed half VDD only at 8.69 ns and the latch had not decided when the 9 ns column run ended. The
  model bench exited 1 at ss in a clean-clone CI run, and the model's planted fault could not be judged.
  The column run now lasts 10 ns (about 10 % more CPU a run).
- **Offset spread jumping with VDD at ss.** In `make model-sweep` (17:25 to 17:43 UTC on 26 December
  2026) the offset sigma of the model's 32 samples at ss was 11.48 mV at 1.62 V, 19.01 mV at 1.71 V and
  15.29 mV at 1.80 V. We ran the model bench again at those three points as the sweep does
  (`signoff sim signoff/luzel.toml model --corner ss --at vdd=V`, commit 85dbe22, 21:10 to 21:18 UTC the
  same day), got the same three figures, and rebuilt every sample's search from the decisions.txt files
  kept in the run folders. The draws are the same at every supply, since the instance delvto of the input
  pair and latch NMOS of samples 0, 13, 19 and 28 agree to every printed digit at 1.62 V and 1.71 V. The
  spread came from the measurement, in two ways.

  The first is numerical. At ss, -40 C both latch nodes fall to about 0.7 V, which leaves the latch NMOS
  below threshold, and near the crossing they stay there for 1 to 2 ns. At ngspice's default reltol
  (1e-3) the latch in that state followed the integration error rather than its input. We ran the offset
  deck alone at 1.62 V with a 4.5 ns SAE pulse and every sample at one input, from -30 mV to +30 mV in
  eleven runs (ngspice on copies of the ss run folder with signoff's spice init, 21:20 to 21:23 UTC). Of
  the 352 decisions, 223 that lay more than 2 mV from the sample's crossing at reltol 1e-4 went the wrong
  way. At -20 mV 25 of the 32 samples decided high, and at +20 mV 28 decided low. At reltol 1e-4 the run
  at -20 mV decided every sample on the side of its own crossing. In our rerun at 1.62 V the search had
  ended at +-19.7 mV after a 0 for 26 of the 32 samples and at +-6.6 mV after a 1 for 28, whatever their
  draw. At 1.71 V and 1.80 V the default reltol stretched the large offsets. Sample 19 gave -53.4 mV and
  -40.3 mV there, against -32.8 mV and -34.7 mV at reltol 1e-4.

  The second is timing. The search read each test decision 1.1 ns after SAE's input edge and never
  checked that the latch had decided by then. At ss, 1.62 V and reltol 1e-4 an input 2 to 4 mV from its
  crossing takes up to 2.0 ns from that edge to reach half VDD, and one 8 to 16 mV away up to 1.2 ns. In
  our reruns 135 of the 384 test reads at 1.62 V were undecided, 91 of them more than 2 mV from the
  final crossing. At 1.71 V there were 94 and 39, and at 1.80 V 53 and none. With reltol 1e-4 and the old
  1.2 ns SAE pulse the sigma at 1.71 V is 12.52 mV, so the reltol gave most of the jump there, but 25
  samples still had an undecided read more than 2 mV out.

  The offset deck now runs at reltol 1e-4 with a 7 ns period and SAE high for 4.5 ns, and reads each
  decision 6.4 ns into its period. A test read below half VDD fails the bench unless it lies within 2 mV
  of its search's crossing, and the bench writes every sample's two crossings, their mean and its count of
  undecided reads to offsets.txt in its run folder. The model bench at the three points with this change
  (same command, commit 3a4f7ec, 21:27 to 21:36 UTC) gave the figures below, from the model with the
  offset from schematic sense amplifiers. Only 1.62 V had undecided reads (15, all within 2 mV). The
  offset blocks alone at reltol 1e-4 (21:19 to 21:27 UTC) had given the same sample offsets at 1.62 V and
  1.71 V. At reltol 1e-5 (21:31 to 21:35 UTC) 1.71 V gave 12.82 mV, with six searches after a 0 one
  bisection step away from their value at 1e-4.

  | ss, VDD | offset sigma, old sweep | offset sigma, now | margin, old sweep | margin, now |
  |---|---|---|---|---|
  | 1.62 V | 11.48 mV | 12.13 mV | 16.13 sigma | 15.60 sigma |
  | 1.71 V | 19.01 mV | 12.93 mV | 11.16 sigma | 16.18 sigma |
  | 1.80 V | 15.29 mV | 13.54 mV | 14.95 sigma | 16.76 sigma |

  The sigma now rises slowly with VDD and sits beside the offset row's 12.75 mV at tt. Every sample but
  one keeps its offset within one bisection step from one supply to the next, and sample 19 moves by
  3.8 mV between 1.62 V and 1.71 V.

  We then ran `make model-sweep JOBS=2` again in full (21:39 to 22:14 UTC the same day, exit 0), and Read
  failure rate against supply now holds its figures, all from the model. It gave the same figures at the
  three points at ss, and no point but ss, 1.62 V had an undecided read. The worst margin is 14.68 sigma
  (2.3e-49 a bit) at sf, 1.62 V, then 14.73 sigma at fs, 1.62 V. The margin rises with VDD at every corner
  except for a step of 0.05 sigma down at sf from 1.80 to 1.89 V. The offset sigma runs from 12.1 to 14.4 mV
  at ss, 12.7 to 14.8 mV at fs and 15.2 to 17.0 mV at sf. The noise estimate at fs, 1.98 V is 2.13 mV
  against 0.47 to 0.99 mV at the other points. It costs that point 0.16 sigma and was not looked into. The
  end times of the first and last runs lie 28 minutes apart, against 18 minutes in the old sweep (both two
  runs at once on a shared machine), so the model's CPU time in the CI run will change with the next CI run.

## Self-test logic

The March C- controller (rtl/luzel_march.sv) runs its six elements over the sixteen words, first with a
solid background and then with a checkerboard that alternates by word and by bit. That is 320 accesses at
one a cycle, and it finishes 323 cycles after start. A read launched at one edge is captured by the macro
at the next and compared at the one after, so the expected word is carried through two flip-flops. done
rises at the edge that compares the last read. Reset is synchronous, and every output is a flip-flop
output. The bench runs the controller against the behavioural model (rtl/luzel.sv), whose DOUT is unknown
from 1 ns to 5 ns after a read edge. The model's DOUT also starts unknown, because the output SR latch has
no reset. The flow (flow/march_flow.py) takes the controller through the stock OpenROAD flow on
sky130_fd_sc_hd and times the routed block at ss 100 C 1.60 V and ff -40 C 1.95 V, one corner at a time,
with a 5 % derate. The macro's input loads in its SDC come from the gate areas in the transistor netlist.
The wrong-verdict counts below come from runs of the bench in Icarus on deliberately broken copies of the
controller (26 December 2026, 02:30 to 02:45 UTC), which were not kept.

- **Coupling faults hidden by the second background.** At first the coupling cases paired words of
  opposite parity. There the checkerboard pass turns a fault that the solid pass misses into one that it
  detects, so a controller with every element ascending passed the bench. Aggressor and victim now share
  their parity, and that controller gives four wrong verdicts.
- **Checkerboard not exercised.** A solid background alone detects every inter-word fault in the bench,
  so a controller without the checkerboard passed. A wired-AND bridge between bits 4 and 5 of one word
  now needs it.
- **Verdict before the last read.** A controller that raised done one edge early passed, because no fault
  is first seen on the last read. The bench now requires done to rise after the edge that captures the last
  access, and fail to hold for three cycles after done.

## Planted faults

- **No single-device slip that the hold bench sees.** The circuit fault was meant to be caught by the
  short hold_snm bench. Four slips in the cell were tried at tt with four mismatch samples each
  (`signoff sim signoff/luzel.toml hold_snm --corner tt --samples 4`, schematic cell): a pull-up whose gate
  is typed as its own drain left 363 mV of hold SNM, a pull-down typed the same way 272 mV, a pull-down
  1.5 um long 709 mV, and the left pass gate's gate typed as VDD 347 mV (284 mV at sf). All stay above the
  specification's 200 mV, because each slip still leaves two cross-coupled stages that invert with some
  gain, which is all that the hold SNM asks. The circuit fault therefore stays the left pass gate typed 1.5 um long, which the write row
  at ss catches. Its 100 samples cost 10.7 CPU minutes in the first clean-clone CI run and 5.5 in the
  one the README reports, against the 10 minutes meant for a short bench.
- **Model fault.** The model takes its read charge from the cell schematic and its split from the drawn
  slice, so a schematic that no longer matches the slice shows as disagreement. The right read device
  typed 0.65 um long draws 11.7 fC instead of 6.5 fC at tt in the model's cell run (about 1.8 times, a run
  of the cell deck alone on the schematic before the standby change),
  which puts the model's split for a stored 1 far outside 15 % of the column's.
- **Logic fault.** The descending order is decoded one element late, so down(r0,w1) runs upwards. The only
  case this leaves undetected is the idempotent coupling in which a rising aggressor below its victim
  forces the victim to 0. The bench then reports one wrong verdict.

## Control and decoder for the supply current

The control now raises PCHB only for reads, PCHB = (ck AND rden) OR RCLK OR SAE. It still rises before RCLK
can, and a write leaves the read bitlines precharged. Since PCHB no longer spans a write, the input latches
close on lnor = NOR(ck, PCHB, WEN). WEN falls only after WWL, so what the inputs captured still holds until
WWL, WEN, RCLK and SAE are all low. The write clock, which PCHB used to gate, is gated by latchbc instead, so
a write starts only once the input latches have closed. The latches' input delays are unchanged, and lnor's
closing edge still comes from ck through its own NMOS.

The control makes the release's inverse once and drives it as RELB to the sixteen rows, which no longer
invert REL themselves. The decoder splits WCLK and the row clock by the high predecode (q0 to q3) into four
group clocks, so an access swings the row gates of four rows instead of sixteen. Each group clock is a NAND
of the clock and its q line followed by a driver, and its pull-up is 0.18 um long. The row clock's 0.15 um
pull-up that the standby change had kept is therefore gone.

The drivers are sized for the loads that the macro now carries, with the extracted slice in every column.

| line | load | pull-up | pull-down | edge that matters |
|---|---|---|---|---|
| PCHB | 48 precharge gates, 3.6 fF of line a slice | 3 um, and 0.84 um that holds it | two 1 um in series | rise, ahead of RCLK |
| SAE | sixteen tails and resets, 13.7 fF a slice | three 4 um | 2 um | rise, starts the decision |
| WEN | sixteen write-driver inverters, 6.3 fF a slice | 2 um | 1 um | neither, WWL waits for the hold chain |
| WCLK | four group gates, 14 fF run | 1.26 um | 0.65 um | fall, ahead of WEN |
| RELB | sixteen readb gate pairs (3 um PMOS, 2.5 um NMOS), 14 fF run | 1 um | three 4 um | fall, ends the read |

SAE keeps its pull-up, because the drawn slice still puts about 270 fF on it. Once the slice's SAE line
comes down to about 4 fF a slice, the pull-up can shrink with it.

Only wire outside the drawn blocks keeps an estimate in the macro netlist. We take about 0.15 fF/um, as the
earlier estimates did.

| capacitor | value | wire it stands for |
|---|---|---|
| CWWL0 to CWWL15, CRWLB0 to CRWLB15 | 1.5 fF | stub from the decoder's driver to the first slice, about one slice pitch (9.8 um) |
| CPCHB, CSAE, CWEN | 1.5 fF | stub from the control to the first slice |
| CLATEN | 16 fF | LATEN across the sixteen data I/O blocks and back |
| CRCLK | 14 fF | RCLK up the decoder to the four group gates, and to the delay |
| CWCLK | 14 fF | WCLK up the decoder to the four group gates |
| CRELB | 14 fF | RELB down the sixteen rows |
| CA0 to CA3, CA0B to CA3B | 6 fF | latched address from the control to the predecoders |
| CD0 to CD15 | 3 fF | D from each data I/O block to its slice |

Inside the decoder, which is still a schematic, the predecoded lines (CP0 to CP3, CQ0 to CQ3) keep 14 fF for
the run down the sixteen rows, and each group clock line 3.5 fF for its four rows.

- **Release late on the single RELB line.** The first cut (2 um pull-up on rel, 8 um pull-down on RELB) put
  RELB's fall 181 ps after TAP at sf, -40 C, where REL and the rows' own inverters had taken 120 ps. The
  window grew from 234 to 310 ps, the split to 406 mV and split_same to 429 mV there. RELB carries all
  sixteen readb gate pairs, about 95 fF, and rel rises through a 0.18 um PMOS that is slow at sf. With
  relb0's pull-down at 2 um, rel's pull-up at 5 um and RELB's pull-down at 12 um the window is 237 ps
  again. The start edge needed no change, because the group row clock rises 208 ps after RCLK there
  against 207 ps for the old one. These were scratch reruns of the sf, -40 C bitline_split deck with the
  row's edges measured.
- **Wider window at ff, -40 C.** There the group row clock rises 18 ps earlier than the old one (90 against
  108 ps after RCLK), because its driver is light and the PMOS is fast, while the release arrives at the
  same time. split_same rose from 336.7 to 401.4 mV, within its 450 mV limit. A 0.56 um timed pull-down in
  the delay brought it to 376 mV in a scratch run but did not help the dip, so the delay was left alone.
- **Dip at ff, -40 C.** The dip rose from 132.7 to 143.3 mV against the 150 mV limit. With the 13 fF row
  estimates put back in a scratch copy it reads 131.0 mV, so the rise comes from RWLB falling faster without
  its double-counted wire, not from the control.
- **Latches closing later.** With the three-input NOR and the write clock's gate on latchbc, latenc falls
  300.1 ps after the CLK pin at ff, -40 C, against 278.2 ps before (scratch reruns of the ff, -40 C
  bitline_split deck). The 22 ps come off the least hold margin (384 ps at ff, -40 C, Input capture), and
  `make timing` on the final circuits gives 383 ps there (Input capture). A version with its own small inverter on lnor for the write clock's
  gate, 0.84 um series PMOS in the NOR and a 0.5 um NMOS for ck brought latenc back to 284.8 ps, but its
  checkerboard read 187.19 uA at tt and 156.67 uA at ss against 182.85 and 153.19 uA, all 512 bits correct. A
  scratch comparison of the first four write cycles did not show where the extra charge went, and the figure
  itself moves by about 2 uA with the time step, so that version was not kept.
- **Read bitlines through writes.** Over the four writes that open the checkerboard at tt (a scratch copy
  of the deck run to 105 ns with the read bitlines saved), RBL and RBLB of columns 0 to 3 peaked at 1.829 V
  and PCHB stayed below 15 mV. Run on to 456 ns, the write that follows the first read (430 to 455 ns) kept
  every read bitline at or below 1.805 V, with PCHB below 6 mV. A floating read bitline had reached 2.02 V in
  the slice run at tt.

Each figure below is one `signoff sim signoff/luzel.toml BENCH --corner C -j 1` run on the extracted slice.

| bench, corner | figure | before | now |
|---|---|---|---|
| checkerboard, tt | idd_avg_ua, bits_correct | 189.8 uA, 512 | 182.85 uA, 512 |
| checkerboard, ss | idd_avg_ua, bits_correct | | 153.19 uA, 512 |
| bitline_split, tt | split, split_same, dip (mV), rwlb_window (ps) | | 284.7, 309.4, 117.8 mV, 240 ps |
| bitline_split, ss | split, split_same, dip (mV), rwlb_window (ps) | | 258.6, 262.6, 101.2 mV, 268 ps |
| bitline_split, fs | split, split_same, dip (mV), rwlb_window (ps) | 222.0 mV split | 248.3, 263.9, 95.8 mV, 244 ps |
| bitline_split, sf at -40 C | split, split_same, dip (mV), rwlb_window (ps) | 270.8 mV, 234 ps | 280.7, 304.1, 114.0 mV, 237 ps |
| bitline_split, ff at -40 C | split, split_same, dip (mV), rwlb_window (ps) | 298.3, 336.7, 132.7 mV, 150 ps | 362.4, 401.4, 143.3 mV, 169 ps |
| read_access, ss | t_access_ns at -40 C and 85 C | 3.649, 3.415 | 3.601, 3.370 |
| write, ss, 100 samples | written | 1 | 1 |
| standby, ff | idd_na | 2163.7 nA | 2034.8 nA |

The release margin is at least 133.7 ps (ff, -40 C) and rwlb_low at most 1.8 % in every split run. The
before figures at ff, -40 C come from a scratch run of the previous control and decoder on the same deck.
`make supply-split-extracted` now gives the control 40.5 uA, the decoder 11.4 uA, the column 115.1 uA, the
data I/O 14.6 uA and the delay 1.3 uA, against 45.9, 17.1, 113.2, 14.0 and 1.3 uA before the standby
change. Most of the control's share is still SAE's 330 fF a read across the drawn slices. Input setup and
hold were run again later on the final circuits (Input capture).

## Periphery trimmed for energy

A checkerboard run at tt with a 0 V source between VDD and every PMOS of the control, the decoder and the
data I/O showed that the big pull-ups draw about what their loads need. SAE's pull-up moves about 545 fC a
read, which is its 300 fF of load at 1.8 V, and PCHB's and WEN's are alike. Resizing those drivers can only
save their own drains and the gates in front of them, so we trimmed where a driver was wider than its edge
needs and left the timed edges alone.

| block | change | reason |
|---|---|---|
| control | SAE pull-up two 4 um devices instead of three | the decision starts a little later, and the read access at ss has room for it |
| control | saeb pull-ups 1.26 um instead of 2 um | they only end SAE, which has the CLK low phase |
| data I/O | SR latch NOR PMOS 0.84 um instead of 1.26 um | lighter set and reset nodes, and a lighter load on the sense amplifier's outputs |
| data I/O | DOUT driver 0.84 / 0.42 um instead of 1.26 / 0.65 um | one dfxtp_1 D input and its wire |

Every PMOS that was 0.18 um long stays so. The least decision split is 188 mV (ss) and RWLB's time low is
within 1.8 % in every split run. Each figure below is one `signoff sim signoff/luzel.toml BENCH
--corner C` run on the extracted slice.

| bench, corner | figure | before | now |
|---|---|---|---|
| checkerboard, tt | idd_avg_ua, bits_correct | 148.6 uA, 512 | 145.92 uA, 512 |
| checkerboard, tt | read and write energy, RBL over VDD during writes | | 7.232 pJ, 5.901 pJ, 31.5 mV |
| read_access, ss | t_access_ns at -40 C and 85 C | 3.731, 3.502 | 3.856, 3.547 |
| checkerboard, ss | idd_avg_ua, bits_correct | | 123.07 uA, 512 |
| bitline_split, fs | split, split_same, dip (mV), window (ps), release margin (ps) | | 250.5, 260.7, 97.9 mV, 243.1 ps, 219.0 ps |
| bitline_split, ss | split, split_same, dip (mV), window (ps), release margin (ps) | | 241.1, 278.7, 102.0 mV, 267.4 ps, 333.6 ps |
| bitline_split, sf at -40 C | split, split_same, dip (mV), window (ps), release margin (ps) | | 288.6, 314.2, 111.9 mV, 236.1 ps, 322.3 ps |
| bitline_split, ff at -40 C | split, split_same, dip (mV), window (ps), release margin (ps) | | 407.5, 420.5, 143.9 mV, 168.3 ps, 136.2 ps |

The saving is 2.7 uA, more than we expected from the drivers' own capacitance. We took the smaller latch
gates, which also lighten OUTP and OUTN inside every slice, for the likely remainder. The split by block on
commit 85dbe22 (Ledger of the extracted macro) does not bear that out, since the slices read 85.9 against
85.8 uA and the data I/O and the control gave up 1.1 and 0.5 uA. The read access lost 125 ps at -40 C to the
slower SAE rise and the smaller latch PMOS together.

- **Release split by the high predecode, not kept.** We tried a REL line from the control (three 4 um
  pull-ups, relb0's pull-down at 3 um) to four group gates in the decoder, each RELB = NAND(REL, q) with
  5 um and 6 um NMOS into the four rows of its group. The checkerboard read 144.99 uA at tt (7.099 pJ a
  read), 0.93 uA below the trimmed version, with all 512 bits. The release came later than the start,
  though. At ff, -40 C the window grew from 168.3 to 175.0 ps and split_same from 420.5 to 440.9 mV
  against its 450 mV limit, and at sf, -40 C from 236.1 to 249.0 ps (split_same 314.2 to 336.0 mV).
  Matching the paths again needs wider group gates and a wider REL driver, whose gates and drains would
  take back much of the 0.93 uA by our estimate. That version was not sized or run, so the rows keep the
  single RELB line.
