Thawband 24 dB tone after vcm arrives late
.include netlist/thawband.sp
.include benches/wake.inc

* supply ramp of 10 us, vcm held at 0 V for 0.5 ms more and then raised in 10 us,
* gain read until 0.5 ms after vcm, goal 0.3 ms
.param on=1
.param ramp=10u
.param tvcm={ramp + 0.5m}
.csparam tevent={tvcm + 10u}
.csparam tcheck={tvcm + 10u + 0.5m}
.csparam tgoal={tvcm + 10u + 0.3m}

* supply and common mode
vdd vdd 0 pwl(0 {vdd*on} {ramp} {vdd})
vmid mid 0 pwl(0 {vdd/2*on} {tvcm} {vdd/2*on} {tvcm + 10u} {vdd/2})
rvcm mid vcm 200

* power-down pin tied low
rpd pd 0 1k
.end
