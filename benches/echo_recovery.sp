Thawband echo recovery after a blanked transmit burst at 24 dB
.include netlist/thawband.sp

* echo of 1 mVpp throughout, burst of 20 cycles at 1.4 Vpp from 50 us, with blank
* high over the burst, and the echo's gain read over 4 cycles ending 0.2 ms after it
.param ftone=40k
.param tburst=50u
.param tquiet={tburst + 20/ftone}
.csparam tcheck={tburst + 20/ftone + 0.2m}

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range, trim, gain, notch and power-down pins tied to the supply or vss
* 40 kHz range at code 8, 24 dB
rrange range 0 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rgain1 gain1 vdd 1k
rgain0 gain0 vdd 1k
rnotch notch_en 0 1k
rpd pd 0 1k

* blank pin, raised 1 us ahead of the burst and lowered at its end, 10 ns edges
vblank blankset 0 pwl(0 0 {tburst - 1u} 0 {tburst - 1u + 10n} {vdd} {tquiet} {vdd} {tquiet + 10n} 0)
rblank blankset blank 1k

* echo and burst in series from mid, as in the overload bench
vecho in burst dc 0 ac 1 sin(0 0.5m {ftone})
vburston burst burstoff sin(0 0.7 {ftone} {tburst})
vburstoff burstoff mid sin(0 -0.7 {ftone} {tquiet})

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd blank thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4 trtol=1
.save v(in) v(bp) v(xdut.amp) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton alone for every operating point
* ngspice otherwise falls back to a transient operating point when gmin and source
* stepping fail, and says so only in its log.
optran 1 1 1 0 0 0

* read the timing back
let echo = @vecho[sin]
let ending = @vburstoff[sin]
let ftone = echo[2]
let tquiet = ending[3]
let tstart = tcheck - 4 / ftone
set ftone = "$&ftone"
set tquiet = "$&tquiet"
set tcheck = "$&tcheck"
set tstart = "$&tstart"

* small-signal gain from in to bp at the echo
ac lin 1 $ftone $ftone
strcmp unchanged $curplot const
if $unchanged eq 0
  echo "Error: Newton found no operating point for the ac run"
  quit 1
end
let reference = db(v(bp) / v(in))
set reference = "$&reference"
echo "small-signal gain from in to bp at $ftone Hz: $reference dB"

* run through the burst
* The step limit is 0.5 us under trtol=1. Without trtol the burst's start stopped the run
* with 'timestep too small' at vcm at tt, slow_cold and ss_bcs_hot, even at 0.25 us.
set previous = $curplot
echo "burst ends at $tquiet s, echo read until $tcheck s"
tran 0.5u $tcheck 0 0.5u
strcmp unchanged $curplot $previous
if $unchanged eq 0
  echo "Error: the transient run did not start"
  quit 1
end
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tcheck) > 1n
  echo "Error: the run stopped at $&tlast s"
  quit 1
end

* amp against vcm where the window starts
let output = v(xdut.amp) - v(vcm)
let amp_start = 10
meas tran amp_start find output at=$tstart
if amp_start > 5
  echo "Error: amp was not read at $tstart s"
  quit 1
end
let start_mv = amp_start * 1e3
echo "amp_start_mv = $&start_mv"

* window of 4 cycles against the small-signal gain
wrdata tran.txt v(in) v(bp)
echo "end frequency cycles reference_db" > windows.txt
echo "$tcheck $ftone 4 $reference" >> windows.txt
.endc
.end
