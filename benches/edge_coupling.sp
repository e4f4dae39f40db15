luzel neighbour coupling, three abutted slices

.include ../cells/luzel_control.sp
.include ../cells/luzel_sae_delay.sp
.include ../cells/luzel_row_decoder.sp
.include ../cells/luzel_data_io.sp
.include ../cells/luzel_column.sp
.include ../build/edge/luzel_column3.sp
.include ../build/edge/luzel_edge.sp
* Columns 0 to 2 are the three abutted slices, extracted together. Column 1 reads a 1 from row 15 over
* zeros while its neighbours hold all ones; the lone slices in columns 3 to 15 read the same data.
.include ../build/edge/edge_state.inc
.param vdd=1.8

* SUPPLIES
VDDM vddm 0 {vdd}
VDDIO vddio 0 {vdd}

* INPUTS
* One read of word 15 on the CLK edge at 5 ns. The address and controls are set for that read from the
* start and reach the macro through kit buffers.
VCLKIN clk_in 0 PWL(0 0 5n 0 5.1n {vdd})
VHIGH high 0 {vdd}
XBCLK clk_in 0 0 vddio vddio clk sky130_fd_sc_hd__buf_1
XBCSB 0 0 0 vddio vddio csb sky130_fd_sc_hd__buf_1
XBWEB high 0 0 vddio vddio web sky130_fd_sc_hd__buf_1
XBADDR0 high 0 0 vddio vddio addr0 sky130_fd_sc_hd__buf_1
XBADDR1 high 0 0 vddio vddio addr1 sky130_fd_sc_hd__buf_1
XBADDR2 high 0 0 vddio vddio addr2 sky130_fd_sc_hd__buf_1
XBADDR3 high 0 0 vddio vddio addr3 sky130_fd_sc_hd__buf_1
XBDIN0 0 0 0 vddio vddio din0 sky130_fd_sc_hd__buf_1
XBDIN1 0 0 0 vddio vddio din1 sky130_fd_sc_hd__buf_1
XBDIN2 0 0 0 vddio vddio din2 sky130_fd_sc_hd__buf_1
XBDIN3 0 0 0 vddio vddio din3 sky130_fd_sc_hd__buf_1
XBDIN4 0 0 0 vddio vddio din4 sky130_fd_sc_hd__buf_1
XBDIN5 0 0 0 vddio vddio din5 sky130_fd_sc_hd__buf_1
XBDIN6 0 0 0 vddio vddio din6 sky130_fd_sc_hd__buf_1
XBDIN7 0 0 0 vddio vddio din7 sky130_fd_sc_hd__buf_1
XBDIN8 0 0 0 vddio vddio din8 sky130_fd_sc_hd__buf_1
XBDIN9 0 0 0 vddio vddio din9 sky130_fd_sc_hd__buf_1
XBDIN10 0 0 0 vddio vddio din10 sky130_fd_sc_hd__buf_1
XBDIN11 0 0 0 vddio vddio din11 sky130_fd_sc_hd__buf_1
XBDIN12 0 0 0 vddio vddio din12 sky130_fd_sc_hd__buf_1
XBDIN13 0 0 0 vddio vddio din13 sky130_fd_sc_hd__buf_1
XBDIN14 0 0 0 vddio vddio din14 sky130_fd_sc_hd__buf_1
XBDIN15 0 0 0 vddio vddio din15 sky130_fd_sc_hd__buf_1
CPINCLK clk 0 10f

* MACRO
XMEM clk csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm 0 luzel_edge

* OUTPUT FLIP-FLOPS
.include output_flops.inc

.control
save v(vddm) v(xmem.sae) v(xmem.xedge.xmiddle_rbl) v(xmem.xedge.xmiddle_rblb) v(xmem.xcol3.rbl) v(xmem.xcol3.rblb) v(xmem.xedge.xleft_rblb)
tran 50p 12n

* SPLITS AT SAE, POSITIVE WHEN RBLB FELL
let strobe = v(xmem.sae) - 0.5 * v(vddm)
meas tran sae_time when strobe=0 rise=1
let middle = v(xmem.xedge.xmiddle_rbl) - v(xmem.xedge.xmiddle_rblb)
let lone = v(xmem.xcol3.rbl) - v(xmem.xcol3.rblb)
meas tran middle_at_sae find middle at=$&sae_time
meas tran lone_at_sae find lone at=$&sae_time
let middle_split_mv = middle_at_sae * 1000
let lone_split_mv = lone_at_sae * 1000
let coupling_loss_mv = lone_split_mv - middle_split_mv
print middle_split_mv lone_split_mv coupling_loss_mv
.endc

.end
