Thawband gain stage loop gain and phase margin
.include netlist/thawband_lna.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* bias generator at code 8
vtrim3 trim3 0 {vdd}
xbias trim3 0 0 0 0 vdd ntail ptail pfold ncas pcas vdd 0 thawband_bias

* gain pins, levels scaled by vdd so that alter can set them
egain1 gainset1 0 vdd 0 0
rgain1 gainset1 gain1 1k
egain0 gainset0 0 vdd 0 1
rgain0 gainset0 gain0 1k

* transducer, quiet, and the filter's input resistor
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 0 198.9p
xrin in vcm 0 rppd w=1u l=116.3u b=0

* amplifier and network, with the loop broken between fb and the inverting input
* Middlebrook's double injection: vinject in series, iinject into the amplifier
* side, one at a time. Both carry no DC, so the stage's DC path still closes the loop.
xamp in fbamp amp pbias ntail en enb hold vdd 0 thawband_lna_amp
xnet in amp fbnet vcm pbias ntail gain1 gain0 vdd 0 en enb hold vdd 0 thawband_lna_net
vinject fbamp fbnet dc 0 ac 0
iinject 0 fbamp dc 0 ac 0
camp amp 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

foreach setting 01 10 11
  * set the gain pins
  if $setting eq 01
    alter egain1 gain = 0
    alter egain0 gain = 1
  end
  if $setting eq 10
    alter egain1 gain = 1
    alter egain0 gain = 0
  end
  if $setting eq 11
    alter egain1 gain = 1
    alter egain0 gain = 1
  end

  * check the operating point
  op
  let offset_mv = 1000 * (v(amp) - v(vcm))
  if abs(offset_mv) > 100
    echo "Error: setting $setting missed its operating point, amp at $&offset_mv mV from vcm"
    set failed = 1
  end

  * voltage injection
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 50 1k 100meg
  let tv = -v(fbnet) / v(fbamp)
  set voltageplot = $curplot

  * current injection
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 50 1k 100meg
  let ti = i(vinject) / (1 - i(vinject))
  let tv = {$voltageplot}.tv

  * loop gain, its unity crossing and phase margin
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let loopphase = 180 / pi * cph(loop)
  * A failed meas leaves these values, which mark the miss.
  let funity = -1
  let phunity = 1000
  meas ac funity when loopdb=0 fall=last
  meas ac phunity find loopphase when loopdb=0 fall=last
  if funity < 0 or phunity > 999
    echo "Error: setting $setting has no unity crossing"
    set failed = 1
  end
  let pm = 180 + phunity
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "pm_deg = $&pm"
  if $setting eq 11
    let funity_mhz = funity / 1meg
    echo "loop_unity_mhz = $&funity_mhz"
  end
  alter vinject ac = 0
  alter iinject ac = 0
end

if $failed eq 1
  echo "Error: a loop run failed its checks"
  quit 1
end
.endc
.end
