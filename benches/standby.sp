luzel standby current with the clock stopped

.include ../cells/luzel_column.sp
.include ../cells/luzel.sp
* The cells hold a checkerboard, the input flip-flops hold CSB and WEB high and each DOUT latch holds a
* value, all set with .ic.
.include standby_state.inc
.param vdd=1.8

* STOPPED CLOCK
* CLK held low and CSB high; every other input low.
VCLKIN clk_in 0 0
VCSBIN csb_in 0 {vdd}
VWEBIN web_in 0 {vdd}
VADDR0IN addr0_in 0 0
VADDR1IN addr1_in 0 0
VADDR2IN addr2_in 0 0
VADDR3IN addr3_in 0 0
VDIN0IN din0_in 0 0
VDIN1IN din1_in 0 0
VDIN2IN din2_in 0 0
VDIN3IN din3_in 0 0
VDIN4IN din4_in 0 0
VDIN5IN din5_in 0 0
VDIN6IN din6_in 0 0
VDIN7IN din7_in 0 0
VDIN8IN din8_in 0 0
VDIN9IN din9_in 0 0
VDIN10IN din10_in 0 0
VDIN11IN din11_in 0 0
VDIN12IN din12_in 0 0
VDIN13IN din13_in 0 0
VDIN14IN din14_in 0 0
VDIN15IN din15_in 0 0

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
save i(vddm)
tran 1n 200n

* Leakage only, once the start-up transient has settled
meas tran idd_leak avg i(vddm) from=150n to=200n
let idd_na = -idd_leak*1e9
print idd_na
.endc

.end
