* thawband wake-up tone at 24 dB with the notch on, shared by wake_pd, wake_supply and wake_vcm
* The deck sets vdd, vcm and pd, the parameter on, and with .csparam the event time
* tevent, the end of the judged window tcheck and the end of the goal window tgoal
* (0 for none). With on=1 every source starts at its final value, for the ac run.

* tone through the transducer, about 200 mVpp at bp at tt
.param ftone=40k
.param amplitude=7m

* range, trim, gain, notch and blank pins tied to the supply or vss
* 40 kHz range at code 8, 24 dB, notch on
rrange range 0 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rgain1 gain1 vdd 1k
rgain0 gain0 vdd 1k
rnotch notch_en vdd 1k
rblank blank 0 1k

* transducer, 40 kHz values
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 drive 198.9p
vsig drive 0 dc 0 ac 1 sin(0 {amplitude} {ftone} 0)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd blank thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4 trtol=1
.save v(in) v(bp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton alone for every operating point
* ngspice otherwise falls back to a transient operating point when gmin and source
* stepping fail, and says so only in its log.
optran 1 1 1 0 0 0

* read the timing back
let tone = @vsig[sin]
let ftone = tone[2]
* The step limit is 50 points a cycle. The power-up stopped with 'timestep too small'
* at fast_hot and ss_bcs_hot at 0.25 us, and finishes at 0.5 us under trtol=1.
let tmax = 1 / ftone / 50
let tstop = tcheck
if tgoal > tcheck
  let tstop = tgoal
end
set ftone = "$&ftone"
set tevent = "$&tevent"
set tcheck = "$&tcheck"
set tgoal = "$&tgoal"
set tstop = "$&tstop"
set tmax = "$&tmax"

* small-signal gain from in to bp at the tone, every source at its final value
* The reference comes from the same corner's ac run, as in the overload bench, so the
* untrimmed f0 of each corner cancels and no run has to wait for the steady state.
ac lin 1 $ftone $ftone
strcmp unchanged $curplot const
if $unchanged eq 0
  echo "Error: Newton found no operating point for the ac run"
  quit 1
end
let reference = db(v(bp) / v(in))
set reference = "$&reference"
echo "small-signal gain from in to bp at $ftone Hz: $reference dB"

* run from power-off or power-down through the event
alterparam on = 0
reset
set previous = $curplot
echo "event at $tevent s, gain read until $tcheck s"
tran $tmax $tstop 0 $tmax
strcmp unchanged $curplot $previous
if $unchanged eq 0
  echo "Error: the transient run did not start"
  quit 1
end
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tstop) > 1n
  echo "Error: the run stopped at $&tlast s"
  quit 1
end

* bp swing over the last two cycles
let late = time ge ($tstop - 2 / $ftone)
let swing = vecmax(v(bp) * late - 10 * (1 - late)) - vecmin(v(bp) * late + 10 * (1 - late))
let swing_mv = swing * 1e3
echo "bp_mvpp = $&swing_mv"

* windows of 10 cycles against the small-signal gain, the judged one first
wrdata tran.txt v(in) v(bp)
echo "end frequency cycles reference_db" > windows.txt
echo "$tcheck $ftone 10 $reference" >> windows.txt
if $tgoal > 0
  echo "$tgoal $ftone 10 $reference" >> windows.txt
end
.endc
