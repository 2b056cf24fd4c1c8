Thawband 24 dB tone after power-down is released
.include netlist/thawband.sp
.include benches/wake.inc

* power-down released at 0.2 ms with a 10 ns edge, gain read until 0.3 ms later
* The tone starts with the run, so that the transducer has rung up by the release.
.param on=1
.param tpd=0.2m
.csparam tevent={tpd}
.csparam tcheck={tpd + 0.3m}
.csparam tgoal=0

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* power-down pin
vpd pdset 0 pwl(0 {vdd*(1 - on)} {tpd} {vdd*(1 - on)} {tpd + 10n} 0)
rpd pdset pd 1k
.end
