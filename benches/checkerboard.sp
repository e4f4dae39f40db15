luzel checkerboard and inverse at 40 MHz

.include ../cells/luzel_column.sp
.include ../cells/luzel.sp
.include checkerboard_stimulus.inc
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

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmem.xcol0.rbl) v(xmem.xcol0.rblb) v(xmem.xcol1.rbl) v(xmem.xcol1.rblb) v(xmem.xcol2.rbl) v(xmem.xcol2.rblb) v(xmem.xcol3.rbl) v(xmem.xcol3.rblb) v(xmem.xcol4.rbl) v(xmem.xcol4.rblb) v(xmem.xcol5.rbl) v(xmem.xcol5.rblb) v(xmem.xcol6.rbl) v(xmem.xcol6.rblb) v(xmem.xcol7.rbl) v(xmem.xcol7.rblb) v(xmem.xcol8.rbl) v(xmem.xcol8.rblb) v(xmem.xcol9.rbl) v(xmem.xcol9.rblb) v(xmem.xcol10.rbl) v(xmem.xcol10.rblb) v(xmem.xcol11.rbl) v(xmem.xcol11.rblb) v(xmem.xcol12.rbl) v(xmem.xcol12.rblb) v(xmem.xcol13.rbl) v(xmem.xcol13.rblb) v(xmem.xcol14.rbl) v(xmem.xcol14.rblb) v(xmem.xcol15.rbl) v(xmem.xcol15.rblb) i(vddm)
* The stimulus's step marks hold the step at 100 ps through each read; elsewhere it may reach 0.5 ns.
tran 0.5n 1610n

* SUPPLY CURRENT OVER THE ALTERNATING READS AND WRITES
meas tran idd_avg avg i(vddm) from=405n to=1205n
let idd_avg_ua = -idd_avg*1e6
print idd_avg_ua

* FLIP-FLOP OUTPUTS FOR THE BIT CHECK
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* SUPPLY CURRENT FOR THE ENERGY OF EACH ACCESS
let isupply = i(vddm)
wrdata supply.txt isupply

* READ BITLINES, WHOSE HIGHEST LEVEL DURING WRITES IS A FIGURE
let rbl0 = v(xmem.xcol0.rbl)
let rblb0 = v(xmem.xcol0.rblb)
let rbl1 = v(xmem.xcol1.rbl)
let rblb1 = v(xmem.xcol1.rblb)
let rbl2 = v(xmem.xcol2.rbl)
let rblb2 = v(xmem.xcol2.rblb)
let rbl3 = v(xmem.xcol3.rbl)
let rblb3 = v(xmem.xcol3.rblb)
let rbl4 = v(xmem.xcol4.rbl)
let rblb4 = v(xmem.xcol4.rblb)
let rbl5 = v(xmem.xcol5.rbl)
let rblb5 = v(xmem.xcol5.rblb)
let rbl6 = v(xmem.xcol6.rbl)
let rblb6 = v(xmem.xcol6.rblb)
let rbl7 = v(xmem.xcol7.rbl)
let rblb7 = v(xmem.xcol7.rblb)
let rbl8 = v(xmem.xcol8.rbl)
let rblb8 = v(xmem.xcol8.rblb)
let rbl9 = v(xmem.xcol9.rbl)
let rblb9 = v(xmem.xcol9.rblb)
let rbl10 = v(xmem.xcol10.rbl)
let rblb10 = v(xmem.xcol10.rblb)
let rbl11 = v(xmem.xcol11.rbl)
let rblb11 = v(xmem.xcol11.rblb)
let rbl12 = v(xmem.xcol12.rbl)
let rblb12 = v(xmem.xcol12.rblb)
let rbl13 = v(xmem.xcol13.rbl)
let rblb13 = v(xmem.xcol13.rblb)
let rbl14 = v(xmem.xcol14.rbl)
let rblb14 = v(xmem.xcol14.rblb)
let rbl15 = v(xmem.xcol15.rbl)
let rblb15 = v(xmem.xcol15.rblb)
wrdata rbl.txt rbl0 rblb0 rbl1 rblb1 rbl2 rblb2 rbl3 rblb3 rbl4 rblb4 rbl5 rblb5 rbl6 rblb6 rbl7 rblb7 rbl8 rblb8 rbl9 rblb9 rbl10 rblb10 rbl11 rblb11 rbl12 rblb12 rbl13 rblb13 rbl14 rblb14 rbl15 rblb15
.endc

.end
