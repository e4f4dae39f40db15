luzel bitline split with opposite and same backgrounds

.include ../cells/luzel_column.sp
.include ../cells/luzel.sp
.include bitline_split_stimulus.inc
* Stored data is set with .ic on the cell nodes: the read row alternates, columns 0 to 7 hold the
* inverse in every other row and columns 8 to 15 the same value.
.include bitline_split_state.inc
.param vdd=1.8

* SUPPLIES
* The macro's source carries the macro alone, so its current is the macro's.
VDDM vddm 0 {vdd}
VDDIO vddio 0 {vdd}

* INPUT DRIVERS
* CLK comes through a kit buffer on its own supply. Every other pin is driven by a dfxtp_1 clocked by CLK,
* as a controller launches it on the rising edge, which is the tightest case for the hold time. The
* flip-flops start holding the first cycle's levels, set with .ic as after a reset.
XBCLK clk_in 0 0 vddio vddio clk sky130_fd_sc_hd__buf_1
CPINCLK clk 0 10f
.include input_drivers.inc

* MACRO
XMEM clk csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm 0 luzel

* OUTPUT FLIP-FLOPS
.include output_flops.inc

* At reltol 1e-4, steps of up to 20 ps land within 1.4 mV of 10 ps steps in split and dip at tt and ss, in
* about three quarters of the CPU time that 10 ps steps take at the default reltol.
.options reltol=1e-4

.control
save v(xmem.sae) v(xmem.rwlb15) v(xmem.xcol0.rbl) v(xmem.xcol0.rblb) v(xmem.xcol1.rbl) v(xmem.xcol1.rblb) v(xmem.xcol2.rbl) v(xmem.xcol2.rblb) v(xmem.xcol3.rbl) v(xmem.xcol3.rblb) v(xmem.xcol4.rbl) v(xmem.xcol4.rblb) v(xmem.xcol5.rbl) v(xmem.xcol5.rblb) v(xmem.xcol6.rbl) v(xmem.xcol6.rblb) v(xmem.xcol7.rbl) v(xmem.xcol7.rblb) v(xmem.xcol8.rbl) v(xmem.xcol8.rblb) v(xmem.xcol9.rbl) v(xmem.xcol9.rblb) v(xmem.xcol10.rbl) v(xmem.xcol10.rblb) v(xmem.xcol11.rbl) v(xmem.xcol11.rblb) v(xmem.xcol12.rbl) v(xmem.xcol12.rblb) v(xmem.xcol13.rbl) v(xmem.xcol13.rblb) v(xmem.xcol14.rbl) v(xmem.xcol14.rblb) v(xmem.xcol15.rbl) v(xmem.xcol15.rblb) v(xmem.xcol0.xcell15_qb) v(xmem.xcol1.xcell15_q) v(xmem.xcol2.xcell15_qb) v(xmem.xcol3.xcell15_q) v(xmem.xcol4.xcell15_qb) v(xmem.xcol5.xcell15_q) v(xmem.xcol6.xcell15_qb) v(xmem.xcol7.xcell15_q) v(xmem.xcol8.xcell15_qb) v(xmem.xcol9.xcell15_q) v(xmem.xcol10.xcell15_qb) v(xmem.xcol11.xcell15_q) v(xmem.xcol12.xcell15_qb) v(xmem.xcol13.xcell15_q) v(xmem.xcol14.xcell15_qb) v(xmem.xcol15.xcell15_q) v(xmem.xcol0.xsense_latchp) v(xmem.xcol0.xsense_latchn) v(xmem.xcol1.xsense_latchp) v(xmem.xcol1.xsense_latchn) v(xmem.xcol2.xsense_latchp) v(xmem.xcol2.xsense_latchn) v(xmem.xcol3.xsense_latchp) v(xmem.xcol3.xsense_latchn) v(xmem.xcol4.xsense_latchp) v(xmem.xcol4.xsense_latchn) v(xmem.xcol5.xsense_latchp) v(xmem.xcol5.xsense_latchn) v(xmem.xcol6.xsense_latchp) v(xmem.xcol6.xsense_latchn) v(xmem.xcol7.xsense_latchp) v(xmem.xcol7.xsense_latchn)
* The operating point at ff, -40 C had not converged after 13 minutes, so the run starts from the .ic
* state and every other node settles before the first CLK edge. At ss the split is within 5 mV of a run
* from the operating point. At the default reltol, steps above 10 ps overstated the split by 25 mV or more.
tran 20p 12n uic

* BITLINES AT SAE, THE READ ROW'S RWLB AND THE READ CELLS' HIGH NODES
* The latch nodes of the opposite-data columns give the split at each one's decision.
set wr_singlescale
set wr_vecnames
let sae = v(xmem.sae)
let rwlb = v(xmem.rwlb15)
let rbl0 = v(xmem.xcol0.rbl)
let rblb0 = v(xmem.xcol0.rblb)
let high0 = v(xmem.xcol0.xcell15_qb)
let rbl1 = v(xmem.xcol1.rbl)
let rblb1 = v(xmem.xcol1.rblb)
let high1 = v(xmem.xcol1.xcell15_q)
let rbl2 = v(xmem.xcol2.rbl)
let rblb2 = v(xmem.xcol2.rblb)
let high2 = v(xmem.xcol2.xcell15_qb)
let rbl3 = v(xmem.xcol3.rbl)
let rblb3 = v(xmem.xcol3.rblb)
let high3 = v(xmem.xcol3.xcell15_q)
let rbl4 = v(xmem.xcol4.rbl)
let rblb4 = v(xmem.xcol4.rblb)
let high4 = v(xmem.xcol4.xcell15_qb)
let rbl5 = v(xmem.xcol5.rbl)
let rblb5 = v(xmem.xcol5.rblb)
let high5 = v(xmem.xcol5.xcell15_q)
let rbl6 = v(xmem.xcol6.rbl)
let rblb6 = v(xmem.xcol6.rblb)
let high6 = v(xmem.xcol6.xcell15_qb)
let rbl7 = v(xmem.xcol7.rbl)
let rblb7 = v(xmem.xcol7.rblb)
let high7 = v(xmem.xcol7.xcell15_q)
let rbl8 = v(xmem.xcol8.rbl)
let rblb8 = v(xmem.xcol8.rblb)
let high8 = v(xmem.xcol8.xcell15_qb)
let rbl9 = v(xmem.xcol9.rbl)
let rblb9 = v(xmem.xcol9.rblb)
let high9 = v(xmem.xcol9.xcell15_q)
let rbl10 = v(xmem.xcol10.rbl)
let rblb10 = v(xmem.xcol10.rblb)
let high10 = v(xmem.xcol10.xcell15_qb)
let rbl11 = v(xmem.xcol11.rbl)
let rblb11 = v(xmem.xcol11.rblb)
let high11 = v(xmem.xcol11.xcell15_q)
let rbl12 = v(xmem.xcol12.rbl)
let rblb12 = v(xmem.xcol12.rblb)
let high12 = v(xmem.xcol12.xcell15_qb)
let rbl13 = v(xmem.xcol13.rbl)
let rblb13 = v(xmem.xcol13.rblb)
let high13 = v(xmem.xcol13.xcell15_q)
let rbl14 = v(xmem.xcol14.rbl)
let rblb14 = v(xmem.xcol14.rblb)
let high14 = v(xmem.xcol14.xcell15_qb)
let rbl15 = v(xmem.xcol15.rbl)
let rblb15 = v(xmem.xcol15.rblb)
let high15 = v(xmem.xcol15.xcell15_q)
let latchp0 = v(xmem.xcol0.xsense_latchp)
let latchn0 = v(xmem.xcol0.xsense_latchn)
let latchp1 = v(xmem.xcol1.xsense_latchp)
let latchn1 = v(xmem.xcol1.xsense_latchn)
let latchp2 = v(xmem.xcol2.xsense_latchp)
let latchn2 = v(xmem.xcol2.xsense_latchn)
let latchp3 = v(xmem.xcol3.xsense_latchp)
let latchn3 = v(xmem.xcol3.xsense_latchn)
let latchp4 = v(xmem.xcol4.xsense_latchp)
let latchn4 = v(xmem.xcol4.xsense_latchn)
let latchp5 = v(xmem.xcol5.xsense_latchp)
let latchn5 = v(xmem.xcol5.xsense_latchn)
let latchp6 = v(xmem.xcol6.xsense_latchp)
let latchn6 = v(xmem.xcol6.xsense_latchn)
let latchp7 = v(xmem.xcol7.xsense_latchp)
let latchn7 = v(xmem.xcol7.xsense_latchn)
wrdata split.txt sae rwlb rbl0 rblb0 high0 rbl1 rblb1 high1 rbl2 rblb2 high2 rbl3 rblb3 high3 rbl4 rblb4 high4 rbl5 rblb5 high5 rbl6 rblb6 high6 rbl7 rblb7 high7 rbl8 rblb8 high8 rbl9 rblb9 high9 rbl10 rblb10 high10 rbl11 rblb11 high11 rbl12 rblb12 high12 rbl13 rblb13 high13 rbl14 rblb14 high14 rbl15 rblb15 high15 latchp0 latchn0 latchp1 latchn1 latchp2 latchn2 latchp3 latchn3 latchp4 latchn4 latchp5 latchn5 latchp6 latchn6 latchp7 latchn7
.endc

.end
