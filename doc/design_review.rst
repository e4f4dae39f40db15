Design review findings
======================

The plan was reviewed against the specification before any circuit was designed, and a second reading
of the plan added finding 10. Each finding below has the case that failed, how serious it is, what was changed,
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
     - Every input latch, DIN included, is transparent only while LATEN = NOT CLK AND NOT PCHB is high, and
       PCHB falls only once WWL, WEN, RCLK and SAE are down.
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
     - Pending item ``column_edge_shield``. Once drawn, three abutted slices are extracted and the middle
       one is read with all-ones data in its neighbours.
