.subckt luzel_sense_amp SAE INP INN OUTP OUTN VDD VSS

* TAIL
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INPUT PAIR
* The gate area sets the pair's share of the offset and the kickback into the floating bitlines. The pair stays
* 2 um wide beside the 1.5 um latch. Before the tail reset, a 1.5 um pair gave 13.0 mV of sigma against 11.6 mV.
XMIP sn INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN sp INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
* At 1 x 0.3 um the offset sigma was about 17 mV, and 0.5 um long devices did not resolve 1 mV within the SAE pulse.
XMLN latchn latchp sn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLP latchp latchn sp VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUN latchn latchp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUP latchp latchn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RESET
* The tail is reset too. Left floating between reads it kept a trace of the last decision, which moved the
* crossing by 2 to 3 mV in a few mismatch samples.
XMRT tail SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRON latchn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMROP latchp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSN sn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSP sp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* One inverter a side keeps the SR latch's input load off the latch nodes. Each output is the inverse of the
* opposite latch node, so OUTP rises for INP above INN, and both sit low between reads. The inverters are
* small and 0.3 um long, so they load the latch nodes little and their PMOS leak little at ff, 85 C.
XMOPP OUTP latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMONP OUTP latchn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOPN OUTN latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMONN OUTN latchp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luzel_sense_amp
