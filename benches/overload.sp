Thawband gain stage overload recovery at 24 dB in the 40 kHz range
.include netlist/thawband.sp

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range, trim and gain pins, 40 kHz range at code 8 and 24 dB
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
vgain1 gainset1 0 {vdd}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd}
rgain0 gainset0 gain0 1k

* tone of 5 mV peak at in, with a 20-cycle burst of 1.4 Vpp from 0.2 to 0.7 ms
* The in pin is driven from mid, so that the burst reaches it whole. The burst is
* a sine delayed to 0.2 ms less the same sine delayed to 0.7 ms, so that its edges
* fall on source breakpoints. Gated by a step in a B source, it stopped a run with
* 'timestep too small' at 0.2 ms at slow_cold.
vsmall in burst dc 0 ac 1 sin(0 5m 40k)
vburston burst burstoff sin(0 0.7 40k 0.2m)
vburstoff burstoff mid sin(0 -0.7 40k 0.7m)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4
.save v(in) v(bp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain from in to bp at the tone
ac lin 1 40k 40k
let reference = db(v(bp) / v(in))
set reference = "$&reference"
destroy all

* windows of four cycles, before the burst and 0.3 ms after it
echo "end frequency cycles reference_db" > windows.txt
echo "0.2e-3 40e3 4 $reference" >> windows.txt
echo "1.0e-3 40e3 4 $reference" >> windows.txt

* The step limit is 0.1 us. At 0.25 us the slow_cold run stopped with 'timestep too
* small' during the burst.
tran 0.25u 1.0m 0 0.1u
wrdata tran.txt v(in) v(bp)
.endc
.end
