# Design notes

Each entry is a design failure met while building the first circuit, with its cause and the fix. Figures are
from the schematic in ngspice unless an entry says otherwise.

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
  on the stored bit, the latch nodes showed about 45 mV of hysteresis. Two inverters a side now isolate them.
- **Latch mismatch.** With 1/0.3 um latch devices the offset sigma was about 17 mV. At 2/0.3 um it is about
  10.7 mV over 100 samples, inside the 15 mV limit but above our 8 mV aim.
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

A run of the first circuit with each block on its own supply source, over two read and write pairs in
which every column's data changes (cycles 20 to 23), split the 126.7 uA as follows: write drivers 41.4 uA,
control 32.6 uA, sense amplifiers 19.8 uA, data I/O 13.4 uA, cells 7.7 uA, decoder 7.4 uA, precharge 3.2 uA
and the sense-enable delay 1.1 uA. In the control block the drivers of WEN, LATEN, PCHB, SAE and RCLKP drew
6.3, 4.5, 3.9, 3.8 and 2.1 uA, and about 16 uA went into its own gates and latches. The write bitlines
alone (about 36 fF a line) account for roughly half of the write drivers' share, and we have not yet found
where the rest goes. The row stays pending with its figure. The next attempt should measure the write
driver and the sense amplifier on their own before changing them, since the sense amplifier's 119 fJ a
decision (its own bench, tt) is set by the latch devices that also set its offset.

## Benches

- **Macro benches too slow.** The first read_access run took 15 minutes of CPU for 160 ns. ngspice had
  used its default sparse solver, and a TSTEP of 20 ps also capped the internal step at 20 ps through the
  whole idle part of each cycle. With KLU (in the sign-off configuration's spice options) and a TSTEP of
  0.1 ns the same run took under one minute, and the access time moved by 1.3 %.
