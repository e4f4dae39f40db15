luzel read access at the far word and bit

.include ../cells/luzel_column.sp
.include ../cells/luzel.sp
.include read_access_stimulus.inc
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

* At the default reltol the access came out about 0.1 ns (2.8 %) late at ss, -40 C against a 20 ps step.
.options reltol=1e-4

.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.1n 160n

* CLK AND DOUT PINS FOR THE ACCESS TIMES
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
let dout10 = v(dout10)
let dout11 = v(dout11)
let dout12 = v(dout12)
let dout13 = v(dout13)
let dout14 = v(dout14)
let dout15 = v(dout15)
wrdata access.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
.endc

.end
