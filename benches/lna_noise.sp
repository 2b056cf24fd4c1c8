Thawband gain stage input noise at 24 dB
.include netlist/thawband_lna.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200 noisy=0

* bias generator at code 8
vtrim3 trim3 0 {vdd}
xbias trim3 0 0 0 0 vdd ntail ptail pfold ncas pcas vdd 0 thawband_bias

* gain pins at 24 dB
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* transducer and input resistor, noiseless so that the figure is the stage's own
c0 in 0 2.4n
r1 in motional1 1k noisy=0
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1
rin in vcm 30k noisy=0

* stage, loaded by the gates of Gm_in
xdut in amp vcm ntail gain1 gain0 vdd 0 vdd 0 thawband_lna
camp amp 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1

* check the operating point
op
let offset_mv = 1000 * (v(amp) - v(vcm))
echo "op_offset_mv = $&offset_mv"
if abs(offset_mv) > 100
  echo "Error: the stage did not reach its operating point"
  quit 1
end

* gain from in to amp on the noise grid
ac lin 121 20k 80k
let gain = mag(v(amp) / v(in))

* output noise density, referred to in
* Keep the default solver here, because KLU breaks .noise.
noise v(amp) vsig lin 121 20k 80k
setplot noise1
let density = onoise_spectrum / ac1.gain
* 40 kHz is point 40 of the 500 Hz grid
let f40 = frequency[40]
if abs(f40 - 40k) > 1
  echo "Error: the noise grid misses 40 kHz"
  quit 1
end
let n40_nv = density[40] * 1e9
echo "noise_40k_nv = $&n40_nv"
.endc
.end
