* thawband bias generator

.subckt thawband_bias trim3 trim2 trim1 trim0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd vss

* constant-gm core
* xmr1 is two input-pair fingers at the pair's own density, so 1/R sets the pair's gm.
xmr1 nref nref vss vss sg13_hv_nmos w=3.6u l=8u ng=2
xmr2 ptail nref ns vss sg13_hv_nmos w=14.4u l=8u ng=8
xmp1 nref ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmp2 ptail ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1

* trimmed resistor, R_nom (1.30 - 0.0375 code)
* Segments sit at the low end so that plain NMOS switches short them.
xrf1 ns rf1 vss rppd w=1u l=93.5u b=0
xrf2 rf1 rf2 vss rppd w=1u l=93.5u b=0
xrf3 rf2 rf3 vss rppd w=1u l=93.5u b=0
xrf4 rf3 r3 vss rppd w=1u l=93.5u b=0
xr3 r3 r2 vss rppd w=1u l=152.4u b=0
xr2 r2 r1 vss rppd w=1u l=76.1u b=0
xr1 r1 r0 vss rppd w=1u l=37.9u b=0
xr0 r0 vss vss rppd w=1u l=18.8u b=0
xms3 r3 trim3 r2 vss sg13_hv_nmos w=10u l=0.45u ng=2
xms2 r2 trim2 r1 vss sg13_hv_nmos w=10u l=0.45u ng=2
xms1 r1 trim1 r0 vss sg13_hv_nmos w=10u l=0.45u ng=2
xms0 r0 trim0 vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* tail line, one OTA tail unit at the reference current
xmnt_src ntail ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmnt ntail ntail vss vss sg13_hv_nmos w=2u l=4u ng=1

* folding line, 3/4 of a folding unit so that each unit carries 1.33 I_tail
xmpf_snk pfold ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmpf pfold pfold vdd vdd sg13_hv_pmos w=1.5u l=8u ng=1

* PMOS cascode gate, 0.1 V above the folding units' Vdsat
xmpc_snk pcas ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmpc pcas pcas vdd vdd sg13_hv_pmos w=1u l=11u ng=1

* NMOS cascode gate, 0.1 V above the mirror units' Vdsat
xmnc_src ncas ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmnc ncas ncas vss vss sg13_hv_nmos w=1u l=42u ng=1

* start-up, sensing the tail line while pd is low
* xmsu pulls the PMOS line down while the tail line is dead and is off once xmss sinks a reference copy.
* xmss sinks twice the reference, so that sense sits near vss and xmsu leaks nothing at code 0.
* In power-down xmspd opens the pull-up's branch and xmsh holds sense at vss, so that
* the start-up stays disarmed while the lines sit at their off rails (a dead tail line
* would otherwise arm it). Releasing pd re-arms it as a supply ramp does.
xmspu sense vss spu vdd sg13_hv_pmos w=0.5u l=100u ng=1
xmspd spu pd_hi vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmsh sense pd_hi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmss sense ntail vss vss sg13_hv_nmos w=4u l=4u ng=1
xmsu ptail sense nref vss sg13_hv_nmos w=1u l=1u ng=1

* power-down: the reference and every gate line at its off rail
* Each pull only fights leakage once the core has stopped, so minimum sizes serve.
xmpdr nref pd_hi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpdp ptail pd_lo vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpdn ntail pd_hi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpdf pfold pd_lo vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpdc pcas pd_lo vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpdk ncas pd_hi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends
