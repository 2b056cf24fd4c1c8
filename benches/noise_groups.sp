Thawband noise contributors at f0, 40 kHz range
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins, 40 kHz range at code 8
vrange rangeset 0 0
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k

* gain pins, stage bypassed
vgain1 gainset1 0 0
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 0
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values, resistors noiseless
c0 in 0 2.4n
r1 in motional1 1k noisy=0
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1

* find f0 from the in pin
ac dec 200 10k 100k
let gain = vm(bp)/vm(in)
let slope = deriv(gain)
meas ac fpeak when slope=0 fall=1
set f0 = "$&fpeak"

* every device's output noise at f0
noise v(bp) vsig lin 1 $f0 $f0 1
setplot noise1
print all > noise_groups.txt
.endc
.end
