* thawband unit OTA gain and excess phase

* supply, bias and range buffer
vdd vdd 0 {vdd}
vrange range 0 {vdd}
vtrim3 trim3 0 {vdd}
xbias trim3 0 0 0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_bias
xctrl range 0 range_hi range_lo pd_hi pd_lo vdd 0 thawband_ctrl

* unit OTA under C/2
vin cm 0 dc {vdd/2} ac 1
xota cm inn out ntail ptail pfold ncas pcas range_hi range_lo vdd 0 thawband_ota
cload out 0 25p

* DC loop, open for AC
* The buffer keeps the loop resistor off the output, and voffset puts the output at vcm + voffset.
efb fbk 0 out 0 1
voffset fbk fbk2 dc 0.1
rfb fbk2 inn 10meg
cfb inn 0 1

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1

* gain, output at vcm - 0.1 V and vcm + 0.1 V
op
let vlow = v(out) - v(cm)
echo "out_offset_v = $&vlow"
ac dec 20 1m 10
meas ac glow find vdb(out) at=1m
set gain_low = "$&glow"
alter voffset dc=-0.1
op
let vhigh = v(out) - v(cm)
echo "out_offset_v = $&vhigh"
ac dec 20 1m 10
meas ac ghigh find vdb(out) at=1m
echo "gain_db = $gain_low"
echo "gain_db = $&ghigh"

* excess phase, 200 kHz range
alter voffset dc=0
op
ac dec 50 10k 1meg
let phase = 180/pi*cph(out)
meas ac ph200 find phase at=200k
meas ac funity when vdb(out)=0
let excess200 = -90 - ph200
let gm_us = 2*pi*funity*25e-12*1e6
echo "excess_phase_deg = $&excess200"
echo "excess_phase_f0_200k_deg = $&excess200"
echo "gm_200k_us = $&gm_us"

* excess phase, 40 kHz range
alter vrange dc=0
op
ac dec 50 2k 200k
let phase = 180/pi*cph(out)
meas ac ph40 find phase at=40k
meas ac funity40 when vdb(out)=0
let excess40 = -90 - ph40
let gm40_us = 2*pi*funity40*25e-12*1e6
echo "excess_phase_f0_40k_deg = $&excess40"
echo "gm_40k_us = $&gm40_us"
.endc
.end
