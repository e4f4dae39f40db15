luzel butterfly hold SNM of one cell

.param vdd=1.8
.param mc_mm_switch=1

* HOLD BIAS
VDD vdd 0 {vdd}
VWWL wwl 0 0
XCELL wwl vdd vdd vdd vdd vdd vdd 0 luzel_bitcell

* STORAGE NODE FORCING
* Each sweep drives one storage node through 1 mOhm and leaves the other free behind 1 TOhm.
* Both sweeps then see the same mismatch draw, which two separate cells would not.
RQ xcell.q forceq 1m
VQ forceq 0 0
RQB xcell.qb forceqb 1e12
VQB forceqb 0 0
.csparam supply={vdd}

.control
save v(xcell.q) v(xcell.qb)
set wr_singlescale
set wr_vecnames

dc VQ 0 $&supply 5m
wrdata butterfly_q.txt v(xcell.qb)

alter RQ 1e12
alter RQB 1m
dc VQB 0 $&supply 5m
wrdata butterfly_qb.txt v(xcell.q)
.endc
.end
