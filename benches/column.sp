luzel column slice split, opposite background

.include ../cells/luzel_control.sp
.include ../cells/luzel_sae_delay.sp
.include ../cells/luzel_row_decoder.sp
.include ../cells/luzel_data_io.sp
.include ../cells/luzel_column.sp
.include ../cells/luzel.sp
* Every column reads row 15, which alternates along the word, while its other fifteen cells hold the
* inverse (set with .ic on the extracted slice's cell nodes). All sixteen columns are the slice.
.include column_state.inc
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
+ vddm 0 luzel

* OUTPUT FLIP-FLOPS
.include output_flops.inc

* Steps and reltol as in the bitline split bench
.options reltol=1e-4

.control
save v(xmem.sae) v(xmem.xcol0.rbl) v(xmem.xcol0.rblb) v(xmem.xcol1.rbl) v(xmem.xcol1.rblb) v(xmem.xcol2.rbl) v(xmem.xcol2.rblb) v(xmem.xcol3.rbl) v(xmem.xcol3.rblb) v(xmem.xcol4.rbl) v(xmem.xcol4.rblb) v(xmem.xcol5.rbl) v(xmem.xcol5.rblb) v(xmem.xcol6.rbl) v(xmem.xcol6.rblb) v(xmem.xcol7.rbl) v(xmem.xcol7.rblb) v(xmem.xcol8.rbl) v(xmem.xcol8.rblb) v(xmem.xcol9.rbl) v(xmem.xcol9.rblb) v(xmem.xcol10.rbl) v(xmem.xcol10.rblb) v(xmem.xcol11.rbl) v(xmem.xcol11.rblb) v(xmem.xcol12.rbl) v(xmem.xcol12.rblb) v(xmem.xcol13.rbl) v(xmem.xcol13.rblb) v(xmem.xcol14.rbl) v(xmem.xcol14.rblb) v(xmem.xcol15.rbl) v(xmem.xcol15.rblb)
tran 20p 12n uic

* BITLINES AT SAE
set wr_singlescale
set wr_vecnames
let sae = v(xmem.sae)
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
wrdata column.txt sae rbl0 rblb0 rbl1 rblb1 rbl2 rblb2 rbl3 rblb3 rbl4 rblb4 rbl5 rblb5 rbl6 rblb6 rbl7 rblb7 rbl8 rblb8 rbl9 rblb9 rbl10 rblb10 rbl11 rblb11 rbl12 rblb12 rbl13 rblb13 rbl14 rblb14 rbl15 rblb15
.endc

.end
