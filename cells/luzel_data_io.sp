.subckt luzel_data_io LATEN DIN D OUTP OUTN DOUT VDD VSS

* LATCH ENABLE COMPLEMENT
* Every PMOS is 0.18 um long, because pfet_01v8 at 0.15 um leaks far more at ff, 85 C.
* LATEN runs to sixteen columns, so its gates here are kept near minimum.
XMP0 latenb LATEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0 latenb LATEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIN DELAY
* A weak, long-channel inverter brings DIN to the latch later than CLK closes it at every corner, so DIN
* launched by a flip-flop on the same CLK edge is not caught. dinb is the delayed, inverted DIN. A rising
* DIN, passed by the NMOS, is the edge that sets the hold time, so the NMOS is the longer device.
XMPD dinb DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND dinb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIN LATCH
* Transparent only while LATEN is high, which is ahead of a write and never while a row is open.
XMN1 dinb LATEN held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 dinb latenb held VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* heldb only drives the feedback
XMP2 heldb held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 heldb held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback, weak and long so the pass gate wins while it hands over
XMP3 feedp heldb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
XMP4 held LATEN feedp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.063 pd=1.42 ps=0.72
XMN3 feedn heldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
XMN4 held latenb feedn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72

* WRITE DATA DRIVER
* D = NOT held = DIN. D runs to the write driver's small gates and keeper gate and the height of the array.
XMP5 D held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 D held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT SR LATCH
* The sense amplifier's outputs sit low between reads, so the latch is built of NOR gates. OUTP high resets
* and OUTN high sets, and DOUT is the inverse of reset. Each output drives the inner PMOS of its NOR stack.
* On the outer PMOS the load that an output saw depended on the latch's state, which shifted the sense
* amplifier's offset by up to 2.3 mV with the previous decision (sense_offset, tt, sample 41).
XMP6 setp reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP7 set OUTN setp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN6 set OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7 set reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 resetp set VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP9 reset OUTP resetp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN8 reset OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 reset set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOUT DRIVER
* one dfxtp_1 D input and the wire to it
XMP10 DOUT reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN10 DOUT reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
