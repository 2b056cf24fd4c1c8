Thawband bias start-up from power-off

* ramp time, trim code bits, on-state run and power-down, set by the control block
.param ramp=10u
.param bit3=1 bit2=0 bit1=0 bit0=0
.param on=0
.param pdon=0 pdfall=10u

* supply, with the unit OTA on its own meter
* With on=1 every source starts at its final value instead of ramping from 0.
vdd vdd 0 pwl(0 {vdd*on} {ramp} {vdd})
vota vdd vddota 0

* common mode
vmid mid 0 pwl(0 {vdd/2*on} {ramp} {vdd/2})
rvcm mid vcm 200

* range at 1 and trim pins, following the supply
vrange rangeset 0 pwl(0 {vdd*on} {ramp} {vdd})
rrange rangeset range 1k
vtrim3 trimset3 0 pwl(0 {vdd*bit3*on} {ramp} {vdd*bit3})
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 pwl(0 {vdd*bit2*on} {ramp} {vdd*bit2})
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 pwl(0 {vdd*bit1*on} {ramp} {vdd*bit1})
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 pwl(0 {vdd*bit0*on} {ramp} {vdd*bit0})
rtrim0 trimset0 trim0 1k

* power-down pin: with pdon=1 it is high from the start and falls at pdfall
vpd pdset 0 pwl(0 {vdd*pdon} {pdfall} {vdd*pdon} {pdfall + 10n} 0)
rpd pdset pd 1k

* bias generator and control buffers
xbias trim3 trim2 trim1 trim0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_bias
xctrl range pd range_hi range_lo pd_hi pd_lo vdd 0 thawband_ctrl

* one unit OTA as a follower of vcm
xota vcm out out ntail ptail pfold ncas pcas range_hi range_lo vddota 0 thawband_ota
cout out 0 25p

.options rshunt=1e12 method=gear reltol=1e-4 noinit
.save i(vota) @n.xbias.xmsu.nsg13_hv_nmos[ids] @n.xbias.xmr1.nsg13_hv_nmos[ids]

.control
set num_threads=1
set failed = 0

foreach code 0 8 15
  * split the code into pin levels
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0

  * settle from the on-state operating point at full supply
  echo "code $code: on-state run"
  alterparam on = 1
  reset
  tran 0.1u 60u 0 0.2u

  * check that the reference is on and steady
  set good = 1
  let last = length(time) - 1
  let tlast = time[last]
  if abs(tlast - 60u) > 1n
    echo "Error: code $code on-state run stopped at $&tlast s"
    set good = 0
  end
  let ion = i(vota)[last]
  let mr1 = @n.xbias.xmr1.nsg13_hv_nmos[ids]
  let iref = mr1[last]
  if iref < 0.1u
    echo "Error: code $code on-state reference current $&iref A is below 0.1 uA"
    set good = 0
  end
  if ion < 2u
    echo "Error: code $code on-state OTA current $&ion A is below 2 uA, so the reference is not on"
    set good = 0
  end
  let window = i(vota) * (time ge 40u) + ion * (time lt 40u)
  let drift = (vecmax(window) - vecmin(window)) / max(abs(ion), 1p)
  if drift > 1m
    echo "Error: code $code on-state OTA current moved by $&drift of itself over its last 20 us"
    set good = 0
  end
  if $good eq 0
    set failed = 1
    continue
  end
  let ion_ua = ion * 1e6
  let iref_ua = iref * 1e6
  echo "ota_idd_on_ua = $&ion_ua"
  echo "iref_on_ua = $&iref_ua"
  set ionvalue = "$&ion"

  foreach ramp 10u 1m
    * power up from all sources at 0 and look 20 us after the ramp
    echo "code $code: $ramp ramp from power-off"
    alterparam ramp = $ramp
    alterparam on = 0
    reset

    * Keep the step at 10 ns on the 10 us ramp and 250 ns on the 1 ms ramp. Larger
    * steps stopped ngspice with 'timestep too small' as the follower left slewing,
    * while the mirror units still had drain switches; the limits were kept since.
    let tstop = $ramp + 20u
    let tmax = min($ramp / 1000, 250n)
    set tstopvalue = "$&tstop"
    tran 0.1u $&tstop 0 $&tmax
    let last = length(time) - 1
    let tlast = time[last]
    if abs(tlast - $tstopvalue) > 1n
      echo "Error: code $code ramp $ramp stopped at $&tlast s"
      set failed = 1
      continue
    end

    * compare with the on state
    let iup = i(vota)[last]
    let msu = @n.xbias.xmsu.nsg13_hv_nmos[ids]
    let mr1 = @n.xbias.xmr1.nsg13_hv_nmos[ids]
    let imsu = msu[last]
    let imr1 = mr1[last]
    let error = 100 * abs(iup - $ionvalue) / $ionvalue
    let residual = 100 * abs(imsu) / max(abs(imr1), 1p)
    let iup_ua = iup * 1e6
    echo "ota_idd_20us_ua = $&iup_ua"
    echo "bias_error_pct = $&error"
    echo "startup_residual_pct = $&residual"
  end

  * power-down at full supply, released at 10 us, and the bias 20 us later
  echo "code $code: power-down released at 10 us"
  alterparam on = 1
  alterparam pdon = 1
  reset
  tran 0.1u 30u 0 10n
  alterparam pdon = 0
  let last = length(time) - 1
  let tlast = time[last]
  if abs(tlast - 30u) > 1n
    echo "Error: code $code power-down run stopped at $&tlast s"
    set failed = 1
    continue
  end
  let held = i(vota) * (time lt 9u) * (time gt 5u)
  let ipd = vecmax(held)
  let iup = i(vota)[last]
  let msu = @n.xbias.xmsu.nsg13_hv_nmos[ids]
  let mr1 = @n.xbias.xmr1.nsg13_hv_nmos[ids]
  let imsu = msu[last]
  let imr1 = mr1[last]
  let error = 100 * abs(iup - $ionvalue) / $ionvalue
  let residual = 100 * abs(imsu) / max(abs(imr1), 1p)
  let ipd_na = ipd * 1e9
  let iup_ua = iup * 1e6
  echo "ota_idd_pd_na = $&ipd_na"
  echo "ota_idd_pd_20us_ua = $&iup_ua"
  echo "pd_bias_error_pct = $&error"
  echo "startup_residual_pct = $&residual"
end

if $failed > 0
  echo "Error: a start-up run failed its checks"
  quit 1
end
.endc
.end
