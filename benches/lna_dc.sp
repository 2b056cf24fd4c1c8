Thawband gain stage output offset after power-up at 24 dB
.include netlist/thawband_lna.sp

* supply and common mode, ramped from zero in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rvcm mid vcm 200

* bias generator at code 8
vtrim3 trimset3 0 pwl(0 0 10u {vdd})
rtrim3 trimset3 trim3 1k
xbias trim3 0 0 0 0 vdd ntail ptail pfold ncas pcas vdd 0 thawband_bias

* gain pins at 24 dB
vgain1 gainset1 0 pwl(0 0 10u {vdd})
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 pwl(0 0 10u {vdd})
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values, with the source at rest, and the filter's input resistor
c0 in 0 2.4n
r1 in motional1 1k
l1 motional1 motional2 79.58m
cm motional2 0 198.9p
xrin in vcm 0 rppd w=1u l=116.3u b=0

* gain stage alone, loaded by the gates of Gm_in and Gm_n1
* The filter draws no DC current from amp, so the stage sets the offset by itself.
xlna in amp vcm ntail gain1 gain0 vdd 0 vdd 0 thawband_lna
camp amp 0 1p

.options rshunt=1e12 method=gear reltol=1e-4 noinit trtol=1
.save v(amp) v(vcm) v(in)

.control
set num_threads=1

* power up and wait for in to settle
* The start reset precharges in to vcm, but at ss_bcs_hot its timer ends with in still
* 0.1 V short, and amp moved by 11 mV between 0.35 and 0.5 ms, so the run lasts 0.8 ms.
* The step limit is 0.25 us, as in the wake benches.
tran 0.25u 0.8m 0 0.25u
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - 0.8m) > 1n
  echo "Error: the power-up run stopped at $&tlast s"
  quit 1
end

* average amp and in against vcm over the last 50 us, and amp 0.1 ms earlier
let output = v(amp) - v(vcm)
let source = v(in) - v(vcm)
let late = 1
let early = 1
let input = 1
meas tran late avg output from=0.75m to=0.8m
meas tran early avg output from=0.65m to=0.7m
meas tran input avg source from=0.75m to=0.8m
if late eq 1 or early eq 1 or input eq 1
  echo "Error: an average of the power-up run was not taken"
  quit 1
end

* The offset counts only once the DC path has stopped moving.
let drift = abs(late - early)
if drift > 2m
  echo "Error: amp moved by $&drift V between 0.65 to 0.7 ms and 0.75 to 0.8 ms"
  quit 1
end
let offset_mv = late * 1e3
let input_mv = input * 1e3
let drift_mv = drift * 1e3
echo "amp_offset_mv = $&offset_mv"
echo "amp_drift_mv = $&drift_mv"
echo "in_offset_mv = $&input_mv"
.endc
.end
