* two inverters on one input, a wire capacitor, and a pass gate
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter

.subckt pass d g q vss
xn d g q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pass

.subckt pair in out gate vdd vss
x1 in mid vdd vss inverter
x2 in
+ out vdd vss inverter
cwire in vss 1.5f
xgate mid gate out vss pass
.ends pair
