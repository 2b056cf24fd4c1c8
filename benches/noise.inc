* thawband noise bench, shared by noise and noise_chain
.include netlist/thawband.sp

* supply and common mode
* vcm's source carries vcm_noise per root hertz, copied from a 1 kOhm resistor held at
* 27 C, so that the deck's level holds at every temperature of the run.
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rnoise noisy 0 1k temp=27
enoise midnoise mid noisy 0 {vcm_noise / 4.0714e-9}
rvcm midnoise vcm 200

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

* gain pins, as the deck sets gainbit1 and gainbit0
vgain1 gainset1 0 {vdd*gainbit1}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd*gainbit0}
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
set wr_singlescale
set wr_vecnames

* gain from the in pin on the noise grid
ac dec 100 10k 100k
wrdata noise_h.txt v(bp) v(in)

* output noise density
* Keep the default solver here, because KLU breaks .noise.
noise v(bp) vsig dec 100 10k 100k
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
