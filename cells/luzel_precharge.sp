.subckt luzel_precharge PCHB RBL RBLB VDD

* PRECHARGE
* Minimum devices are enough because the CLK low phase restores the swing and the SA kickback many times over, and larger drains would only load the bitlines.
XMPL RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR RBLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* EQUALISER
XMEQ RBL PCHB RBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends luzel_precharge
