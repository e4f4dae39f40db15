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

## Benches

- **Macro benches too slow.** The first read_access run took 15 minutes of CPU for 160 ns. ngspice had
  used its default sparse solver, and a TSTEP of 20 ps also capped the internal step at 20 ps through the
  whole idle part of each cycle. With KLU (in the sign-off configuration's spice options) and a TSTEP of
  0.1 ns the same run took under one minute, and the access time moved by 1.3 %.
