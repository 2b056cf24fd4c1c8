Thawband notch response in both ranges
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

* gain pins, stage bypassed; notch on, power-down off
egain1 gainset1 0 vdd 0 0
rgain1 gainset1 gain1 1k
egain0 gainset0 0 vdd 0 0
rgain0 gainset0 gain0 1k
enotch notchset 0 vdd 0 1
rnotch notchset notch_en 1k

* transducer, 40 kHz values
c0 in 0 2.4n
r1 in motional1 1k noisy=0
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each range: a wide sweep for the levels at f0/4 and 4 f0, then a fine one for the
* notch's minimum and the bp f0 with its half-power points, from 0.7 to 1.45 times
* the wide sweep's bp peak in steps of 0.075% of that peak
foreach band 40k 200k
  if $band eq 40k
    set wide = "5k 320k"
    let band_start = 20k
    let band_stop = 64k
  else
    * 200 kHz range and its transducer
    alter erange gain = 1
    alter c0 = 1n
    alter r1 = 400
    alter l1 = 3.183m
    alter cm = 198.9p
    set wide = "25k 1.6meg"
    let band_start = 100k
    let band_stop = 320k
  end
  set band_start = "$&band_start"
  set band_stop = "$&band_stop"

  ac dec 100 $wide
  wrdata notch_{$band}_wide.txt v(bp) v(notch) v(in)

  * bp's peak in the wide sweep, where the notch belongs
  let response = mag(v(bp) / v(in))
  let points = length(response)
  let top = 0
  let index = 1
  while index < points
    if response[index] > response[top]
      let top = index
    end
    let index = index + 1
  end
  let centre = real(frequency[top])
  if centre < $band_start or centre > $band_stop
    echo "Error: bp's peak in the wide sweep lies outside the $band range's band"
    quit 1
  end
  let fine_start = 0.7 * centre
  let fine_stop = 1.45 * centre
  ac lin 1001 $&fine_start $&fine_stop
  wrdata notch_{$band}_fine.txt v(bp) v(notch) v(in)
end
.endc
.end
