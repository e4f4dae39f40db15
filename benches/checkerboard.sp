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
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vddm)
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
.endc

.end
