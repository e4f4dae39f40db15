.subckt luzel_row_decoder A0 A1 A2 A3 A0B A1B A2B A3B WCLK RCLK RELB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDD VSS

* PREDECODERS
xlow A0 A1 A0B A1B p0 p1 p2 p3 VDD VSS luzel_row_decoder_predecode
xhigh A2 A3 A2B A3B q0 q1 q2 q3 VDD VSS luzel_row_decoder_predecode

* GROUP CLOCKS
* The high predecode splits WCLK and the row clock four ways, so only the four rows that hold the selected
* word swing them.
xgroup0 q0 WCLK RCLK wclk0 rowclk0 VDD VSS luzel_row_decoder_group
xgroup1 q1 WCLK RCLK wclk1 rowclk1 VDD VSS luzel_row_decoder_group
xgroup2 q2 WCLK RCLK wclk2 rowclk2 VDD VSS luzel_row_decoder_group
xgroup3 q3 WCLK RCLK wclk3 rowclk3 VDD VSS luzel_row_decoder_group

* ROWS
xrow0 p0 q0 wclk0 rowclk0 RELB WWL0 RWLB0 VDD VSS luzel_row_decoder_row
xrow1 p1 q0 wclk0 rowclk0 RELB WWL1 RWLB1 VDD VSS luzel_row_decoder_row
xrow2 p2 q0 wclk0 rowclk0 RELB WWL2 RWLB2 VDD VSS luzel_row_decoder_row
xrow3 p3 q0 wclk0 rowclk0 RELB WWL3 RWLB3 VDD VSS luzel_row_decoder_row
xrow4 p0 q1 wclk1 rowclk1 RELB WWL4 RWLB4 VDD VSS luzel_row_decoder_row
xrow5 p1 q1 wclk1 rowclk1 RELB WWL5 RWLB5 VDD VSS luzel_row_decoder_row
xrow6 p2 q1 wclk1 rowclk1 RELB WWL6 RWLB6 VDD VSS luzel_row_decoder_row
xrow7 p3 q1 wclk1 rowclk1 RELB WWL7 RWLB7 VDD VSS luzel_row_decoder_row
xrow8 p0 q2 wclk2 rowclk2 RELB WWL8 RWLB8 VDD VSS luzel_row_decoder_row
xrow9 p1 q2 wclk2 rowclk2 RELB WWL9 RWLB9 VDD VSS luzel_row_decoder_row
xrow10 p2 q2 wclk2 rowclk2 RELB WWL10 RWLB10 VDD VSS luzel_row_decoder_row
xrow11 p3 q2 wclk2 rowclk2 RELB WWL11 RWLB11 VDD VSS luzel_row_decoder_row
xrow12 p0 q3 wclk3 rowclk3 RELB WWL12 RWLB12 VDD VSS luzel_row_decoder_row
xrow13 p1 q3 wclk3 rowclk3 RELB WWL13 RWLB13 VDD VSS luzel_row_decoder_row
xrow14 p2 q3 wclk3 rowclk3 RELB WWL14 RWLB14 VDD VSS luzel_row_decoder_row
xrow15 p3 q3 wclk3 rowclk3 RELB WWL15 RWLB15 VDD VSS luzel_row_decoder_row

* LINE WIRES
* the predecoded lines run down the sixteen rows, about 90 um like a bitline, and each group line a quarter of it
CP0 p0 VSS 14f
CP1 p1 VSS 14f
CP2 p2 VSS 14f
CP3 p3 VSS 14f
CQ0 q0 VSS 14f
CQ1 q1 VSS 14f
CQ2 q2 VSS 14f
CQ3 q3 VSS 14f
CWCLK0 wclk0 VSS 3.5f
CWCLK1 wclk1 VSS 3.5f
CWCLK2 wclk2 VSS 3.5f
CWCLK3 wclk3 VSS 3.5f
CROWCLK0 rowclk0 VSS 3.5f
CROWCLK1 rowclk1 VSS 3.5f
CROWCLK2 rowclk2 VSS 3.5f
CROWCLK3 rowclk3 VSS 3.5f
.ends luzel_row_decoder


.subckt luzel_row_decoder_predecode X0 X1 X0B X1B D0 D1 D2 D3 VDD VSS
* Settles during CLK low while the addresses are latched, so minimum gates are enough.
* Any predecoded line can be low in standby, so every PMOS is 0.18 um long.

* D0 = X1B X0B
XMP0 d0b X0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 d0b X1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0 d0b X0B s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN1 s0 X1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP2 D0 d0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 D0 d0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* D1 = X1B X0
XMP3 d1b X0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 d1b X1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 d1b X0 s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN4 s1 X1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP5 D1 d1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 D1 d1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* D2 = X1 X0B
XMP6 d2b X0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 d2b X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 d2b X0B s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN7 s2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP8 D2 d2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 D2 d2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* D3 = X1 X0
XMP9 d3b X0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP10 d3b X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 d3b X0 s3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN10 s3 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP11 D3 d3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN11 D3 d3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luzel_row_decoder_predecode

.subckt luzel_row_decoder_group Q WCLK RCLK WCLKG ROWCLK VDD VSS
* Both outputs sit low while the clock is stopped, so their PMOS are 0.18 um long. Both clocks are the late
* inputs, so they sit at the top of the stacks.

* ROW CLOCK
* A NAND and a driver, sized so that ROWCLK rises about 210 ps after RCLK at sf, -40 C, where the window
* is shortest. The release in the control was sized against it.
XMP0 rclkn RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 rclkn Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 rclkn RCLK s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
XMN1 s0 Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
* four row gates and the line down the group
XMP2 ROWCLK rclkn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 ROWCLK rclkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* WRITE CLOCK
XMP3 wclkn WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 wclkn Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 wclkn WCLK s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN4 s1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
* four row gates and the line down the group
XMP5 WCLKG wclkn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN5 WCLKG wclkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends luzel_row_decoder_group


.subckt luzel_row_decoder_row P Q WCLK RCLK RELB WWL RWLB VDD VSS

* ROW SELECT
XMP0 selb P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 selb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0 selb P s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN1 s0 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP2 sel selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 sel selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE WORD LINE
* The clock is the late input, so it sits at the top of the stack.
XMP3 wwlb WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 wwlb sel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 wwlb WCLK s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMN4 s1 sel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
* 32 access gates and the row wire
XMP5 WWL wwlb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN5 WWL wwlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* READ WORD LINE
* read = RCLK AND sel AND RELB, from full edges, so no pulse narrower than the clock phase passes the
* decoder. The read starts through the series NMOS with the clock at the top, and ends through the RELB PMOS,
* which the control drives as one line to every row. The clock's own PMOS only holds readb between reads, so
* it is kept small to spare the clock line. read sits low in standby, so its PMOS is 0.18 um long. The RELB
* PMOS is 0.18 um as well, since the window was set with it. The other PMOS on readb and RWLB keep 0.15 um.
XMP7 readb RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 readb RELB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP9 readb sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7 readb RCLK s2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=5.3
XMN8 s2 RELB s3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.375 pd=5.3 ps=5.3
XMN9 s3 sel VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=5.3 ps=5.58
* 28 um of RWLB driver gates
XMP10 read readb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN10 read readb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWLB DRIVER
* The pull-down sinks the whole row's read current, about 0.9 mA at ff, 1.98 V, 85 C with 0.42 / 1.3 um
* read devices, and 16 um keeps its own drop near 40 mV. Four fingers, each with its own mismatch draw.
XMN11 RWLB read VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN12 RWLB read VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN13 RWLB read VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN14 RWLB read VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The rise ends bitline development, so the pull-up is kept strong.
XMP11 RWLB read VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12 RWLB read VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13 RWLB read VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends luzel_row_decoder_row
