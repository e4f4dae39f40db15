luzel write of one cell in its column, 1 then 0, with a 2 ns word line pulse

.param vdd=1.8
.param mc_mm_switch=1

* SUPPLIES
VDD vdd 0 {vdd}
VDDIO vddio 0 {vdd}

* STIMULUS
* Row 0 is selected. D is set up 1 ns and WEN 0.2 ns ahead of WCLK, and WEN is released 0.6 ns after it falls.
VA a_in 0 0
VAB ab_in 0 {vdd}
VRCLK rclk_in 0 0
VRELB relb_in 0 0
VWCLK wclk_in 0 pwl(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0 7n 0 7.02n {vdd} 9n {vdd} 9.02n 0)
VWEN wen_in 0 pwl(0 0 1.8n 0 1.82n {vdd} 4.6n {vdd} 4.62n 0 6.8n 0 6.82n {vdd} 9.6n {vdd} 9.62n 0)
VD d_in 0 pwl(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0)

* INPUT BUFFERS
* sized for 100 to 200 ps edges into their loads at tt and ss
XBA0 a_in 0 0 vddio vddio a0 sky130_fd_sc_hd__buf_1
XBA1 a_in 0 0 vddio vddio a1 sky130_fd_sc_hd__buf_1
XBA2 a_in 0 0 vddio vddio a2 sky130_fd_sc_hd__buf_1
XBA3 a_in 0 0 vddio vddio a3 sky130_fd_sc_hd__buf_1
XBA0B ab_in 0 0 vddio vddio a0b sky130_fd_sc_hd__buf_1
XBA1B ab_in 0 0 vddio vddio a1b sky130_fd_sc_hd__buf_1
XBA2B ab_in 0 0 vddio vddio a2b sky130_fd_sc_hd__buf_1
XBA3B ab_in 0 0 vddio vddio a3b sky130_fd_sc_hd__buf_1
XBRCLK rclk_in 0 0 vddio vddio rclk sky130_fd_sc_hd__buf_1
XBRELB relb_in 0 0 vddio vddio relb sky130_fd_sc_hd__buf_1
XBWCLK wclk_in 0 0 vddio vddio wclk sky130_fd_sc_hd__buf_8
XBWEN wen_in 0 0 vddio vddio wen sky130_fd_sc_hd__buf_4
XBD d_in 0 0 vddio vddio d sky130_fd_sc_hd__buf_2
* WEN runs across the 16 columns to every write driver
CWEN wen 0 16f
CWCLK wclk 0 16f
CD d 0 3f

* ROW DECODER
XDEC a0 a1 a2 a3 a0b a1b a2b a3b wclk rclk relb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 luzel_row_decoder

* COLUMN
XCELL0 wwl0 rwlb0 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL1 wwl1 rwlb1 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL2 wwl2 rwlb2 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL3 wwl3 rwlb3 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL4 wwl4 rwlb4 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL5 wwl5 rwlb5 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL6 wwl6 rwlb6 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL7 wwl7 rwlb7 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL8 wwl8 rwlb8 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL9 wwl9 rwlb9 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL10 wwl10 rwlb10 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL11 wwl11 rwlb11 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL12 wwl12 rwlb12 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL13 wwl13 rwlb13 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL14 wwl14 rwlb14 bl blb vdd vdd vdd 0 luzel_bitcell
XCELL15 wwl15 rwlb15 bl blb vdd vdd vdd 0 luzel_bitcell
XWRITE wen d bl blb vdd 0 luzel_write_driver
CBL bl 0 14f
CBLB blb 0 14f

* REST OF ROW 0
* Their bitlines are held at VDD, which loads WWL0 with the full gate capacitance of 15 cells.
XROW1 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW2 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW3 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW4 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW5 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW6 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW7 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW8 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW9 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW10 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW11 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW12 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW13 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW14 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
XROW15 wwl0 rwlb0 vdd vdd vdd vdd vdd 0 luzel_bitcell
CWWL0 wwl0 0 13f

* INITIAL STATE
* Set with .ic: every cell of the column holds 0, the old value of the written cell, so the other 15 lean on
* the low line while 1 is written. BL is left low by an earlier write of 0 and must be restored by the keeper.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(bl)=0 v(blb)={vdd}

.control
save v(vdd) v(wwl0) v(xcell0.q) v(xcell0.qb)
tran 50p 11n

* FLIP AND HOLD
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let split = v(xcell0.q) - v(xcell0.qb)
meas tran q_one find v(xcell0.q) at=5.5n
meas tran qb_one find v(xcell0.qb) at=5.5n
meas tran q_zero find v(xcell0.q) at=10.5n
meas tran qb_zero find v(xcell0.qb) at=10.5n
let written = (q_one gt high) & (qb_one lt low) & (q_zero lt low) & (qb_zero gt high)
print written

* FLIP TIMES
* Only a cell that was written in both directions has the crossings that these measurements need.
if written
  meas tran flip_one trig v(wwl0) val=half rise=1 targ split val=0 rise=1
  meas tran flip_zero trig v(wwl0) val=half rise=2 targ split val=0 fall=1
  let flip_one_ns = flip_one * 1e9
  let flip_zero_ns = flip_zero * 1e9
  print flip_one_ns flip_zero_ns
end
.endc
.end
