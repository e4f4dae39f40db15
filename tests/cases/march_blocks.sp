* Blocks of the small macro, with a nested inverter
.subckt small_inverter A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends small_inverter

.SUBCKT small_control CLK WEB CLKB WEN VDD VSS
XMP0 clkb clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 clkb clk VSS VSS sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweb WEB WEN VDD VSS small_inverter
CWEN WEN VSS 2f
.ENDS

.subckt small_io DIN DOUT VDD VSS
xin DIN dinb VDD VSS small_inverter
xout dinb DOUT VDD VSS small_inverter
.ends
