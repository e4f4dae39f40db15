Design review findings
======================

The plan was reviewed against the specification before any circuit was designed, and a second reading
of the plan added finding 10. Findings 11 to 20 come from a review of the first circuit (16 to 20 are its minor points), whose benches
were rerun at crossings outside the corner table, with one more wire estimate, and with inputs from
flip-flops. Findings 21 to 26 come from a review of the drawn slice and the whole specification, which read
the netlists and the slice's extraction, reran a slice at tt and tried the project from a clean clone. Each finding below has the case that failed, how serious it is, what was changed,
and the test or run in this project that covers it. The runs named here are benches and rows of the
sign-off configuration, and their latest figures are in the README results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Back-to-back writes with inputs launched 0.2 ns after CLK falls. Latches that opened on CLK low let
       the next word's DIN and address reach the row that was still being written, because WWL and WEN
       outlive the falling CLK edge by about 1 ns at ss.
     - serious
     - Every input latch, DIN included, is transparent only while NOT CLK AND NOT PCHB AND NOT WEN is
       high. PCHB falls only once RCLK and SAE are down after a read, and WEN only once WWL is down after a
       write.
     - ``checkerboard`` bench, which launches its inputs 0.2 ns after CLK falls through 32 back-to-back
       write pairs (rows ``checkerboard_tt`` and ``checkerboard``).
   * - 2
     - sf and fs taken the wrong way round. In this kit sf is fast NMOS with slow PMOS, so a delay set at
       sf leaves 65 to 105 mV of split at ss.
     - serious
     - fs is slow NMOS at 1.62 V, -40 C, high (least split, hardest write), sf is fast NMOS at 1.62 V, 85 C,
       low (most swing). The delay is set at fs and ss, the RWLB driver at ff.
     - The corner table of the locked limits, ``bitline_split`` and ``checkerboard`` at every corner.
   * - 3
     - RWLB released through NOT SAE, so the bitlines kept falling after the strobe and the swing at
       release reached 630 to 870 mV at ff and sf, into the clamp of unselected cells.
     - serious
     - An inner tap of the sense-enable delay ends the RWLB pulse one release delay before SAE, and the
       chain's timed edges are NMOS pull-downs loaded like a bitline.
     - ``bitline_split`` (``split_mv`` locked, ``split_same_mv`` held below 450 mV by the project row
       ``split_same``) at every corner.
   * - 4
     - Development time counted from RWLB at 50 %. At ss, -40 C the read device turns on only well below
       that, later still when the high storage node dips.
     - minor
     - Development starts when the read device turns on. The dip is bounded to 150 mV at ss and fs.
     - ``bitline_split.dip_mv`` under the project rows ``dip_slow`` (ss, fs) and ``dip`` (every corner).
   * - 5
     - CI time left out planted faults and undercounted the macro, whose checkerboard may take over
       20 minutes a run.
     - minor
     - Circuit faults go where short benches catch them. The checkerboard's CPU time at tt and ss is
       recorded.
     - CPU times in the README, from named runs.
   * - 6
     - Energy budget put a read and a write into one cycle and under-allotted the write.
     - minor
     - The budget is per cycle: 2.3 pJ a write, 1.5 pJ a read, 0.6 pJ overhead, about 56 uA on average.
     - Row ``supply_current`` (``checkerboard.idd_avg_ua``) at tt.
   * - 7
     - Standby estimate left out the RWLB drivers' off NMOS.
     - minor
     - The estimate counts the periphery. The stretch row gates nothing.
     - ``standby`` bench under the stretch row ``standby_current`` at ff.
   * - 8
     - A wrong reason was given for starting precharge after SAE falls.
     - minor
     - The reason was removed and the order kept.
     - None beyond the ``checkerboard`` bench.
   * - 9
     - With every unselected cell holding the opposite data, no unselected read device can clamp the
       falling bitline, so the locked split row cannot show the clamp.
     - minor
     - The split bench reads both backgrounds in one access: columns 0 to 7 with the opposite data,
       columns 8 to 15 with the same data.
     - ``bitline_split.split_same_mv`` under the row ``split_same`` at every corner.
   * - 10
     - A column slice extracted alone and repeated sixteen times has no capacitance to its neighbours.
       If RBLB of one column ran beside RBL of the next for 90 um at minimum spacing (about 8 fF), a word
       of all ones would pull each floating high RBLB down by about 20 % of the swing, so an extracted
       split of 140 mV would really be about 112 mV. The checkerboard cannot show it.
     - serious
     - The drawn slice runs a VDD or VSS line along both edges, outside RBL and RBLB, so no read bitline
       faces the next column's. The slice is not drawn yet.
     - The slice's edge lines are drawn (``layout/luzel_column.py``, checked by the DRC and LVS of
       ``signoff/luzel_column.toml``). ``make edge-coupling`` extracts three abutted slices and reads
       the middle one with all-ones data in its neighbours, outside CI. Its result is in the design notes
       (Layout, Neighbour coupling). On the final circuits the middle slice loses 12.8 to 16.4 mV of split,
       about twice the first drawing's loss, and the three-slice extraction puts 1.04 fF between its RBL
       and the left neighbour's RBLB (``make edge-coupling`` at commit 85dbe22, extracted, 26 December
       2026, 21:25 to 21:38 UTC).
   * - 11
     - At sf, 1.62 V, -40 C the read word-line pulse RCLKP was a 151 ps runt and RWLB15 stayed low for
       68 ps, and with the 14 fF wire estimate of RCLKP RWLB only fell to 0.78 V and the split was 1.4 mV.
       The pulse ended on an NMOS-timed edge, started through series PMOS and crossed five stages.
     - serious
     - RCLK and a release level REL, which rises with the delay's inner tap, run to every row driver as
       full edges, and each RWLB driver combines them with its row select, starting through series NMOS.
       Every control line across the array has its wire estimate, and the delay is set at sf, -40 C.
     - Project rows ``split_cold``, ``dip_cold``, ``dip_cold_slow_limit``, ``rwlb_low_cold`` and
       ``release_margin_cold`` (``bitline_split`` at sf and ff, -40 C), and ``rwlb_low`` and
       ``release_margin`` at every corner. ``make margin`` reruns the split with one delay load fewer.
   * - 12
     - The supply current was 117.2 uA at tt against 100 uA. WWL rose while the write bitline that the
       keeper restores was still at 0 V, so for about 0.5 ns the selected cells saw both write bitlines
       low and their pull-ups drove current through the pass gates.
     - serious
     - WWL rises only once the restored line is up, and the keeper and pull-down break before they make.
       The per-block supply split guides the rest. The row stays pending where it is still missed after
       the third recorded attempt.
     - Row ``supply_current`` (``checkerboard`` at tt) and ``make supply-split``. The attempts are in the
       design notes.
   * - 13
     - With CSB, WEB, ADDR and DIN from dfxtp_1 flip-flops on CLK rising, a pattern test read 265 of 384
       bits at tt and 197 of 384 at ff, 1.98 V, -40 C. The input latches stayed transparent for several
       gate delays after CLK rose, longer than the flip-flops' clock-to-output.
     - serious
     - The inputs are captured on CLK rising with a hold time below a dfxtp_1's clock-to-output at every
       corner, and held until the access has shut down.
     - Every macro bench launches its inputs from dfxtp_1 flip-flops on CLK rising (rows
       ``checkerboard_tt`` and ``checkerboard``, and the checkerboard at ff, -40 C in ``make crossings``).
   * - 14
     - The split was measured without its sign, so a read that pulled down the wrong bitline passed.
     - serious
     - The split is signed by the stored data, and a wrong-way split prints as negative.
     - Measurement test with the bitlines swapped (``tests/test_split.py``).
   * - 15
     - A macro-level run holds about 3.1 GB, and a clean-clone CI on 8 cores lost its tt checkerboard to
       the out-of-memory killer. The whole run cost 167 CPU minutes, which two cores could not finish in
       120 minutes once the rest of the specification is built.
     - serious
     - ``make test`` gives ``signoff run`` at most four jobs, the offset search bisects instead of
       stepping (about 3.5 s a sample instead of 30 s), the write bench no longer caps its step at
       5 ps (4 s a sample instead of 15 s), and the checkerboard holds its step at 100 ps only through
       the reads (22 CPU minutes a run instead of 35 on the extracted slice).
     - CPU minutes by bench, total CPU, peak memory and wall time, printed by ``.ci/run`` and recorded in
       the README.
   * - 16
     - Once SAE rises, both floating read bitlines fall by 250 to 370 mV and the split shrinks by 15 to
       20 % within 100 ps. The offset bench drives its inputs through 5 kOhm and cannot see this.
     - minor
     - The model takes the share of the split that the kickback removes before the latch decides, for
       each read direction, from a run of the extracted slice, and compares its split with the column's at
       SAE and at the decision.
     - ``model`` bench under the row ``model_agreement`` at every corner.
   * - 17
     - At ss, 1.98 V, SAE reaches 50 % only 57 ps after RWLB is back at 90 %.
     - minor
     - The margin is printed as a figure and held positive.
     - ``bitline_split.release_margin_ps`` under the project rows ``release_margin`` and
       ``release_margin_cold``, and at ss, 1.98 V in ``make crossings``.
   * - 18
     - 9.06 uA of standby current on the schematic, from 0.15 um PMOS in the decoder (349 um) and control
       (76 um), and 256 um of off RWLB-driver NMOS.
     - minor
     - The cell, write driver and data I/O use 0.18 um PMOS. One attempt on the decoder and control is
       recorded in the design notes. The stretch row gates nothing.
     - ``standby`` bench under the stretch row ``standby_current`` at ff.
   * - 19
     - "Far word, far bit" means nothing on a lumped schematic, where every row and column sees the same
       load.
     - minor
     - Every macro bench simulates the drawn slice's extraction in all sixteen columns, so each column
       carries its own bitline and row-line wiring, and the row lines carry their wire estimates.
     - ``read_access`` (the far word, every bit) and ``bitline_split`` on the extracted slice.
   * - 20
     - RBL sits about 30 mV above VDD before each read, from PCHB coupling through the precharge overlap.
     - minor
     - None, since it is harmless. On the extracted slice it is about 77 mV at tt, and the split is always
       taken as the difference of the two bitlines.
     - The model bench's column run, whose splits are differences of RBL and RBLB.
   * - 21
     - On a clean clone ``make sim`` stopped at once, because only ``make test`` drew the slice whose
       extraction every macro bench simulates.
     - serious
     - Every target that runs a macro bench draws the slice first.
     - ``tests/test_make.py`` (``make -n`` of each such target in a copy of the tracked files must draw the
       slice before it simulates), and a clean clone in which ``make sim`` printed 512 bits and its current.
   * - 22
     - 189.8 uA of supply current at tt on the extracted macro against 100 uA, because the drawn periphery
       spread over half of the slice and SAE, WEN and PCHB ran its height.
     - serious
     - The periphery redrawn in channels with the write driver at the array's edge, one inverter a side
       after the sense amplifier, a smaller write driver, precharge held through writes, the release
       inverse made once and the decoder's clocks split by the high predecode. The row is still missed and
       stays pending with its ledger (design notes, Supply current).
     - ``checkerboard`` under the row ``supply_current``, ``make supply-split-extracted`` and
       ``python3 -m measure.netcap`` for the ledger, and checkerboard runs of the extraction edited to the
       wiring aims (design notes, What the drawn slice can still give).
   * - 23
     - A stored 0 lost 26 % of its split between SAE and the decision and a stored 1 1.5 %, because the
       drawn tail coupled 1.27 fF to RBLB and 0.61 fF to RBL.
     - serious
     - The sense amplifier is drawn as a mirror image with its tail and common nodes symmetric to both
       read bitlines (tail 0.36 and 0.40 fF).
     - ``bitline_split.split_decision_0_mv`` and ``split_decision_1_mv`` at every corner, the smaller
       under the project row ``split_decision`` (at least 90 mV).
   * - 24
     - RBLB reached 2.02 V at tt during a write, pushed by the rising write bitline beside the floating read
       bitline.
     - serious
     - PCHB rises only for reads, so the read bitlines stay precharged through writes.
     - ``checkerboard.rbl_write_over_mv`` at every corner under the project row ``rbl_during_writes`` (at
       most 100 mV above VDD).
   * - 25
     - The macro netlist added 13 to 16 fF estimates to WWL, RWLB, PCHB, SAE and WEN, which the extracted
       slices already carry.
     - serious
     - Only wire outside the drawn slices keeps an estimate, the stub to the first slice among them.
     - The list of the macro's estimates with the wire each stands for (design notes, Control and decoder
       for the supply current), checked against ``cells/make_array.py`` by ``make check-generated``.
   * - 26
     - An integrator could not time or place the macro: no energy per access, no leakage at tt, no timing
       checks in the behavioural model, a failure rate far beyond its samples, no layout, LEF or Liberty.
     - minor
     - The datasheet gives the energy of a read and of a write, the leakage at tt and ff and the model's
       margin in sigma. rtl/luzel.sv checks setup and hold of every input against CLK rising and makes the
       access unknown on a violation. The macro's layout, LEF and Liberty are later work.
     - ``checkerboard.read_energy_pj`` and ``write_energy_pj``, ``standby`` at tt and ff, and the late-input
       cases of the ``march`` bench.
   * - 27
     - Writes at ss, 85 C and sf failed with CLK from a clkbuf_4 and every input at the timing table's setup,
       bisected under a 1.3 to 2.8 ns CLK edge.
     - serious
     - Setups stated for slow edges only.
     - ``make timing``, slow edges only.
