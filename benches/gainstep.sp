Thawband gain change from bypass to 24 dB and back during a tone, 40 kHz range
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

* gain pins, a static level for the ac runs and a step from 00 to 11 at 0.3 ms and back at 0.6 ms
egain1 gainstatic1 0 vdd 0 0
vgainstep1 gainset1 gainstatic1 pwl(0 0 0.3m 0 0.3001m {vdd} 0.6m {vdd} 0.6001m 0)
rgain1 gainset1 gain1 1k
egain0 gainstatic0 0 vdd 0 0
vgainstep0 gainset0 gainstatic0 pwl(0 0 0.3m 0 0.3001m {vdd} 0.6m {vdd} 0.6001m 0)
rgain0 gainset0 gain0 1k

* tone of 5 mV peak at in
vsmall in mid dc 0 ac 1 sin(0 5m 40k)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4 trtol=1
.save v(in) v(bp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steady gain from in to bp at the tone, bypassed and at 24 dB
ac lin 1 40k 40k
let bypassed = db(v(bp) / v(in))
set bypassed = "$&bypassed"
destroy all
alter egain1 gain = 1
alter egain0 gain = 1
ac lin 1 40k 40k
let amplified = db(v(bp) / v(in))
set amplified = "$&amplified"
destroy all
alter egain1 gain = 0
alter egain0 gain = 0

* windows of four cycles, before the first edge and 0.3 ms after each edge
echo "end frequency cycles reference_db" > windows.txt
echo "0.3e-3 40e3 4 $bypassed" >> windows.txt
echo "0.6e-3 40e3 4 $amplified" >> windows.txt
echo "0.9e-3 40e3 4 $bypassed" >> windows.txt

tran 0.5u 0.9m 0 0.5u
wrdata tran.txt v(in) v(bp)
.endc
.end
