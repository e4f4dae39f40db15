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
* SAE stays high for 4.5 ns because at ss, -40 C and 1.62 V an input 2 to 4 mV from the crossing takes up
* to 2 ns to decide.
VPCHIN pchin 0 PULSE({vdd} 0 0.3n 150p 150p 0.6n 7n)
VSAEIN saein 0 PULSE(0 {vdd} 1.9n 150p 150p 4.5n 7n)
XBPCH pchin 0 0 vddb vddb pchb sky130_fd_sc_hd__buf_8
XBSAE saein 0 0 vddb vddb sae sky130_fd_sc_hd__buf_16

* At the default reltol the slowly regenerating latch at ss, -40 C followed the integration error rather
* than its input, and most decisions 2 to 30 mV from the crossing came out wrong.
.options reltol=1e-4

.control
tran 0.1n 28n
set wr_singlescale
set wr_vecnames
.include outputs.inc
.endc

.end
