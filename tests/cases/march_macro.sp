* Small macro for the port check: a control block, two data bits and an array that the block netlist leaves out
.subckt luzel CLK WEB DIN0 DIN1 DOUT0 DOUT1
+ VDD VSS
xcontrol CLK WEB clkb wen VDD VSS small_control
xio0 DIN0 DOUT0 VDD VSS small_io
xio1 DIN1 DOUT1 VDD VSS small_io
xarray clkb wen VDD VSS small_array
CCLK CLK VSS 5f
.ends
