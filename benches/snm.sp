mrf cell hold static noise margin

* OPTIONS
.option method=gear

* PARAMETERS
.param rforce=1 rsrc=1k step=2m
.csparam vdd_sweep={vdd}
.csparam rforce={rforce}
.csparam step={step}

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vhigh high 0 {vdd}

* Hold as in a row that no port writes: write wordlines low, selects high, read wordlines low,
* bitlines precharged, write data at 0 and its complement at vdd.
rwwl_a low wwl_a {rsrc}
rwwl_b low wwl_b {rsrc}
rwwl_a_n high wwl_a_n {rsrc}
rwwl_b_n high wwl_b_n {rsrc}
rrwl_a low rwl_a {rsrc}
rrwl_b low rwl_b {rsrc}
rwd_a low wd_a {rsrc}
rwd_b low wd_b {rsrc}
rwd_a_n high wd_a_n {rsrc}
rwd_b_n high wd_b_n {rsrc}
rrbl_a high rbl_a {rsrc}
rrbl_b high rbl_b {rsrc}

* One storage node at a time is forced through its resistor while the other is read, so the
* cell itself stays intact. The idle resistor is opened to 1 TOhm.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q xcell.q {rforce}
rforce_qb force_qb xcell.qb 1e12

* DEVICE UNDER TEST
xcell wwl_a wwl_a_n wd_a wd_a_n rwl_a rbl_a wwl_b wwl_b_n wd_b wd_b_n rwl_b rbl_b vdd vss mrf_cell

* PROBES
.save v(xcell.q) v(xcell.qb)

* CONTROL
.control
dc vforce_q 0 $&vdd_sweep $&step
wrdata snm_q.txt v(xcell.q) v(xcell.qb)
alter rforce_q = 1e12
alter rforce_qb = $&rforce
dc vforce_qb 0 $&vdd_sweep $&step
wrdata snm_qb.txt v(xcell.qb) v(xcell.q)
.endc
.end
