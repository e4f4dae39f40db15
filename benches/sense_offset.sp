luzel sense amplifier input offset, bisection after either previous decision

.param mc_mm_switch=1
.param period=3.5n
.param vcm={vdd-0.1}

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* TWO-DECISION INPUT
* The first SAE pulse decides a large input of known sign and the second the input under test, so every
* test decision follows a known previous one. A bias that follows the last decision shows as a gap
* between the search after a 0 and the search after a 1.
VFIRST first 0 DC 0
VTEST test 0 DC 0
BDIFF vdiff 0 V = v(first) + (v(test) - v(first)) * min(max((time - {period}) / 100p, 0), 1)
BSRCP srcp 0 V = {vcm} + 0.5*v(vdiff)
BSRCN srcn 0 V = {vcm} - 0.5*v(vdiff)
RSRCP srcp rbl 5k  $ source impedance, 0.2 ns with the bitline
RSRCN srcn rblb 5k

* BITLINE LOADS
CRBL rbl 0 30f    $ RBL metal and 16 read drains
CRBLB rblb 0 30f  $ RBLB metal and 16 read drains
XPCH pchb rbl rblb vdd luzel_precharge

* CONTROLS
* Precharge and equalise before each decision to clear the kickback, then let the sources settle for 5 RC.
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
* The data I/O's SR latch is built of NOR gates, since the outputs sit low between reads, and each output
* drives the inner PMOS of its stack (input B of nor2_1).
XNSET reset outn 0 0 vddl vddl set sky130_fd_sc_hd__nor2_1
XNRST set outp 0 0 vddl vddl reset sky130_fd_sc_hd__nor2_1

* Tighter reltol because at the default the crossing moved by over 1 mV with the time steps.
.options reltol=1e-4
.save v(outp) v(outn)
.csparam supply={vdd}

.control
* SEARCH
* Both ends of the range first, then eight halvings of the 120 mV range down to 0.47 mV. The decision is
* read late in each SAE pulse, and the table keeps every decision for the measurement to check.
let span = 0.06
echo "first_mv first_outp first_outn test_mv outp outn vdd" > decisions.txt
foreach previous -1 1
  let first = $previous * span
  let low = -span
  let high = span
  let step = 0
  repeat 10
    if step eq 0
      let input = low
    else
      if step eq 1
        let input = high
      else
        let input = (low + high) / 2
      end
    end
    alter vfirst dc = first
    alter vtest dc = input
    tran 0.1n 7n
    meas tran first_outp find v(outp) at=3.0n
    meas tran first_outn find v(outn) at=3.0n
    meas tran test_outp find v(outp) at=6.5n
    meas tran test_outn find v(outn) at=6.5n
    let first_mv = 1000 * first
    let test_mv = 1000 * input
    echo "$&first_mv $&first_outp $&first_outn $&test_mv $&test_outp $&test_outn $&supply" >> decisions.txt
    if step gt 1
      if test_outp gt test_outn
        let high = input
      else
        let low = input
      end
    end
    let step = step + 1
  end
end
.endc

.end
