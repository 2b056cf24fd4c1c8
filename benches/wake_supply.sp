Thawband 24 dB tone after a supply ramp with the pins tied
.include netlist/thawband.sp
.include benches/wake.inc

* supply ramp of 10 us, gain read until 0.5 ms after it, goal 0.3 ms
.param on=1
.param ramp=10u
.csparam tevent={ramp}
.csparam tcheck={ramp + 0.5m}
.csparam tgoal={ramp + 0.3m}

* supply and common mode
vdd vdd 0 pwl(0 {vdd*on} {ramp} {vdd})
vmid mid 0 pwl(0 {vdd/2*on} {ramp} {vdd/2})
rvcm mid vcm 200

* power-down pin tied low
rpd pd 0 1k
.end
