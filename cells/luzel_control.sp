.subckt luzel_control CLK CSB WEB ADDR0 ADDR1 ADDR2 ADDR3 A0 A1 A2 A3 A0B A1B A2B A3B
+ RCLK TAP DELAYED PCHB LATEN WCLK RELB SAE WEN VDD VSS

* CLOCK BUFFER
* Every PMOS whose drain can sit low while the clock is stopped (CLK low, CSB high) is 0.18 um long, because
* pfet_01v8 at 0.15 um leaks about 45 nA/um at ff, 85 C against under 2 nA/um at 0.18 um. PMOS whose drain
* is high in standby keep 0.15 um.
XMP0 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 ck clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 ck clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT LATCHES
* Transparent while CLK is low and the last access has shut down. Each input reaches its latch later than CLK
* closes it.
xcsb CSB latenc latchbc csl cslb selnext VDD VSS luzel_control_latch
xweb WEB latenc latchbc wel welb wrnext VDD VSS luzel_control_latch
xaddr0 ADDR0 latenc latchbc A0 A0B late0 VDD VSS luzel_control_latch
xaddr1 ADDR1 latenc latchbc A1 A1B late1 VDD VSS luzel_control_latch
xaddr2 ADDR2 latenc latchbc A2 A2B late2 VDD VSS luzel_control_latch
xaddr3 ADDR3 latenc latchbc A3 A3B late3 VDD VSS luzel_control_latch

* ACCESS DECODE
* Minimum gates. Each output drives clock gates and settles while CLK is low.
* read enable = NOR(csl, welb)
XMP2 rnor csl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP3 rden welb rnor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN2 rden csl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 rden welb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* write enable = NOR(csl, wel)
XMP4 wnor csl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP5 wren wel wnor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN4 wren csl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 wren wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE CONTROL
* PCHB = (ck AND rden) OR RCLK OR SAE. A write leaves the read bitlines precharged, because a floating read
* bitline is pushed above VDD by the rising write bitline beside it.
* ckacc = NAND(ck, rden); its wide NMOS pair starts PCHB rising promptly, ahead of RCLK
XMP6 ckacc ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 ckacc rden VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 ckacc ck s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMN7 s0 rden VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
* busy = NOR(RCLK, SAE); wide series PMOS, so precharge starts soon after the read ends
XMP8 s1 RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XMP9 busy SAE s1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
XMN8 busy RCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 busy SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 48 precharge gates and the line across the slices, about 75 fF
* The rise gates RCLK, so XMP11 is the wide device. XMP12 only holds PCHB up once CLK has fallen, and the fall
* has the CLK low phase to itself.
XMP11 PCHB ckacc VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP12 PCHB busy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN11 PCHB busy s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMN12 s3 ckacc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58

* LATCH ENABLE
* lnor = NOR(ck, PCHB, WEN), so the latches reopen only after a read has dropped PCHB or a write has dropped
* WEN, which falls after WWL. Its falling edge closes every latch, so it is the fast one.
XMP13 lnor0 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
XMP14 lnor1 PCHB lnor0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
XMP10 lnor WEN lnor1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMN13 lnor ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14 lnor PCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 lnor WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* six control latches and the write clock gate
XMP15 latchbc lnor VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN15 latchbc lnor VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPLC latenc latchbc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLC latenc latchbc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The DIN latches open only ahead of a selected write, LATEN = lnor AND selnext AND wrnext. selnext and
* wrnext are the delayed inputs of the CSB and WEB latches, which settle long before lnor rises and move only
* after lnor has fallen, so LATEN cannot glitch. Through reads LATEN stays low and the DIN latches hold.
XMPLD0 dlatb lnor VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPLD1 dlatb selnext VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLD2 dlatb wrnext VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNLD0 dlatb lnor sd0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMNLD1 sd0 selnext sd1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
XMNLD2 sd1 wrnext VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
* sixteen DIN latches and the wire
XMP16 LATEN dlatb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN16 LATEN dlatb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* READ CLOCK
* Gated by PCHB, so no RWLB can fall before the precharge is off.
XMP17 rclkb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP18 rclkb PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP19 rclkb rden VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN17 rclkb PCHB s4 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
XMN18 s4 ck s5 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=2.82 ps=2.82
XMN19 s5 rden VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XMP20 RCLK rclkb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN20 RCLK rclkb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* READ WORD LINE RELEASE
* RELB falls after TAP and ends, in every row driver, the read that RCLK started. The rows take it as it is,
* so the release crosses relb0, rel and RELB here and then readb in the row.
* relb0 falls on the release, so its NMOS is the wide one
XMN21 relb0 TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP22 relb0 TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the rise of rel is on the release, into 12 um of RELB pull-down
XMP23 rel relb0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN22 rel relb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* sixteen readb gate pairs and the run down the rows, about 95 fF; the fall is the release, so the NMOS is wide
XMP24 RELB rel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN23 RELB rel VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN24 RELB rel VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN25 RELB rel VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SENSE ENABLE
XMP26 saeb DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP27 saeb RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN26 saeb DELAYED s7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.3
XMN27 s7 RCLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=6.3 ps=6.58
* sixteen sense amplifier tails and resets and the line across the slices, about 230 fF on the drawn slice
* The rise starts the decision. The fall only has to come before precharge resumes, so the NMOS is smaller.
* Nearly all of SAE's charge is its load, so a third 4 um pull-up only added its own drain and saeb's gate
* for a faster decision that the read access does not need.
XMP28 SAE saeb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP29 SAE saeb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN28 SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WRITE CLOCK
* wclk0 = ck AND latchbc AND wren, so a write starts only once the input latches have closed
XMP30 wclkb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP31 wclkb latchbc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP32 wclkb wren VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN29 wclkb latchbc s8 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
XMN30 s8 ck s9 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=2.82 ps=2.82
XMN31 s9 wren VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XMP33 wclk0 wclkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN32 wclk0 wclkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* WEN HOLD DELAY
* Six long-channel inverters. On the way up they hold WCLK back until the write bitline that the keeper
* restores is up, and on the way down they keep WEN on until WWL is down. At tt, WWL crosses 50 % 1.3 ns
* after WEN, against 0.5 ns for the restore to 90 %, and WEN falls 0.9 ns after WWL (0.9, 0.35 and 0.6 ns
* at ff, -40 C). The chain slows at the slow corners roughly as the keeper's restore does.
XMP34 hold0 wclk0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN33 hold0 wclk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP35 hold1 hold0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN34 hold1 hold0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP36 hold2 hold1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN35 hold2 hold1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP37 hold3 hold2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN36 hold3 hold2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH4 hold4 hold3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH4 hold4 hold3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH5 hold5 hold4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH5 hold5 hold4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE ENABLE
* WEN = wclk0 OR hold5; the series PMOS are wide because WEN falling is the edge that waits
XMP38 wnor0 hold5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMP39 wenb wclk0 wnor0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN37 wenb wclk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN38 wenb hold5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sixteen write-driver inverters and the line across the slices, about 120 fF
* WWL waits for hold5 well after WEN is up, so a 2 um pull-up is enough.
XMP40 WEN wenb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN39 WEN wenb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECODER WRITE CLOCK
* WCLK = wclk0 AND WEN AND hold5. WEN keeps WWL behind the write drivers, and hold5 keeps it behind the
* keeper's restore of the far bitline, so no selected cell sees both write bitlines low. It falls with wclk0.
XMP41 wclkob WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP42 wclkob wclk0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPWC wclkob hold5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN40 wclkob WEN s10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
XMN41 s10 wclk0 s11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
XMNWC s11 hold5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
* four group gates in the decoder and the run down the rows, about 20 fF
XMP43 WCLK wclkob VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN42 WCLK wclkob VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends luzel_control


.subckt luzel_control_latch D LATEN LATENB Q QB LATE VDD VSS

* INPUT DELAY
* A weak, long-channel inverter brings D to the pass gate later than CLK closes the latch at every corner,
* which makes the hold time negative for inputs launched on CLK rising. LATE is the delayed, inverted input.
* A rising D, passed by the NMOS, is the edge that sets the hold time, so the NMOS is the longer device.
XMPD LATE D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND LATE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PASS GATE
XMN0 LATE LATEN held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 LATE LATENB held VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STORAGE
* Either side can be low in standby, so the PMOS of this inverter and of the outputs are 0.18 um long.
XMP1 heldb held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 heldb held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, long feedback so that the pass gate wins while it hands over
XMP2 feedp heldb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42
XMP3 held LATEN feedp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
XMN2 feedn heldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42
XMN3 held LATENB feedn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14

* OUTPUTS
* held is the inverse of D
XMP4 Q held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 Q held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 QB heldb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 QB heldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luzel_control_latch
