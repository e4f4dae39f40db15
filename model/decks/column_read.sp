luzel model, split of the extracted column at SAE and at the sense amplifier's decision

.include header.spice
.include cells.spice
.include kit_cells.spice
.include project/cells/luzel.sp
.include project/benches/bitline_split_stimulus.inc
* Stored data is set with .ic as in the bitline split bench: in the read row, columns 0 to 7 hold the
* inverse of every unselected cell, which is the background that the model describes.
.include project/benches/bitline_split_state.inc

* SUPPLIES
VDDM vddm 0 {vdd}
VDDIO vddio 0 {vdd}

* INPUT DRIVERS
XBCLK clk_in 0 0 vddio vddio clk sky130_fd_sc_hd__buf_1
CPINCLK clk 0 10f
.include project/benches/input_drivers.inc

* MACRO
XMEM clk csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm 0 luzel

* OUTPUT FLIP-FLOPS
.include project/benches/output_flops.inc

.options reltol=1e-4

.control
save v(xmem.sae) v(xmem.rwlb15) v(xmem.xcol0.rbl) v(xmem.xcol0.rblb) v(xmem.xcol0.xsense_latchp) v(xmem.xcol0.xsense_latchn) v(xmem.xcol1.rbl) v(xmem.xcol1.rblb) v(xmem.xcol1.xsense_latchp) v(xmem.xcol1.xsense_latchn) v(xmem.xcol2.rbl) v(xmem.xcol2.rblb) v(xmem.xcol2.xsense_latchp) v(xmem.xcol2.xsense_latchn) v(xmem.xcol3.rbl) v(xmem.xcol3.rblb) v(xmem.xcol3.xsense_latchp) v(xmem.xcol3.xsense_latchn) v(xmem.xcol4.rbl) v(xmem.xcol4.rblb) v(xmem.xcol4.xsense_latchp) v(xmem.xcol4.xsense_latchn) v(xmem.xcol5.rbl) v(xmem.xcol5.rblb) v(xmem.xcol5.xsense_latchp) v(xmem.xcol5.xsense_latchn) v(xmem.xcol6.rbl) v(xmem.xcol6.rblb) v(xmem.xcol6.xsense_latchp) v(xmem.xcol6.xsense_latchn) v(xmem.xcol7.rbl) v(xmem.xcol7.rblb) v(xmem.xcol7.xsense_latchp) v(xmem.xcol7.xsense_latchn)
* Started from the .ic state, with the steps and reltol of the bitline split bench. The read's CLK edge is at
* 5 ns, and at ss, 1.62 V, -40 C SAE rises 3.7 ns after it.
tran 20p 10n uic

set wr_singlescale
set wr_vecnames
let sae = v(xmem.sae)
let rwlb = v(xmem.rwlb15)
let rbl0 = v(xmem.xcol0.rbl)
let rblb0 = v(xmem.xcol0.rblb)
let latchp0 = v(xmem.xcol0.xsense_latchp)
let latchn0 = v(xmem.xcol0.xsense_latchn)
let rbl1 = v(xmem.xcol1.rbl)
let rblb1 = v(xmem.xcol1.rblb)
let latchp1 = v(xmem.xcol1.xsense_latchp)
let latchn1 = v(xmem.xcol1.xsense_latchn)
let rbl2 = v(xmem.xcol2.rbl)
let rblb2 = v(xmem.xcol2.rblb)
let latchp2 = v(xmem.xcol2.xsense_latchp)
let latchn2 = v(xmem.xcol2.xsense_latchn)
let rbl3 = v(xmem.xcol3.rbl)
let rblb3 = v(xmem.xcol3.rblb)
let latchp3 = v(xmem.xcol3.xsense_latchp)
let latchn3 = v(xmem.xcol3.xsense_latchn)
let rbl4 = v(xmem.xcol4.rbl)
let rblb4 = v(xmem.xcol4.rblb)
let latchp4 = v(xmem.xcol4.xsense_latchp)
let latchn4 = v(xmem.xcol4.xsense_latchn)
let rbl5 = v(xmem.xcol5.rbl)
let rblb5 = v(xmem.xcol5.rblb)
let latchp5 = v(xmem.xcol5.xsense_latchp)
let latchn5 = v(xmem.xcol5.xsense_latchn)
let rbl6 = v(xmem.xcol6.rbl)
let rblb6 = v(xmem.xcol6.rblb)
let latchp6 = v(xmem.xcol6.xsense_latchp)
let latchn6 = v(xmem.xcol6.xsense_latchn)
let rbl7 = v(xmem.xcol7.rbl)
let rblb7 = v(xmem.xcol7.rblb)
let latchp7 = v(xmem.xcol7.xsense_latchp)
let latchn7 = v(xmem.xcol7.xsense_latchn)
wrdata column.txt sae rwlb rbl0 rblb0 latchp0 latchn0 rbl1 rblb1 latchp1 latchn1 rbl2 rblb2 latchp2 latchn2 rbl3 rblb3 latchp3 latchn3 rbl4 rblb4 latchp4 latchn4 rbl5 rblb5 latchp5 latchn5 rbl6 rblb6 latchp6 latchn6 rbl7 rblb7 latchp7 latchn7
.endc

.end
