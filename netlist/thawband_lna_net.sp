* thawband gain stage network

.subckt thawband_lna_net in amp fb vcm ntail gain1 gain0 pd_lo blank en enb hold vdd vss

* gain decode
* enb = NAND(gain1 OR gain0, pd_lo): the stage is bypassed and off at 00 and in power-down.
xmnrp0 enb pd_lo vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmnrp1 nr1 gain1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmnrp2 enb gain0 nr1 vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmnrn0 enb pd_lo nr0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnrn1 nr0 gain1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnrn2 nr0 gain0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmenp en enb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmenn en enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmndp1 sel24b gain1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmndp2 sel24b gain0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmndn1 sel24b gain1 nd1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmndn2 nd1 gain0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm24p sel24 sel24b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm24n sel24 sel24b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm18bp sel18b gain1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm18bn sel18b gain1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm18p sel18 sel18b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm18n sel18 sel18b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* feedback capacitor, one unit
xcf fb amp cap_cmim w=25.82u l=25.82u

* gain capacitor, three units always to vcm
xcg1a fb vcm cap_cmim w=25.82u l=25.82u
xcg1b fb vcm cap_cmim w=25.82u l=25.82u
xcg1c fb vcm cap_cmim w=25.82u l=25.82u

* gain capacitor, four units for 18 and 24 dB
* An idle unit is switched to in, which fb follows, so that it carries no charge
* and its bottom-plate parasitic loads in instead of fb. The loop then sees the
* same feedback factor at every gain.
xcg2a fb g2 cap_cmim w=25.82u l=25.82u
xcg2b fb g2 cap_cmim w=25.82u l=25.82u
xcg2c fb g2 cap_cmim w=25.82u l=25.82u
xcg2d fb g2 cap_cmim w=25.82u l=25.82u
xm2vn g2 sel18 vcm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm2vp g2 sel18b vcm vdd sg13_hv_pmos w=8u l=0.4u ng=1
xm2in g2 sel18b in vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm2ip g2 sel18 in vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* gain capacitor, eight units for 24 dB
xcg3a fb g3 cap_cmim w=25.82u l=25.82u
xcg3b fb g3 cap_cmim w=25.82u l=25.82u
xcg3c fb g3 cap_cmim w=25.82u l=25.82u
xcg3d fb g3 cap_cmim w=25.82u l=25.82u
xcg3e fb g3 cap_cmim w=25.82u l=25.82u
xcg3f fb g3 cap_cmim w=25.82u l=25.82u
xcg3g fb g3 cap_cmim w=25.82u l=25.82u
xcg3h fb g3 cap_cmim w=25.82u l=25.82u
xm3vn g3 sel24 vcm vss sg13_hv_nmos w=8u l=0.45u ng=2
xm3vp g3 sel24b vcm vdd sg13_hv_pmos w=16u l=0.4u ng=2
xm3in g3 sel24b in vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm3ip g3 sel24 in vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* reset timer
* hold joins amp and fb to in while dly is high. dly is pulled to vdd while the stage
* is off or blanked, and its capacitor to vdd carries it up through a supply ramp, so
* every start begins in reset. The ntail sink discharges it only once the bias runs
* and vcm is above a threshold, and hold falls about 15 us later (tt).
xmbkp blankb blank vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmbkn blankb blank vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmdp dly en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmdk dly blankb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmdn dly en dn1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmdb dn1 blankb dn2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmdv dn2 vcm ds vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmds ds ntail vss vss sg13_hv_nmos w=0.5u l=40u ng=1
xcd dly vdd cap_cmim w=8u l=8u
xmdbp dlyb dly vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmdbn dlyb dly vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmhdp hold dlyb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmhdn hold dlyb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* precharge of in to vcm during a reset at start, not while blanked
* pre = hold AND en AND NOT blank
xmprp1 preb hold vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprp2 preb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprp3 preb blankb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprn1 preb hold pr1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmprn2 pr1 en pr2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmprn3 pr2 blankb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpop pre preb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpon pre preb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpcn in pre vcm vss sg13_hv_nmos w=4u l=0.45u ng=1
xmpcp in preb vcm vdd sg13_hv_pmos w=8u l=0.4u ng=1

* bypass switch
xmbyn in hold amp vss sg13_hv_nmos w=4u l=0.45u ng=1
xmbyp in dlyb amp vdd sg13_hv_pmos w=8u l=0.4u ng=1

* feedback node held at the input in bypass
xmhn fb hold in vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmhp fb dlyb in vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* servo bias, 1/40 of a tail unit
xmsn sb ntail vss vss sg13_hv_nmos w=0.5u l=40u ng=1
xmss sp en sb vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmsp sp sp vdd vdd sg13_hv_pmos w=3u l=2u ng=1
xmsu sp en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* servo transconductor, the DC path from amp to fb
* It compares amp with vcm, so the amplifier's own offset stays off the output.
* Two pairs skewed 8:1 in opposite senses widen the linear range. A single pair
* clipped on the 200 mVpp output and set THD at -48 dB at slow_cold, and with a
* 4:1 skew the tone still pulled amp 23 mV off vcm, which set the chain's THD at
* -39.8 dB at slow_cold in the 200 kHz range.
* The pair's wells are on vdd. With wells on rs, a railed amp pulled rs below fb
* and the drain junction of the fb-side device drained tens of nA from fb during
* power-up.
* The tails and the mirror are long and wide for matching. At the 8:1 skew a
* mismatch of their currents moves amp by roughly 15 mV per 10% (hand estimate),
* and at a quarter of this area amp sat 26 mV off vcm in one of ten samples.
xmsta rsa sp vdd vdd sg13_hv_pmos w=3u l=80u ng=1
xmra1 ra amp rsa vdd sg13_hv_pmos w=8u l=8u ng=1
xmrb1 fb vcm rsa vdd sg13_hv_pmos w=1u l=8u ng=1
* xmstb is 18% wider than xmsta. That puts amp 3 mV below vcm at tt without a signal
* (9 mV above with equal tails), which centres the offset of the mismatch samples, and
* takes about 12 mV off the rise that a 200 mVpp tone gives amp through the servo; that
* rise set the chain's THD at -37.2 dB at slow_cold in the 200 kHz range (-41.5 dB now).
xmstb rsb sp vdd vdd sg13_hv_pmos w=3.55u l=80u ng=1
xmra2 ra amp rsb vdd sg13_hv_pmos w=1u l=8u ng=1
xmrb2 fb vcm rsb vdd sg13_hv_pmos w=8u l=8u ng=1
xmrc ra ra vss vss sg13_hv_nmos w=1u l=20u ng=1
xmrd fb ra vss vss sg13_hv_nmos w=1u l=20u ng=1

* estimated wire and bottom-plate loads
cwfb fb vss 30f
cwamp amp vss 40f
cwg2 g2 vss 40f
cwg3 g3 vss 70f
cwsp sp vdd 10f
cwrsa rsa vss 10f
cwrsb rsb vss 10f
cwra ra vss 10f
cwdly dly vss 10f

.ends
