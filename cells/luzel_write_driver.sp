.subckt luzel_write_driver WEN D BL BLB VDD VSS

* LOCAL INVERSES
* WEN runs to sixteen columns, so each column loads it with one small inverter only.
XMPW wenb WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW wenb WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWN GATES
* pull BL low when WEN and not D, BLB low when WEN and D
XMPL0 gl0 wenb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMPL1 gl D gl0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMNL0 gl wenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1 gl D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR0 gr0 wenb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMPR1 gr db gr0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMNR0 gr wenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1 gr db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWNS
* With the driver at the array's edge each write bitline is about 25 fF, so 2 um a side still brings it down
* well inside the word line's delay and holds it against the cell's pull-up.
XMDL BL gl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDR BLB gr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEEPERS
* The write bitlines have no precharge, so the keeper on the far line must restore a line left low by the
* last write. Each keeper is cut off by the data that pulls its own line down, not by the pull-down gate.
* D settles while WEN is low and stays put until the access has shut down, so the keeper always breaks
* before its pull-down makes. Gated by gl and gr they overlapped while the gate rose through the thresholds.
* Every PMOS here is 0.18 um long because pfet_01v8 at 0.15 um leaks about 100 nA a device at ff, 85 C.
XMPL BL BLB kl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMPLG kl db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=2.3 ps=2.58
XMPR BLB BL kr VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMPRG kr D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=2.3 ps=2.58
.ends luzel_write_driver
