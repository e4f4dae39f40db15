luzel model, split that the sense amplifier's kickback takes before it decides, on the extracted slice

.include header.spice
.include cells.spice
* SAE replayed from the column run, and the splits at SAE that the model predicts for each side
.include sae.inc

* CONTROL LINES
* Slice A starts with RBL low by the split, slice B with RBLB low, and the other bitline at VDD.
VDD vdd 0 {vdd}
VOFF off 0 0
XCOLA off off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd sae off off outpa outna vdd 0 luzel_column
XCOLB off off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd sae off off outpb outnb vdd 0 luzel_column
COUTPA outpa 0 1f
COUTNA outna 0 1f
COUTPB outpb 0 1f
COUTNB outnb 0 1f

* STORED DATA AND BITLINES
.include background.inc
.ic v(xcola.rbl)={vdd-split_a} v(xcola.rblb)={vdd}
.ic v(xcolb.rbl)={vdd} v(xcolb.rblb)={vdd-split_b}

.control
save v(sae) v(xcola.rbl) v(xcola.rblb) v(xcola.xsense_latchp) v(xcola.xsense_latchn) v(xcolb.rbl) v(xcolb.rblb) v(xcolb.xsense_latchp) v(xcolb.xsense_latchn)
tran 5p 2n
set wr_singlescale
set wr_vecnames
let sae = v(sae)
let fall_a = v(xcola.rbl)
let other_a = v(xcola.rblb)
let latch_a = abs(v(xcola.xsense_latchp) - v(xcola.xsense_latchn))
let fall_b = v(xcolb.rblb)
let other_b = v(xcolb.rbl)
let latch_b = abs(v(xcolb.xsense_latchp) - v(xcolb.xsense_latchn))
wrdata kickback.txt sae fall_a other_a latch_a fall_b other_b latch_b
.endc

.end
