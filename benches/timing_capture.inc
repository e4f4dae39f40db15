* SUPPLIES
* The blocks and the bench's kit cells have separate sources, as in the macro benches.
VDDM vddm 0 {vdd}
VDDIO vddio 0 {vdd}

* CLOCK PIN
* The same buffer as in the macro benches. CFLOPCLK stands for the clock pins of their 38 flip-flops
* (about 1.8 fF each), so the CLK edge at the pin matches theirs.
XBCLK clk_in 0 0 vddio vddio clk sky130_fd_sc_hd__buf_1
CPINCLK clk 0 10f
CFLOPCLK clk 0 68f

* INPUT PINS
* Each pin is driven by a buffer from a PWL source that the search writes.
XBCSB csb_in 0 0 vddio vddio csb sky130_fd_sc_hd__buf_1
CPINCSB csb 0 10f
XBWEB web_in 0 0 vddio vddio web sky130_fd_sc_hd__buf_1
CPINWEB web 0 10f
XBADDR0 addr0_in 0 0 vddio vddio addr0 sky130_fd_sc_hd__buf_1
CPINADDR0 addr0 0 10f
XBADDR1 addr1_in 0 0 vddio vddio addr1 sky130_fd_sc_hd__buf_1
CPINADDR1 addr1 0 10f
XBADDR2 addr2_in 0 0 vddio vddio addr2 sky130_fd_sc_hd__buf_1
CPINADDR2 addr2 0 10f
XBADDR3 addr3_in 0 0 vddio vddio addr3 sky130_fd_sc_hd__buf_1
CPINADDR3 addr3 0 10f
XBDIN0 din0_in 0 0 vddio vddio din0 sky130_fd_sc_hd__buf_1
CPINDIN0 din0 0 10f
XBDIN1 din1_in 0 0 vddio vddio din1 sky130_fd_sc_hd__buf_1
CPINDIN1 din1 0 10f
* The other fourteen DIN pins stay low and only load LATEN.
VDINREST din_rest 0 0

* CONTROL AND TIMING
XCONTROL clk csb web addr0 addr1 addr2 addr3 a0 a1 a2 a3 a0b a1b a2b a3b rclk tap delayed pchb laten wclk relb sae wen
+ vddm 0 luzel_control
XDELAY rclk tap delayed vddm 0 luzel_sae_delay

* DATA
* The sense amplifiers are held in reset, so every OUTP and OUTN is low.
VSAOUT saout 0 0
XIO0 laten din0 d0 saout saout dout0 vddm 0 luzel_data_io
XIO1 laten din1 d1 saout saout dout1 vddm 0 luzel_data_io
XIO2 laten din_rest d2 saout saout dout2 vddm 0 luzel_data_io
XIO3 laten din_rest d3 saout saout dout3 vddm 0 luzel_data_io
XIO4 laten din_rest d4 saout saout dout4 vddm 0 luzel_data_io
XIO5 laten din_rest d5 saout saout dout5 vddm 0 luzel_data_io
XIO6 laten din_rest d6 saout saout dout6 vddm 0 luzel_data_io
XIO7 laten din_rest d7 saout saout dout7 vddm 0 luzel_data_io
XIO8 laten din_rest d8 saout saout dout8 vddm 0 luzel_data_io
XIO9 laten din_rest d9 saout saout dout9 vddm 0 luzel_data_io
XIO10 laten din_rest d10 saout saout dout10 vddm 0 luzel_data_io
XIO11 laten din_rest d11 saout saout dout11 vddm 0 luzel_data_io
XIO12 laten din_rest d12 saout saout dout12 vddm 0 luzel_data_io
XIO13 laten din_rest d13 saout saout dout13 vddm 0 luzel_data_io
XIO14 laten din_rest d14 saout saout dout14 vddm 0 luzel_data_io
XIO15 laten din_rest d15 saout saout dout15 vddm 0 luzel_data_io

* LOADS OF THE BLOCKS LEFT OUT
* Each is the gates that the decoder or the sixteen columns hang on the line, at about 1.5 fF per um of gate
* width, plus the macro's wire estimate and, on lines that cross the slices, sixteen times the slice's
* extracted wire.
CA0 a0 0 10f
CA1 a1 0 10f
CA2 a2 0 10f
CA3 a3 0 10f
CA0B a0b 0 10f
CA1B a1b 0 10f
CA2B a2b 0 10f
CA3B a3b 0 10f
* four group row-clock NAND inputs (11.4 um) and the 14 fF run up the decoder and to the delay
CRCLK rclk 0 31f
* sixteen readb gate pairs (88 um) and the 14 fF run down the rows
CRELB relb 0 146f
* four group write-clock NAND inputs (5.0 um) and the 14 fF run up the decoder
CWCLK wclk 0 22f
* sixteen tails and reset devices (58 um), 8.8 fF in each slice and the stub
CSAE sae 0 229f
* sixteen write-driver inverters (20 um), 3.0 fF in each slice and the stub
CWEN wen 0 80f
* 48 precharge gates (20 um), 2.9 fF in each slice and the stub
CPCHB pchb 0 78f
CLATEN laten 0 16f
* write-driver gates on D (3.5 um), 7.0 fF in the slice and the stub
CD0 d0 0 15f
CD1 d1 0 15f
CD2 d2 0 15f
CD3 d3 0 15f
CD4 d4 0 15f
CD5 d5 0 15f
CD6 d6 0 15f
CD7 d7 0 15f
CD8 d8 0 15f
CD9 d9 0 15f
CD10 d10 0 15f
CD11 d11 0 15f
CD12 d12 0 15f
CD13 d13 0 15f
CD14 d14 0 15f
CD15 d15 0 15f
* one dfxtp_1 D input and the wire
CDOUT0 dout0 0 5f
CDOUT1 dout1 0 5f

* REFERENCE FLIP-FLOPS
* Two dfxtp_1 on the CLK pin, one whose Q rises and one whose Q falls, give the clock-to-output of the
* flip-flops that launch the inputs, which every hold time must stay under.
XREFRISE clk vddio 0 0 vddio vddio qrise sky130_fd_sc_hd__dfxtp_1
CQRISE qrise 0 10f
XREFFALL clk 0 0 0 vddio vddio qfall sky130_fd_sc_hd__dfxtp_1
CQFALL qfall 0 10f
.ic v(xreffall.a_891_413#)={vdd} v(xreffall.a_1059_315#)=0
.ic v(xrefrise.a_891_413#)=0 v(xrefrise.a_1059_315#)={vdd}

* The DOUT SR latches hold with both sense outputs high, so they are set here to keep the operating point
* off their metastable point.
.ic v(xio0.set)={vdd} v(xio0.reset)=0
.ic v(xio1.set)={vdd} v(xio1.reset)=0
.ic v(xio2.set)={vdd} v(xio2.reset)=0
.ic v(xio3.set)={vdd} v(xio3.reset)=0
.ic v(xio4.set)={vdd} v(xio4.reset)=0
.ic v(xio5.set)={vdd} v(xio5.reset)=0
.ic v(xio6.set)={vdd} v(xio6.reset)=0
.ic v(xio7.set)={vdd} v(xio7.reset)=0
.ic v(xio8.set)={vdd} v(xio8.reset)=0
.ic v(xio9.set)={vdd} v(xio9.reset)=0
.ic v(xio10.set)={vdd} v(xio10.reset)=0
.ic v(xio11.set)={vdd} v(xio11.reset)=0
.ic v(xio12.set)={vdd} v(xio12.reset)=0
.ic v(xio13.set)={vdd} v(xio13.reset)=0
.ic v(xio14.set)={vdd} v(xio14.reset)=0
.ic v(xio15.set)={vdd} v(xio15.reset)=0
