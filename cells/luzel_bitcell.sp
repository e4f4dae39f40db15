.subckt luzel_bitcell WWL RWLB BL BLB RBL RBLB VDD VSS

* LATCH
* The pull-ups are wide because a falling RWLB couples into the high node through the long read device,
* and only the pull-up can hold that node. At 2.5 um the dip stays near 110 mV at ss, -40 C with a 40 ps edge.
* They are 0.18 um long because wide pfet_01v8 at 0.15 um leak about 100 nA at ff, 85 C.
XPUL q qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPUR qb q VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 1 um balances the wide pull-ups, so the hold SNM stays near 600 mV even at sf
XPDL q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WRITE ACCESS
* strong enough to pull the high node through the inverter trip point against the fast pull-up at fs
XPGL BL WWL q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGR BLB WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* READ PORT
* Minimum width, and 1.3 um long to bring the read current down into the 17 to 40 uA window at ss and fs.
* Longer devices would couple more of the RWLB edge into the storage node.
XRDL RBL qb RWLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDR RBLB q RWLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luzel_bitcell
