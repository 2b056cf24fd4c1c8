* thawband THD tone, shared by thd_40k and thd_200k

* tone in series with the ac source
* The tone's amplitude (V), frequency (kHz) and rise (cycles) are node voltages,
* so that the control block can set them with alter and no reset.
* The tone rises under a raised cosine, over five cycles unless the control block
* sets another count, to soften its start.
vtoneamp toneamp 0 dc 0
vtonefreq tonefreq 0 dc 0
vtonerise tonerise 0 dc 5
btone drive sig v = v(toneamp) * 0.5 * (1 - cos(3.14159265358979 * min(1, time * 1e3 * v(tonefreq) / v(tonerise))))
+ * sin(2 * 3.14159265358979 * 1e3 * v(tonefreq) * time)
vsig sig 0 dc 0 ac 1

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* whether the gain stage is on
set stage = "$&stage_on"

* find f0 from the in pin
ac dec 200 $&sweep_start $&sweep_stop
let gain = db(v(bp) / v(in))
let drive = db(v(bp) / v(drive))
let points = length(gain)
let top = 0
let index = 1
while index < points
  if gain[index] > gain[top]
    let top = index
  end
  let index = index + 1
end
let found = 1
if top < 1
  echo "Error: the peak is at the low end of the sweep"
  let found = 0
end
if top > points - 2
  echo "Error: the peak is at the high end of the sweep"
  let found = 0
end

if found > 0
  * refine f0 by a parabola in log f, then round it to whole hertz
  let below = gain[top - 1]
  let above = gain[top + 1]
  let shift = 0.5 * (below - above) / (below - 2 * gain[top] + above)
  let step = ln(real(frequency[top + 1]) / real(frequency[top]))
  let ftone = floor(real(frequency[top]) * exp(shift * step) + 0.5)
  let shift = ln(ftone / real(frequency[top])) / step
  set ftone = "$&ftone"

  * source amplitude for 0.1 V peak at bp, from a parabola through the gain from the drive
  let slope = (drive[top + 1] - drive[top - 1]) / 2
  let curve = (drive[top + 1] - 2 * drive[top] + drive[top - 1]) / 2
  let amplitude = 0.1 / 10 ^ ((drive[top] + slope * shift + curve * shift * shift) / 20)
  let fkhz = ftone / 1e3
  alter vtoneamp dc = $&amplitude
  alter vtonefreq dc = $&fkhz

  * settle through the transducer, then keep the last 12 cycles
  * With the stage on, the run is kept from its start, whose first point is the
  * operating point with the tone still at zero.
  let tstep = 1 / $ftone / 100
  let tstart = settle_time
  if $stage > 0
    let tstart = 0
  end
  let tstop = settle_time + 12 / $ftone
  set tstop = "$&tstop"
  tran $&tstep $tstop $&tstart $&tstep
  wrdata tran.txt v(in) v(bp)
  echo "frequency" > tone.txt
  echo "$ftone" >> tone.txt

  * shift of amp's average under the tone over the last 10 cycles from its rest, with the stage on
  if $stage > 0
    * The tone's vectors belong to the ac plot, so the window is taken from strings.
    let tfrom = $tstop - 10 / $ftone
    let output = v(xdut.amp) - v(vcm)
    let rest = output[0]
    let amp_average = 10
    meas tran amp_average avg output from=$&tfrom to=$tstop
    if amp_average > 5
      echo "Error: amp's average under the tone was not taken"
      quit 1
    end
    let shift_mv = (amp_average - rest) * 1e3
    echo "amp_shift_mv = $&shift_mv"
  end
end
.endc
