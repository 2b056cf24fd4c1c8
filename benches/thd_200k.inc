* thawband THD bench in the 200 kHz range, shared by thd_200k and thd_chain_200k
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins, 200 kHz range at code 8
vrange rangeset 0 {vdd}
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 0
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 0
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 0
rtrim0 trimset0 trim0 1k

* gain pins, 00 or 11 as the deck sets gainbit
.csparam stage_on={gainbit}
vgain1 gainset1 0 {vdd*gainbit}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd*gainbit}
rgain0 gainset0 gain0 1k

* transducer, 200 kHz values
c0 in 0 1n
r1 in motional1 400 noisy=0
l1 motional1 motional2 3.183m
cm motional2 drive 198.9p

* f0 search band and settling time before the kept cycles
.csparam sweep_start=100k sweep_stop=450k settle_time=0.12e-3

.include benches/thd_tone.inc
