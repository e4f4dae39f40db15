luzel model, sense amplifier offset, one bisection step for every sample at once

.include header.spice
.include cells.spice
.include kit_cells.spice
* One fixture a sample as in the sense amplifier offset bench, with the input steps of this search step
.include instances.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* CONTROLS
* Four decisions a run: a large negative input, the first search's test input, a large positive input,
* the second search's test input. Precharge and equalise before each, then let the sources settle.
* One driver a line for all samples: a macro's SAE and PCHB each reach sixteen columns.
VPCHIN pchin 0 PULSE({vdd} 0 0.3n 150p 150p 0.6n 3.5n)
VSAEIN saein 0 PULSE(0 {vdd} 1.9n 150p 150p 1.2n 3.5n)
XBPCH pchin 0 0 vddb vddb pchb sky130_fd_sc_hd__buf_8
XBSAE saein 0 0 vddb vddb sae sky130_fd_sc_hd__buf_16

.control
tran 0.1n 14n
set wr_singlescale
set wr_vecnames
.include outputs.inc
.endc

.end
