* netcap known answers: two subcircuits, capacitors in four spellings
.subckt other A B
C0 rbl VSS 100f
.ends
.subckt luzel_column rbl rblb SAE VSS VDD
Cw0 rbl VSS 3e-15
Cw1 rbl xsense_tail 0.5f
Cw2 rblb xsense_tail 1.5fF
C3 xsense_tail VSS 0.002p
Cw4 SAE xwrite_wenb 4e-15
X0 rbl SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
