* thawband gain stage network

.subckt thawband_lna_net in amp fb vcm pbias ntail gain1 gain0 pd_lo blank en enb hold vdd vss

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
* hold joins amp and fb to in while dly or pdly is high. dly is pulled to vdd while the stage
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

* precharge timer
* pdly rises with the supply and falls about 100 us after the bias and vcm are up. It
* is cleared while the stage is off, so a wake from power-down or a gain change, where
* in already sits at vcm, skips the precharge.
xmpk pdly enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpv pdly vcm ps vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmps ps ntail vss vss sg13_hv_nmos w=0.5u l=80u ng=1
xcp pdly vdd cap_cmim w=17u l=17u
xmpbp pdlyb pdly vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpbn pdlyb pdly vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* hold = dly OR pdly
xmhdp1 hold dlyb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmhdp2 hold pdlyb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmhdn1 hold dlyb hd1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmhdn2 hd1 pdlyb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmhbp holdb hold vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmhbn holdb hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* precharge of in to vcm, pre = pdly AND en AND NOT blank
* The switch is weak on purpose, so that in settles with about 16 us: a hard precharge
* rang the transducer's motional branch, and the stage amplified the ringing at in
* (about 70 mV) onto the rails.
xmprp1 preb pdly vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprp2 preb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprp3 preb blankb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmprn1 preb pdly pr1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmprn2 pr1 en pr2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmprn3 pr2 blankb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpop pre preb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmpon pre preb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpcn in pre vcm vss sg13_hv_nmos w=1u l=1u ng=1
xmpcp in preb vcm vdd sg13_hv_pmos w=2u l=1u ng=1

* bypass switch
xmbyn in hold amp vss sg13_hv_nmos w=4u l=0.45u ng=1
xmbyp in holdb amp vdd sg13_hv_pmos w=8u l=0.4u ng=1

* feedback node held at the input in bypass
xmhn fb hold in vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmhp fb holdb in vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* DC path from amp to fb
* A degenerated PMOS pair whose side currents are divided by 34 acts as about 37 MOhm
* from amp to fb (R Cf about 37 us at tt, 26 to 51 us over the corners), linear to
* about 0.15 V, so that the 200 mVpp tone at amp is neither clipped nor rectified. rq is
* rppd like the bias resistor, and the pair's 1/gm follows the constant-gm bias.
* The divided standing current at fb is about 4.4 nA a side, so a mismatch of the two
* sides moves amp by about 70 mV times that mismatch. The 0.15 uA tails keep the
* linear range, and with it that factor, no wider than the tone needs.
xmqa qa pbias vdd vdd sg13_hv_pmos w=4u l=20u ng=1
xmqb qb pbias vdd vdd sg13_hv_pmos w=4u l=20u ng=1
xmqpa da amp qa qa sg13_hv_pmos w=4u l=4u ng=1
xmqpb db fb qb qb sg13_hv_pmos w=4u l=4u ng=1
xrq qa qb vss rppd w=0.5u l=1000u b=0

* side currents, divided into fb
* Both sides divide through identical NMOS outputs, and side b turns round in a 1:1
* PMOS pair, so the standing currents at fb match by construction. The PMOS pair is long
* and narrow, near moderate inversion, because its mismatch dominated amp's offset in
* weak inversion. The output and mirror devices stay small: each 100 um^2 output device
* carried a transcapacitive current at 40 kHz comparable to its signal current and,
* with a slow mirror, lifted the stage's gain by 0.8 dB.
xmqda da da vss vss sg13_hv_nmos w=6.8u l=20u ng=1
xmqdb db db vss vss sg13_hv_nmos w=6.8u l=20u ng=1
xmqoa fb da vss vss sg13_hv_nmos w=0.5u l=50u ng=1
xmqob pm db vss vss sg13_hv_nmos w=0.5u l=50u ng=1
xmqmp pm pm vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1
xmqop fb pm vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1

* clamps, conducting once amp and fb are more than about 1.2 V apart
* They give Newton a path when amp starts far from fb, where the divided pair alone
* carries at most about 9 nA. Their wells sit on vdd: with each well on its own source the
* clamps started conducting near 0.7 V, and Newton failed at tt and 125 C.
xmcla fb fb amp vdd sg13_hv_pmos w=1u l=1u ng=1
xmclb amp amp fb vdd sg13_hv_pmos w=1u l=1u ng=1

* DC path off in bypass
xmqg pm en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* estimated wire and bottom-plate loads
cwfb fb vss 30f
cwamp amp vss 40f
cwg2 g2 vss 40f
cwg3 g3 vss 70f
cwqa qa vss 20f
cwqb qb vss 20f
cwpm pm vss 10f
cwdly dly vss 10f
cwpdly pdly vss 10f

.ends
