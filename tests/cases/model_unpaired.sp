* biquad passives with a C2 device that has no zero resistor

.subckt other a b
xc1z a b cap_cmim w=10u l=10u
.ends

.subckt thawband vdd vss in vcm bp range trim3 trim2 trim1 trim0
xbias trim3 trim2 trim1 trim0 ntail ptail pfold ncas pcas vdd vss thawband_bias
xgin in vcm bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

* C1, three devices on bp
xrl1a bp t1a vss rppd w=1u l=3.71u b=0
xc1a t1a vss cap_cmim w=60u l=60u
xrl1b bp t1b vss rppd w=1u l=3.71u b=0
xc1b t1b vss cap_cmim w=60u l=60u
xrl1c bp t1c vss rppd w=1u
+ l=3.71u b=0
xc1c t1c vss cap_cmim w=60u l=60u

* C2, two devices on lp
xrl2a lp t2a vss rppd w=2u l=5u b=0
xc2a t2a vss cap_cmim w=40u l=30u
xc2b t2b vss cap_cmim w=40u l=30u

* range segments
xrs1 bp z1 vss rppd w=4u l=6.8u b=0
xrs2 lp z2 vss rppd w=4u l=3u b=0

* range switches
xms1n bp range_hi z1 vss sg13_hv_nmos w=20u l=0.45u ng=4
xms1p bp range_lo z1 vdd sg13_hv_pmos w=40u l=0.4u ng=8
xms2n lp range_hi z2 vss sg13_hv_nmos w=20u l=0.45u ng=4
xms2p lp range_lo z2 vdd sg13_hv_pmos w=40u l=0.4u ng=8

xrin in vcm vss rppd w=1u l=50u b=0
cwbp bp vss 60f
.ends
