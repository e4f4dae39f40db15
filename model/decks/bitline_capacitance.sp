luzel model, read-bitline capacitance of the extracted slice from its own read current

.include header.spice
.include cells.spice

* CONTROL LINES
* Held by sources, so the current that leaves through RWLB15 is the charge that the falling bitline
* loses. Precharge is off and the sense amplifier idle, as before SAE. Slice A reads a 0, so RBL falls,
* and slice B reads a 1, so RBLB falls.
VDD vdd 0 {vdd}
VOFF off 0 0
VRWLBA rwlba 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
VRWLBB rwlbb 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
XCOLA off off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rwlba
+ vdd off off off outpa outna vdd 0 luzel_column
XCOLB off off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rwlbb
+ vdd off off off outpb outnb vdd 0 luzel_column
COUTPA outpa 0 1f
COUTNA outna 0 1f
COUTPB outpb 0 1f
COUTNB outnb 0 1f

* STORED DATA
* Row 15 reads and every other row holds the inverse, as in the column run. Both bitlines start at VDD.
.include background.inc
.ic v(xcola.rbl)={vdd} v(xcola.rblb)={vdd} v(xcolb.rbl)={vdd} v(xcolb.rblb)={vdd}

.control
save v(xcola.rbl) v(xcola.rblb) v(xcolb.rbl) v(xcolb.rblb) i(vrwlba) i(vrwlbb)
tran 5p 3n
set wr_singlescale
set wr_vecnames
let fall_a = v(xcola.rbl)
let other_a = v(xcola.rblb)
let current_a = i(vrwlba)
let fall_b = v(xcolb.rblb)
let other_b = v(xcolb.rbl)
let current_b = i(vrwlbb)
wrdata capacitance.txt fall_a other_a current_a fall_b other_b current_b
.endc

.end
