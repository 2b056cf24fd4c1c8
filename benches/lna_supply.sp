Thawband gain stage supply current at 24 dB and in bypass
.include netlist/thawband_lna.sp

* supply and common mode, ramped from zero in 10 us
* The stage runs from its own meter, vlna, and the bias generator from vdd.
vdd vdd 0 pwl(0 0 10u {vdd})
vlna vdd vddlna 0
vmid mid 0 pwl(0 0 10u {vdd/2})
rvcm mid vcm 200

* bias generator at code 8
vtrim3 trimset3 0 pwl(0 0 10u {vdd})
rtrim3 trimset3 trim3 1k
xbias trim3 0 0 0 0 vdd ntail ptail pfold ncas pcas vdd 0 thawband_bias

* gain pins, following the supply ramp times the gain of their sources (0 or 1)
* The control block sets the gains with alter, because a reset between the runs
* stopped the bypass power-up with 'timestep too small'.
vramp ramp 0 pwl(0 0 10u {vdd})
egain1 gainset1 0 ramp 0 1
rgain1 gainset1 gain1 1k
egain0 gainset0 0 ramp 0 1
rgain0 gainset0 gain0 1k

* transducer, quiet, and the filter's input resistor
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 0 198.9p
xrin in vcm 0 rppd w=1u l=116.3u b=0

* gain stage, loaded by the gates of Gm_in
xlna in amp vcm ntail gain1 gain0 vddlna 0 vddlna 0 thawband_lna
camp amp 0 1p

* step limit for the first 40 us
* This pulse train on a node of its own sets a breakpoint every 40 ns, which keeps
* the step small while the bias generator starts, where a power-up run could stop
* with 'timestep too small'.
vsteps steps 0 pulse(0 1 0 40n 40n 40n 160n 250)

.options rshunt=1e12 method=gear reltol=1e-4 noinit
.save v(amp) v(vcm) v(in) i(vlna)

.control
set num_threads=1
set failed = 0

foreach case 1 2
  * set the gain of each case
  if $case eq 1
    set figure = lna_idd_ua
    set scale = 1e6
  end
  if $case eq 2
    set figure = lna_idd_bypass_na
    set scale = 1e9
    alter egain1 gain = 0
    alter egain0 gain = 0
  end

  * power up
  echo "$figure: 600 us from power-off"
  tran 0.2u 600u 0 2u
  let last = length(time) - 1
  let tlast = time[last]
  if abs(tlast - 600u) > 1n
    echo "Error: $figure run stopped at $&tlast s"
    set failed = 1
    continue
  end

  * average the stage's current and check that it has settled
  let late = 1
  let early = 1
  meas tran late avg i(vlna) from=550u to=600u
  meas tran early avg i(vlna) from=500u to=550u
  if late eq 1 or early eq 1
    echo "Error: $figure average was not taken"
    set failed = 1
    continue
  end
  let drift = abs(late - early) / max(abs(late), 1n)
  if drift > 0.02
    echo "Error: $figure moved by $&drift of itself between 500 to 550 us and 550 to 600 us"
    set failed = 1
    continue
  end
  let idd = late * $scale
  echo "$figure = $&idd"
end

if $failed > 0
  echo "Error: a gain stage supply run failed its checks"
  quit 1
end
.endc
.end
