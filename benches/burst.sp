Thawband 40 kHz tone burst after power-up
.include netlist/thawband.sp

* burst of 40 cycles at 40 kHz, 0.5 ms after the end of the supply ramp
* The amplitude gives about 200 mVpp at bp at tt.
.param ramp=10u
.param ftone=40k
.param tstart={ramp + 0.5m}
.param tstop={tstart + 40 / ftone}
.param amplitude=0.118

* supply and common mode
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
rvcm mid vcm 200

* range and trim pins, 40 kHz range at code 8
vrange rangeset 0 0
rrange rangeset range 1k
vtrim3 trimset3 0 pwl(0 0 {ramp} {vdd})
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k

* gain pins, stage bypassed
vgain1 gainset1 0 0
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 0
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 drive 198.9p

* burst as two tones in series, the second cancelling the first after 40 cycles
vsig drive stop sin(0 {amplitude} {ftone} {tstart})
vsigstop stop 0 sin(0 {-amplitude} {ftone} {tstop})

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

* step limit for the first 40 us
* This pulse train on a node of its own sets a breakpoint every 40 ns, which keeps
* the step at 16 ns or less while the OTAs slew after power-up. Larger steps stopped
* ngspice with 'timestep too small' while the mirror units still had drain switches;
* the limit was kept after they moved to gate switches.
vsteps steps 0 pulse(0 1 0 40n 40n 40n 160n 250)

.options rshunt=1e12 method=gear reltol=1e-4 noinit
.save v(in) v(vcm) v(bp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the burst timing back from its sources
let burst = @vsig[sin]
let ending = @vsigstop[sin]
let ftone = burst[2]
let tstart = burst[3]
let tstop = ending[3]
let tmax = 1 / ftone / 100
let tend = tstop + 2 / ftone
set ftone = "$&ftone"
set tstart = "$&tstart"
set tstop = "$&tstop"
set tend = "$&tend"

* run two cycles past the burst at 100 steps a cycle
echo "burst from $tstart s to $tstop s at $ftone Hz"
tran $&tmax $tend 0 $&tmax
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tend) > 1n
  echo "Error: the burst run stopped at $&tlast s"
  quit 1
end

wrdata burst_tran.txt v(in) v(vcm) v(bp)
echo "start stop frequency" > burst_timing.txt
echo "$tstart $tstop $ftone" >> burst_timing.txt
.endc
.end
