* thawband band-pass biquad

* every block of the IP, so that a deck includes this file alone
.include thawband_ota.sp
.include thawband_bias.sp
.include thawband_ctrl.sp
.include thawband_lna_amp.sp
.include thawband_lna_net.sp
.include thawband_lna.sp
.include thawband_summer.sp
.include thawband_notch.sp

.subckt thawband vdd vss in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 notch_en pd blank

* bias, and the buffers of the range and power-down pins
xbias trim3 trim2 trim1 trim0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd vss thawband_bias
xctrl range pd range_hi range_lo pd_hi pd_lo vdd vss thawband_ctrl

* gain stage, or the bypass switch from in to amp
xlna in amp vcm ntail gain1 gain0 pd_lo blank vdd vss thawband_lna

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

* C1, 50 pF on bp, and C2, 50 pF on lp
* Six MIM devices of at most 5625 um^2 each, interleaved with C2 in layout.
* Each sits behind a zero resistor whose lead cancels the OTAs' excess phase, the
* lag that lifts Q and the peak gain. The lag differs between the ranges, so the
* zero differs too: the six unit resistors (1.75 kOhm each, 290 Ohm in all) and the
* on-resistance of the range switch null it at 200 kHz, and the range segment
* (360 Ohm) that the switch shorts there is added at 40 kHz. The zero is set so that
* the peak gain sits 0.05 dB above 0 dB at tt in both ranges: the notch summer's bp
* input has about 0.6% less gm than its amp input, and this centres the notch's
* depth over the corners (ac and notch benches at tt, slow_cold and fast_hot).
xrl1a z1 t1a vss rppd w=1u l=6.5u b=0
xc1a t1a vss cap_cmim w=74.5u l=74.5u
xrl1b z1 t1b vss rppd w=1u l=6.5u b=0
xc1b t1b vss cap_cmim w=74.5u l=74.5u
xrl1c z1 t1c vss rppd w=1u l=6.5u b=0
xc1c t1c vss cap_cmim w=74.5u l=74.5u
xrl1d z1 t1d vss rppd w=1u l=6.5u b=0
xc1d t1d vss cap_cmim w=74.5u l=74.5u
xrl1e z1 t1e vss rppd w=1u l=6.5u b=0
xc1e t1e vss cap_cmim w=74.5u l=74.5u
xrl1f z1 t1f vss rppd w=1u l=6.5u b=0
xc1f t1f vss cap_cmim w=74.5u l=74.5u
* range segment of C1, 4 um wide so that its end contacts weigh little
xrs1 bp z1 vss rppd w=4u l=5.3u b=0
* range switch, 134 Ohm at tt and 163 Ohm at ss, 3.0 V and -40 C (op of the switch alone)
xms1n bp range_hi z1 vss sg13_hv_nmos w=20u l=0.45u ng=4
xms1p bp range_lo z1 vdd sg13_hv_pmos w=40u l=0.4u ng=8

* C2, as C1
xrl2a z2 t2a vss rppd w=1u l=6.5u b=0
xc2a t2a vss cap_cmim w=74.5u l=74.5u
xrl2b z2 t2b vss rppd w=1u l=6.5u b=0
xc2b t2b vss cap_cmim w=74.5u l=74.5u
xrl2c z2 t2c vss rppd w=1u l=6.5u b=0
xc2c t2c vss cap_cmim w=74.5u l=74.5u
xrl2d z2 t2d vss rppd w=1u l=6.5u b=0
xc2d t2d vss cap_cmim w=74.5u l=74.5u
xrl2e z2 t2e vss rppd w=1u l=6.5u b=0
xc2e t2e vss cap_cmim w=74.5u l=74.5u
xrl2f z2 t2f vss rppd w=1u l=6.5u b=0
xc2f t2f vss cap_cmim w=74.5u l=74.5u
xrs2 lp z2 vss rppd w=4u l=5.3u b=0
xms2n lp range_hi z2 vss sg13_hv_nmos w=20u l=0.45u ng=4
xms2p lp range_lo z2 vdd sg13_hv_pmos w=40u l=0.4u ng=8

* notch summer, (Gm_n1 amp - Gm_n2 bp) / Gm_nl, on while notch_en is high and pd low
xnotch amp bp notch vcm notch_en pd_lo ntail ptail pfold ncas pcas vdd vss thawband_notch

* bp and lp held at vcm in power-down
* Left to leakage, bp rested near vdd and slewed back through C1 for about 50 us after
* the release. The switches are long, so they hold against leakage (about 100 kOhm)
* and let go softly.
xmhbn bp pd_hi vcm vss sg13_hv_nmos w=0.5u l=10u ng=1
xmhbp bp pd_lo vcm vdd sg13_hv_pmos w=1u l=10u ng=1
xmhln lp pd_hi vcm vss sg13_hv_nmos w=0.5u l=10u ng=1
xmhlp lp pd_lo vcm vdd sg13_hv_pmos w=1u l=10u ng=1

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
cwpdhi pd_hi vss 50f
cwpdlo pd_lo vss 50f
cwnotch notch vss 40f

.ends
