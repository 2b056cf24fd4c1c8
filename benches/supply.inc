* thawband supply current in each mode, shared by supply and supply_modes
* The deck sets cases, the number of cases that it runs, with .csparam.
.include netlist/thawband.sp

* range, trim code bits, gain bits and transducer, set by the control block
.param rangebit=1
.param bit3=1 bit2=0 bit1=0 bit0=0
.param gainbit1=0 gainbit0=0 notchbit=0
.param c0value=1n r1value=400 l1value=3.183m

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins
vrange rangeset 0 {vdd*rangebit}
rrange rangeset range 1k
vtrim3 trimset3 0 {vdd*bit3}
rtrim3 trimset3 trim3 1k
vtrim2 trimset2 0 {vdd*bit2}
rtrim2 trimset2 trim2 1k
vtrim1 trimset1 0 {vdd*bit1}
rtrim1 trimset1 trim1 1k
vtrim0 trimset0 0 {vdd*bit0}
rtrim0 trimset0 trim0 1k

* gain pins
vgain1 gainset1 0 {vdd*gainbit1}
rgain1 gainset1 gain1 1k
vgain0 gainset0 0 {vdd*gainbit0}
rgain0 gainset0 gain0 1k

* notch enable, power-down low
vnotch notchset 0 {vdd*notchbit}
rnotch notchset notch_en 1k

* transducer with the source at rest
c0 in 0 {c0value}
r1 in motional1 {r1value}
l1 motional1 motional2 {l1value}
cm motional2 sig 198.9p
vsig sig 0 dc 0

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options rshunt=1e12 method=gear reltol=1e-4
.save i(vdd) v(vcm)

.control
set num_threads=1
set failed = 0

* Newton alone
* ngspice otherwise falls back to a transient operating point when gmin and source
* stepping fail, and says so only in its log.
optran 1 1 1 0 0 0

foreach case 1 2 3 4 5 6 7
  * run the deck's first cases, as many as its .csparam cases; each case sets every pin it uses
  if $case > cases
    break
  end
  set code = 8
  set gain = 0
  set notch = 0
  if $case eq 1
    set figure = idd_200k_ua
  end
  if $case eq 2
    set figure = idd_200k_code15_ua
    set code = 15
  end
  if $case eq 3
    set figure = idd_200k_gain24_ua
    set gain = 3
  end
  if $case eq 4
    set figure = idd_200k_all_ua
    set gain = 3
    set notch = 1
  end
  if $case eq 5
    set figure = idd_200k_gain12_ua
    set gain = 1
  end
  if $case eq 6
    set figure = idd_200k_gain18_ua
    set gain = 2
  end
  if $case eq 7
    set figure = idd_200k_notch_ua
    set notch = 1
  end
  if $code eq 15
    alterparam bit0 = 1
    alterparam bit1 = 1
    alterparam bit2 = 1
  else
    alterparam bit0 = 0
    alterparam bit1 = 0
    alterparam bit2 = 0
  end
  if $gain eq 0
    alterparam gainbit1 = 0
    alterparam gainbit0 = 0
  end
  if $gain eq 1
    alterparam gainbit1 = 0
    alterparam gainbit0 = 1
  end
  if $gain eq 2
    alterparam gainbit1 = 1
    alterparam gainbit0 = 0
  end
  if $gain eq 3
    alterparam gainbit1 = 1
    alterparam gainbit0 = 1
  end
  alterparam notchbit = $notch
  reset

  * settled current from the operating point
  * The operating point is the state that the gain stage's timers settle to after a
  * power-up, and the op_unaided row shows that a plain deck finds it at every corner.
  op
  let found = length(v(vcm))
  if found < 1
    echo "Error: Newton found no operating point for $figure"
    set failed = 1
    continue
  end
  let idd = -i(vdd)
  if idd < 1u
    echo "Error: $figure, $&idd A, is below 1 uA"
    set failed = 1
    continue
  end
  let idd_ua = idd * 1e6
  echo "$figure = $&idd_ua"
end

if $failed > 0
  echo "Error: a supply current run failed its checks"
  quit 1
end
.endc
