Thawband chain response at 24 dB and bypassed, in both ranges
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins, 40 kHz range at code 8
* Each pin level is vdd times the gain of its source (0 or 1), so that the
* control block can move it with alter and without reading vdd.
erange rangeset 0 vdd 0 0
rrange rangeset range 1k
etrim3 trimset3 0 vdd 0 1
rtrim3 trimset3 trim3 1k
etrim2 trimset2 0 vdd 0 0
rtrim2 trimset2 trim2 1k
etrim1 trimset1 0 vdd 0 0
rtrim1 trimset1 trim1 1k
etrim0 trimset0 0 vdd 0 0
rtrim0 trimset0 trim0 1k

* gain pins, bypass until the control block sets 24 dB
egain1 gainset1 0 vdd 0 0
rgain1 gainset1 gain1 1k
egain0 gainset0 0 vdd 0 0
rgain0 gainset0 gain0 1k

* transducer, 40 kHz values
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

* sweep the 40 kHz range, bypassed and at 24 dB
ac dec 100 10k 200k
wrdata chain_40k_bypass.txt v(bp) v(in)
alter egain1 gain = 1
alter egain0 gain = 1
ac dec 100 10k 200k
wrdata chain_40k_gain24.txt v(bp) v(in)

* switch to the 200 kHz range and its transducer
alter erange gain = 1
alter c0 = 1n
alter r1 = 400
alter l1 = 3.183m
alter cm = 198.9p
ac dec 100 50k 1meg
wrdata chain_200k_gain24.txt v(bp) v(in)
alter egain1 gain = 0
alter egain0 gain = 0
ac dec 100 50k 1meg
wrdata chain_200k_bypass.txt v(bp) v(in)
.endc
.end
