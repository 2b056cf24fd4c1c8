Thawband range change while powered
.include netlist/thawband.sp

* range edges, 0 to 1 and back
.param rise=40u fall=100u

* supply and common mode, from the operating point at full supply
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range pin with 10 ns edges, code 8
vrange rangeset 0 pwl(0 0 {rise} 0 {rise + 10n} {vdd} {fall} {vdd} {fall + 10n} 0)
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

* one transducer, 200 kHz values, for both ranges
c0 in 0 1n
r1 in motional1 400
l1 motional1 motional2 3.183m
cm motional2 drive 198.9p

* a tone at each range's f0, both running throughout
* Each gives about 100 mVpp at bp in its own range at tt. The 40 kHz tone is larger
* because this transducer passes only a sixth of it to the input pin.
vtonelow drive tonemid sin(0 0.29 40k 0)
vtonehigh tonemid 0 sin(0 0.057 200k 0)

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options rshunt=1e12 method=gear reltol=1e-4 noinit
.save v(in) v(bp) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the edges and tones back from their sources
let edges = @vrange[pwl]
let low = @vtonelow[sin]
let high = @vtonehigh[sin]
let rise = edges[2]
let fall = edges[6]
let flow = low[2]
let fhigh = high[2]
let tend = fall + 6 / flow
set rise = "$&rise"
set fall = "$&fall"
set flow = "$&flow"
set fhigh = "$&fhigh"
set tend = "$&tend"

* 100 ns steps resolve the 200 kHz tone at 50 points a cycle
echo "range up at $rise s, down at $fall s, run to $tend s"
tran 100n $tend 0 100n
let last = length(time) - 1
let tlast = time[last]
if abs(tlast - $tend) > 1n
  echo "Error: the range change run stopped at $&tlast s"
  quit 1
end

wrdata toggle_tran.txt v(in) v(bp) i(vdd)
echo "rise fall flow fhigh" > toggle_timing.txt
echo "$rise $fall $flow $fhigh" >> toggle_timing.txt
.endc
.end
