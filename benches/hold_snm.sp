* hold SNM butterfly of one bit cell

* cell in hold
vsupply vdd 0 {vdd}
vbitline bl 0 {vdd}
vcut wwlb 0 {vdd}
vwrite wwl 0 0
vread rwl 0 0
xcell bl wwl wwlb rwl vdd 0 bitcell

* forcing sources, each joined through a resistor that is switched between 1 ohm and 1 Tohm
* with alter, so that the idle source loads its node by picoamperes only
vforceq fq 0 0
rforceq fq xcell.q 1
vforceqb fqb 0 0
rforceqb fqb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* find the supply and sweep 50 mV past both rails
op
let top = v(vdd) + 0.05
set top = $&top
set bottom = -0.05

* force Q and read QB
dc vforceq $bottom $top 0.002
wrdata butterfly_q.dat v(xcell.q) v(xcell.qb)

* force QB and read Q
alter rforceq 1e12
alter rforceqb 1
dc vforceqb $bottom $top 0.002
wrdata butterfly_qb.dat v(xcell.qb) v(xcell.q)
.endc
.end
