* thawband notch summer's current and output, off and on

* supply, with the summer on its own meter
vdd vdd 0 {vdd}
vmeter vdd vddnotch 0
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* bias and control buffers, code 8, 40 kHz range, power-down low
vtrim3 trim3 0 {vdd}
xbias trim3 0 0 0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_bias
xctrl 0 0 range_hi range_lo pd_hi pd_lo vdd 0 thawband_ctrl

* summer with both inputs at vcm; notch_en is vdd times its source's gain
vamp amp vcm 0
vbp bp vcm 0
enotch notch_en 0 vdd 0 0
xnotch amp bp notch vcm notch_en pd_lo ntail ptail pfold ncas pcas vddnotch 0 thawband_notch
cnotch notch 0 1p

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1

* off: the summer's leakage, and notch held at vcm
op
let ioff = i(vmeter) * 1e9
let hold = (v(notch) - v(vcm)) * 1e3
echo "notch_off_na = $&ioff"
echo "notch_hold_mv = $&hold"

* on: the summer's current, and notch's offset from vcm with both inputs at vcm
alter enotch gain = 1
op
let ion = i(vmeter) * 1e6
let offset = (v(notch) - v(vcm)) * 1e3
echo "notch_on_ua = $&ion"
echo "notch_offset_mv = $&offset"
if ion < 1
  echo "Error: the summer draws $&ion uA when on, so it did not turn on"
  quit 1
end
.endc
.end
