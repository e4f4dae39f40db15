luzel sense amplifier input offset, staircase search up and down

.param mc_mm_switch=1
.param period=3.5n
.param step=0.5m
.param span=60m
.param points={2*span/step+1}
.param vcm={vdd-0.1}

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* STAIRCASE INPUT
* One step a decision, up through the range and back down, so a direction bias shows as a gap between the sweeps.
BSTEP vdiff 0 V = floor(time/{period}) < {points} ? -{span} + {step}*floor(time/{period}) : {span} - {step}*(floor(time/{period}) - {points})
BSRCP srcp 0 V = {vcm} + 0.5*v(vdiff)
BSRCN srcn 0 V = {vcm} - 0.5*v(vdiff)
RSRCP srcp rbl 5k  $ source impedance, 0.2 ns with the bitline
RSRCN srcn rblb 5k

* BITLINE LOADS
CRBL rbl 0 30f    $ RBL metal and 16 read drains
CRBLB rblb 0 30f  $ RBLB metal and 16 read drains
XPCH pchb rbl rblb vdd luzel_precharge

* CONTROLS
* Precharge and equalise after each decision to clear the kickback, then let the sources settle for 5 RC.
VPCHIN pchin 0 PULSE({vdd} 0 0.3n 150p 150p 0.6n {period})
XBPCH pchin 0 0 vddb vddb pchb sky130_fd_sc_hd__buf_4
CPCHB pchb 0 40f  $ PCHB wire and fifteen more precharge blocks
VSAEIN saein 0 PULSE(0 {vdd} 1.9n 150p 150p 1.2n {period})
XBSAE saein 0 0 vddb vddb sae sky130_fd_sc_hd__buf_8
CSAE sae 0 90f    $ SAE wire and fifteen more sense amplifiers

* DEVICE UNDER TEST
XDUT sae rbl rblb outp outn vdd 0 luzel_sense_amp

* DATA LATCH LOAD
COUTP outp 0 0.5f  $ OUTP wire
COUTN outn 0 0.5f  $ OUTN wire
XNSET outn doutb 0 0 vddl vddl dout sky130_fd_sc_hd__nand2_1
XNRST outp dout 0 0 vddl vddl doutb sky130_fd_sc_hd__nand2_1

* Tighter reltol because at the default the crossing moved by over 1 mV with the time steps.
.options interp reltol=1e-4
.tran 0.2n {2*points*period}
.save v(sae) v(outp) v(outn) v(vdiff)

.control
run
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(sae) v(outp) v(outn) v(vdiff)
.endc

.end
