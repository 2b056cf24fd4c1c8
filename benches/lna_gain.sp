Thawband gain stage, gain from in to amp at every setting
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
egain0 gainset0 0 vdd 0 0
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values, and the filter's input resistor
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1
xrin in vcm 0 rppd w=1u l=116.3u b=0

* stage alone, loaded by the gates of Gm_in
xdut in amp vcm ntail gain1 gain0 vdd 0 vdd 0 thawband_lna
camp amp 0 1p

.options method=gear reltol=1e-4
.save v(in) v(amp) v(vcm)

.control
set num_threads=1
set failed = 0

* settings in order 12, 18, 24 dB and bypass, with gains 4, 8, 16 and 1
foreach setting 1 2 3 0
  let bit1 = floor($setting / 2)
  let bit0 = $setting - 2 * bit1
  alter egain1 gain = $&bit1
  alter egain0 gain = $&bit0

  * check the operating point
  * A missed point falls back to a short transient, which leaves amp far from vcm.
  op
  let offset_mv = 1000 * (v(amp) - v(vcm))
  if abs(offset_mv) > 100
    echo "Error: setting $setting missed its operating point, amp at $&offset_mv mV from vcm"
    set failed = 1
  end

  * read the gain from in to amp at f0/2 and f0 of the 40 kHz range, f0 and 2 f0 of the 200 kHz range
  ac dec 50 10k 1meg
  let gain = db(v(amp) / v(in))
  let g20 = 1000
  let g40 = 1000
  let g200 = 1000
  let g400 = 1000
  meas ac g20 find gain at=20k
  meas ac g40 find gain at=40k
  meas ac g200 find gain at=200k
  meas ac g400 find gain at=400k
  if g20 > 999 or g40 > 999 or g200 > 999 or g400 > 999
    echo "Error: setting $setting has a gain that was not measured"
    set failed = 1
  end

  * error against 1 + Cg/Cf, and the effective parasitic at fb in units of Cf
  * A parasitic Cp on fb adds Cp/Cf to the gain.
  let ideal = 2 ^ ($setting + 1)
  let error40 = g40 - db(ideal)
  let error200 = g200 - db(ideal)
  let parasitic = 10 ^ (g40 / 20) - ideal
  if $setting eq 0
    echo "bypass_db = $&g40"
    echo "bypass_db = $&g200"
  end
  if $setting eq 1
    echo "gain12_error_db = $&error40"
    echo "gain12_error_db = $&error200"
  end
  if $setting eq 2
    echo "gain18_error_db = $&error40"
    echo "gain18_error_db = $&error200"
  end
  if $setting eq 3
    echo "gain24_error_db = $&error40"
    echo "gain24_error_db = $&error200"
    let low = g20 - g40
    let high = g400 - g200
    echo "lowcorner_db = $&low"
    echo "bandwidth_db = $&high"
  end
  if $setting > 0
    echo "fb_parasitic_over_cf = $&parasitic"
  end
  destroy all
end

if $failed eq 1
  echo "Error: a gain run failed its checks"
  quit 1
end
.endc
.end
