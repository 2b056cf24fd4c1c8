Thawband notch distortion at 4 f0 in both ranges
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins, 40 kHz range at code 8
erange rangeset 0 vdd 0 0
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k

* gain pins, stage bypassed; notch on, power-down off
vgain1 gainset1 0 0
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 0
rgain0 gainset0 gain0 1k
vnotch notchset 0 {vdd}
rnotch notchset notch_en 1k

* tone on the input pin, riding on vcm
* A tone at 4 f0 lies far from the transducer's resonance, which would pass little of
* it, so the pin is driven directly. The amplitude (V) and frequency (kHz) are node
* voltages, so that the control block sets them with alter; the tone rises over
* five cycles under a raised cosine.
vtoneamp toneamp 0 dc 0
vtonefreq tonefreq 0 dc 0
vsig sig vcm dc 0 ac 1
btone in sig v = v(toneamp) * 0.5 * (1 - cos(3.14159265358979 * min(1, time * 1e3 * v(tonefreq) / 5)))
+ * sin(2 * 3.14159265358979 * 1e3 * v(tonefreq) * time)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set failed = 0

foreach label 40k 200k
  if $label eq 40k
    set start = 20k
    set stop = 90k
    set settle = 0.08e-3
  else
    alter erange gain = 1
    set start = 100k
    set stop = 450k
    set settle = 0.015e-3
  end

  * find f0 as the peak of bp, and put the tone at 4 f0 in whole hertz
  ac dec 200 $start $stop
  let gain = mag(v(bp))
  let points = length(gain)
  let top = 0
  let index = 1
  while index < points
    if gain[index] > gain[top]
      let top = index
    end
    let index = index + 1
  end
  if top < 1
    echo "Error: $label peak of bp at the low end of the sweep"
    set failed = 1
    continue
  end
  if top > points - 2
    echo "Error: $label peak of bp at the high end of the sweep"
    set failed = 1
    continue
  end
  let ftone = floor(4 * real(frequency[top]) + 0.5)
  set ftone = "$&ftone"

  * amplitude for 0.1 V peak at notch, from the notch's gain at the tone
  ac lin 1 $ftone $ftone
  let level = mag(v(notch))
  let amplitude = 0.1 / level
  let fkhz = $ftone / 1e3
  alter vtoneamp dc = $&amplitude
  alter vtonefreq dc = $&fkhz

  * settle for five of the filter's time constants, then keep the last 12 cycles
  let tstep = 1 / $ftone / 64
  let tstop = $settle + 12 / $ftone
  set tstopvalue = "$&tstop"
  tran $&tstep $&tstop $settle $&tstep
  let last = length(time) - 1
  let tlast = time[last]
  if abs(tlast - $tstopvalue) > 1n
    echo "Error: $label run stopped at $&tlast s"
    set failed = 1
    continue
  end
  let vin = v(in) - v(vcm)
  let vnotch = v(notch) - v(vcm)
  set tranfile = notch_tran_{$label}.txt
  set tonefile = notch_tone_{$label}.txt
  wrdata $tranfile vin vnotch
  echo "frequency" > $tonefile
  echo "$ftone" >> $tonefile
end

if $failed > 0
  echo "Error: a notch distortion run failed"
  quit 1
end
.endc
.end
