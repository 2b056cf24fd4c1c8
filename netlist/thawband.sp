* thawband band-pass biquad

.subckt thawband vdd vss in vcm bp range trim3 trim2 trim1 trim0

* bias and range buffer
xbias trim3 trim2 trim1 trim0 ntail ptail pfold ncas pcas vdd vss thawband_bias
xctrl range range_hi range_lo vdd vss thawband_ctrl

* input transconductor, Gm_in
xgin in vcm bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

* damping, Gm_Q
xgq vcm bp bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

* feedback from lp, Gm_f (two units)
xgf1 vcm lp bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota
xgf2 vcm lp bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

* second integrator, Gm2 (two units)
xg21 bp vcm lp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota
xg22 bp vcm lp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

* C1, 50 pF on bp
* Six MIM devices of at most 5625 um^2 each, interleaved with C2 in layout.
xc1a bp vss cap_cmim w=74.5u l=74.5u
xc1b bp vss cap_cmim w=74.5u l=74.5u
xc1c bp vss cap_cmim w=74.5u l=74.5u
xc1d bp vss cap_cmim w=74.5u l=74.5u
xc1e bp vss cap_cmim w=74.5u l=74.5u
xc1f bp vss cap_cmim w=74.5u l=74.5u

* C2, 50 pF on lp
xc2a lp vss cap_cmim w=74.5u l=74.5u
xc2b lp vss cap_cmim w=74.5u l=74.5u
xc2c lp vss cap_cmim w=74.5u l=74.5u
xc2d lp vss cap_cmim w=74.5u l=74.5u
xc2e lp vss cap_cmim w=74.5u l=74.5u
xc2f lp vss cap_cmim w=74.5u l=74.5u

* input bias, 30 kOhm to vcm
xrin in vcm vss rppd w=1u l=116.3u b=0

* estimated wire loads
cwbp bp vss 60f
cwlp lp vss 60f
cwin in vss 30f
cwvcm vcm vss 80f

.ends
