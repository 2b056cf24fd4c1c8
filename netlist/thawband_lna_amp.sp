* thawband gain stage amplifier

.subckt thawband_lna_amp inp inn out pbias ntail en enb hold vdd vss

* local bias line, one tail unit from ntail
xmbn bn ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmbs pbias en bn vss sg13_hv_nmos w=2u l=0.45u ng=1
xmbp pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xmbu pbias en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1

* tail, 20 bias units
* About 15 uA at tt, the most the 22 uA budget leaves after the output stage.
xmt s pbias vdd vdd sg13_hv_pmos w=80u l=4u ng=8

* input pair, wells on the common source
* Near weak inversion (gm/ID about 20) for the input noise. The wells follow the
* source, so that the gate-to-well capacitance is bootstrapped off fb.
xm1 d1 inn s s sg13_hv_pmos w=240u l=1u ng=24
xm2 x inp s s sg13_hv_pmos w=240u l=1u ng=24

* mirror
* Long, so that its gm and flicker noise stay small against the pair's. At
* 4u/24u the diode rose to 2.0 V at ss_bcs_hot and left the pair no headroom.
xm3 d1 d1 vss vss sg13_hv_nmos w=6u l=12u ng=1
xm4 x d1 vss vss sg13_hv_nmos w=6u l=12u ng=1

* output stage
* Class A on 2.25 uA. It leaves h2 at amp near -58 dB at f0 in the 200 kHz range,
* and doubling its current moved THD at bp by less than 0.2 dB. The chain's second
* harmonic came from amp's DC shift under the tone, which Gm_in's curvature converts.
xm6 out x vss vss sg13_hv_nmos w=5u l=1u ng=1
xm7 o7 pbias vdd vdd sg13_hv_pmos w=12u l=4u ng=2
xm7s out hold o7 vdd sg13_hv_pmos w=4u l=0.4u ng=1

* compensation
xrz out cz vss rppd w=1u l=180u b=0
xcc x cz cap_cmim w=25.8u l=25.8u

* output stage off in bypass and while the bypass switch still holds amp
* Left on, the output stage fought the bypass switch and dragged in and amp by 1 V.
xmoff x hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* estimated wire loads
cws s vss 100f
cwd1 d1 vss 20f
cwx x vss 20f
cwout out vss 40f
cwpbias pbias vdd 40f
cwcz cz vss 20f

.ends
