Thawband supply current in power-down
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* every mode that power-down must override: 200 kHz range, code 8, gain 24 dB, notch on
vrange rangeset 0 {vdd}
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k
vgain1 gainset1 0 {vdd}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd}
rgain0 gainset0 gain0 1k
vnotch notchset 0 {vdd}
rnotch notchset notch_en 1k

* power-down pin high
vpd pdset 0 {vdd}
rpd pdset pd 1k

* transducer with the source at rest
c0 in 0 1n
r1 in motional1 400
l1 motional1 motional2 3.183m
cm motional2 sig 198.9p
vsig sig 0 dc 0

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
op
let idd = -i(vdd) * 1e9
echo "pd_idd_na = $&idd"
* the tail line's diode, which carries the reference current that every tail copies
let iref = @n.xdut.xbias.xmnt.nsg13_hv_nmos[ids] * 1e9
echo "pd_tail_line_na = $&iref"
let notchv = (v(notch) - v(vcm)) * 1e3
echo "pd_notch_mv = $&notchv"
.endc
.end
