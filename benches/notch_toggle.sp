Thawband notch_en change while powered
.include netlist/thawband.sp

* notch_en edges, 0 to 1 and back
.param rise=60u fall=160u

* supply and common mode, from the operating point at full supply
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* notch_en with 10 ns edges, 40 kHz range at code 8, stage bypassed
vnotch notchset 0 pwl(0 0 {rise} 0 {rise + 10n} {vdd} {fall} {vdd} {fall + 10n} 0)
rnotch notchset notch_en 1k
rrange range 0 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rgain1 gain1 0 1k
rgain0 gain0 0 1k

* transducer, 40 kHz values, with a tone of about 100 mVpp at bp at tt
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 drive 198.9p
vsig drive 0 sin(0 50m 40k 0)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

* The run stopped with 'timestep too small' 2 us after the turn-on at slow_cold under
* the default truncation error, so the step control is tightened as in the wake decks.
.options rshunt=1e12 method=gear reltol=1e-4 noinit trtol=1
.save v(bp) i(vdd)

.control
set num_threads=1

* read the edges and the tone back from their sources
let edges = @vnotch[pwl]
let tone = @vsig[sin]
let rise = edges[2]
let fall = edges[6]
let cycle = 1 / tone[2]
let tend = fall + 4 * cycle
set rise = "$&rise"
set fall = "$&fall"
set cycle = "$&cycle"
set tend = "$&tend"

* supply current through both edges with the tone running, 50 points a cycle
echo "notch_en up at $rise s, down at $fall s, run to $tend s"
tran 0.5u $tend 0 0.5u
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tend) > 1n
  echo "Error: the tone run stopped at $&tlast s"
  quit 1
end

* supply current over 5 us at 20 us after each edge, against the settled current
* over the three whole cycles that end at the next edge or at the end of the run
let supply = -i(vdd)
let early_up = 0
let early_down = 0
let settled_up = 0
let settled_down = 0
let from = $rise + 17.5u
let to = $rise + 22.5u
meas tran early_up avg supply from=$&from to=$&to
let from = $fall - 3 * $cycle
meas tran settled_up avg supply from=$&from to=$fall
let from = $fall + 17.5u
let to = $fall + 22.5u
meas tran early_down avg supply from=$&from to=$&to
let from = $tend - 3 * $cycle
meas tran settled_down avg supply from=$&from to=$tend
if settled_up le 0 or settled_down le 0
  echo "Error: a settled supply current was not taken"
  quit 1
end
let step_up = 100 * abs(early_up - settled_up) / settled_up
let step_down = 100 * abs(early_down - settled_down) / settled_down
let bias_step = max(step_up, step_down)
let idd_on = settled_up * 1e6
let idd_off = settled_down * 1e6
echo "idd_notch_on_ua = $&idd_on"
echo "idd_notch_off_ua = $&idd_off"
echo "bias_step_pct = $&bias_step"

* bp's glitch without the tone: its largest move within 20 us of each edge
alter @vsig[sin] = [ 0 0 40k 0 ]
tran 0.5u $tend 0 0.5u
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tend) > 1n
  echo "Error: the quiet run stopped at $&tlast s"
  quit 1
end
let glitch = 0
foreach edge $rise $fall
  let before = 0
  let highest = 0
  let lowest = 0
  let from = $edge - 10u
  let to = $edge + 20u
  meas tran before avg v(bp) from=$&from to=$edge
  meas tran highest max v(bp) from=$edge to=$&to
  meas tran lowest min v(bp) from=$edge to=$&to
  let glitch = max(glitch, max(highest - before, before - lowest))
end
let glitch_mv = glitch * 1e3
echo "bp_glitch_mv = $&glitch_mv"
.endc
.end
