* thawband band-pass biquad

.include thawband_lna.sp

.subckt thawband vdd vss in vcm bp range trim3 trim2 trim1 trim0 gain1 gain0

* bias and range buffer
xbias trim3 trim2 trim1 trim0 ntail ptail pfold ncas pcas vdd vss thawband_bias
xctrl range range_hi range_lo vdd vss thawband_ctrl

* gain stage, or the bypass switch from in to amp
xlna in amp vcm ntail gain1 gain0 vdd vss thawband_lna

* input transconductor, Gm_in
xgin amp vcm bp ntail ptail pfold ncas pcas range_hi range_lo vdd vss thawband_ota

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
* Each has a 1 kOhm zero resistor, 170 Ohm in all, whose zero near 19 MHz cancels
* 0.6 degrees of the OTAs' lag at 200 kHz and 0.12 degrees at 40 kHz.
xrl1a bp t1a vss rppd w=1u l=3.71u b=0
xc1a t1a vss cap_cmim w=74.5u l=74.5u
xrl1b bp t1b vss rppd w=1u l=3.71u b=0
xc1b t1b vss cap_cmim w=74.5u l=74.5u
xrl1c bp t1c vss rppd w=1u l=3.71u b=0
xc1c t1c vss cap_cmim w=74.5u l=74.5u
xrl1d bp t1d vss rppd w=1u l=3.71u b=0
xc1d t1d vss cap_cmim w=74.5u l=74.5u
xrl1e bp t1e vss rppd w=1u l=3.71u b=0
xc1e t1e vss cap_cmim w=74.5u l=74.5u
xrl1f bp t1f vss rppd w=1u l=3.71u b=0
xc1f t1f vss cap_cmim w=74.5u l=74.5u

* C2, 50 pF on lp
xrl2a lp t2a vss rppd w=1u l=3.71u b=0
xc2a t2a vss cap_cmim w=74.5u l=74.5u
xrl2b lp t2b vss rppd w=1u l=3.71u b=0
xc2b t2b vss cap_cmim w=74.5u l=74.5u
xrl2c lp t2c vss rppd w=1u l=3.71u b=0
xc2c t2c vss cap_cmim w=74.5u l=74.5u
xrl2d lp t2d vss rppd w=1u l=3.71u b=0
xc2d t2d vss cap_cmim w=74.5u l=74.5u
xrl2e lp t2e vss rppd w=1u l=3.71u b=0
xc2e t2e vss cap_cmim w=74.5u l=74.5u
xrl2f lp t2f vss rppd w=1u l=3.71u b=0
xc2f t2f vss cap_cmim w=74.5u l=74.5u

* input bias, 30 kOhm to vcm
xrin in vcm vss rppd w=1u l=116.3u b=0

* estimated wire loads
cwbp bp vss 60f
cwlp lp vss 60f
cwin in vss 30f
cwvcm vcm vss 80f
cwntail ntail vss 50f
cwptail ptail vdd 50f
cwpfold pfold vdd 50f
cwncas ncas vss 50f
cwpcas pcas vdd 50f
cwrangehi range_hi vss 50f
cwrangelo range_lo vss 50f

.ends
