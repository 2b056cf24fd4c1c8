Thawband 40 kHz tone passed after power-down is released
.include netlist/thawband.sp

* power-down released at 0.1 ms with the tone running throughout, and the gain
* read over the 10 cycles that end 0.5 ms later
* The amplitude gives about 200 mVpp at bp at tt, as in the burst bench.
.param tpd=0.1m
.param ftone=40k
.param amplitude=0.118

* supply and common mode, at full value from the start
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins, 40 kHz range at code 8
vrange rangeset 0 0
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k

* gain pins, stage bypassed; notch off
vgain1 gainset1 0 0
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 0
rgain0 gainset0 gain0 1k
vnotch notchset 0 0
rnotch notchset notch_en 1k

* power-down pin, high until tpd, with a 10 ns edge
vpd pdset 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
rpd pdset pd 1k

* transducer, 40 kHz values, and the tone
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 drive 198.9p
vsig drive 0 sin(0 {amplitude} {ftone} 0)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

* step limit for the first 40 us after the release, while the OTAs slew, as in the burst bench
vsteps steps 0 pulse(0 1 {tpd} 40n 40n 40n 160n 250)

.options rshunt=1e12 method=gear reltol=1e-4 noinit
.save v(in) v(bp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the timing back from the sources
let edge = @vpd[pwl]
let tone = @vsig[sin]
let ftone = tone[2]
let tpd = edge[2]
let tcheck = tpd + 0.5m
let tmax = 1 / ftone / 100
set ftone = "$&ftone"
set tpd = "$&tpd"
set tcheck = "$&tcheck"

echo "power-down released at $tpd s, gain read until $tcheck s at $ftone Hz"
tran $&tmax $tcheck 0 $&tmax
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tcheck) > 1n
  echo "Error: the run stopped at $&tlast s"
  quit 1
end

* one window of 10 cycles ending 0.5 ms after the release, against 0 dB
wrdata tran.txt v(in) v(bp)
echo "end frequency cycles reference_db" > windows.txt
echo "$tcheck $ftone 10 0" >> windows.txt
.endc
.end
