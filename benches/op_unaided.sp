Thawband operating point without aids
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range, trim, notch, power-down and blank pins, 40 kHz range at code 8, notch on
rrange range 0 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rnotch notch_en vdd 1k
rpd pd 0 1k
rblank blank 0 1k

* gain pins, set by the control block
vgain1 gainset1 0 {vdd}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd}
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values, with the source at rest
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd blank thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

* Newton alone
* ngspice otherwise falls back to a transient operating point when gmin and source
* stepping fail, and says so only in its log.
optran 1 1 1 0 0 0

foreach setting 11 00
  if $setting eq 00
    alter vgain1 dc = 0
    alter vgain0 dc = 0
  end
  op

  * A failed operating point leaves its vectors empty.
  let found = length(v(vcm))
  if found < 1
    echo "Error: Newton found no operating point with the gain pins at $setting"
    set failed = 1
    continue
  end

  echo "gain pins $setting: amp, bp and notch against vcm"
  let amp_mv = (v(xdut.amp) - v(vcm)) * 1e3
  let bp_mv = (v(bp) - v(vcm)) * 1e3
  let notch_mv = (v(notch) - v(vcm)) * 1e3
  echo "offset_mv = $&amp_mv"
  echo "offset_mv = $&bp_mv"
  echo "offset_mv = $&notch_mv"
end

if $failed > 0
  quit 1
end
.endc
.end
