luzel model, input-referred noise of the sense amplifier at its decision bias (an estimate)

.include header.spice
.include cells.spice
.include bias.inc

* BIAS
* Both inputs sit at the common mode that the bitlines reach when the latch decides, and SAE is held
* where SN and SP are at half VDD, as in the middle of the integration. With SAE fully high the operating
* point has the input pair in triode, which a real decision never sees. A clocked latch has no periodic
* noise analysis in ngspice, so this small-signal figure is an estimate.
VDD vdd 0 {vdd}
VSAE sae 0 {sae_level}
VCM cm 0 {vcm}
VIN inp cm DC 0 AC 1
EINN inn cm inp cm -1
XSA sae inp inn outp outn vdd 0 luzel_sense_amp
COUTP outp 0 1f
COUTN outn 0 1f

.control
set wr_singlescale
set wr_vecnames
op
wrdata bias.txt v(xsa.sn) v(xsa.sp)
noise v(xsa.sn, xsa.sp) vin dec 20 1k 100g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
