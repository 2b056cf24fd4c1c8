* thawband unit OTA

.subckt thawband_ota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd vss

* slice 1, always on
* Its switches are tied on so that every slice sees the same drain drop.
* NMOS pair, gm/ID 6.8 at 0.47 uA (0.40 uA/um at L 8 um), long L for flicker and offset
xmna1 fa inp sn1 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmnb1 fb inn sn1 vss sg13_hv_nmos w=1.2u l=8u ng=1
* PMOS pair, gm/ID 6.2 at 0.47 uA, three times the NMOS width for equal gm
xmpa1 ma inp sp1 vdd sg13_hv_pmos w=3u l=8u ng=1
xmpb1 mb inn sp1 vdd sg13_hv_pmos w=3u l=8u ng=1
* NMOS tail unit, gm/ID 8.5 for a 0.2 V Vdsat, keeping the NMOS pair on at 1.35 V common mode
xmtn1 tn1 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
* drain-path switch, 1 mV drop at 0.94 uA
xmsn1 sn1 vdd tn1 vss sg13_hv_nmos w=2u l=0.45u ng=1
* PMOS tail unit, gm/ID 8.4 for a 0.18 V Vdsat
xmtp1 tp1 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp1 sp1 vss tp1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
* folding units, 1.33 I_tail each at gm/ID 3.2 for low noise; the summer branch idles at 0.8 I_tail
xmfa1 qa1 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb1 qb1 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa1 fa vss qa1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb1 fb vss qb1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
* mirror units, gm/ID 3.0, long L because their flicker current falls as 1/L^2
xmka1 ma cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb1 mb cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1

* slice 2
xmna2 fa inp sn2 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmnb2 fb inn sn2 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmpa2 ma inp sp2 vdd sg13_hv_pmos w=3u l=8u ng=1
xmpb2 mb inn sp2 vdd sg13_hv_pmos w=3u l=8u ng=1
xmtn2 tn2 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn2 sn2 range_hi tn2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp2 tp2 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp2 sp2 range_lo tp2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa2 qa2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb2 qb2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa2 fa range_lo qa2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb2 fb range_lo qb2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
* The mirror units are switched at their gates, which sit on the OTA's own node cl and
* not on a bias line. Drain switches here stalled transient runs as the OTA left slewing.
xmka2 ma mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb2 mb mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp2 mg2 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd2 mg2 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* slice 3
xmna3 fa inp sn3 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmnb3 fb inn sn3 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmpa3 ma inp sp3 vdd sg13_hv_pmos w=3u l=8u ng=1
xmpb3 mb inn sp3 vdd sg13_hv_pmos w=3u l=8u ng=1
xmtn3 tn3 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn3 sn3 range_hi tn3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp3 tp3 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp3 sp3 range_lo tp3 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa3 qa3 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb3 qb3 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa3 fa range_lo qa3 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb3 fb range_lo qb3 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka3 ma mg3 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb3 mb mg3 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp3 mg3 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd3 mg3 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* slice 4
xmna4 fa inp sn4 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmnb4 fb inn sn4 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmpa4 ma inp sp4 vdd sg13_hv_pmos w=3u l=8u ng=1
xmpb4 mb inn sp4 vdd sg13_hv_pmos w=3u l=8u ng=1
xmtn4 tn4 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn4 sn4 range_hi tn4 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp4 tp4 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp4 sp4 range_lo tp4 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa4 qa4 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb4 qb4 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa4 fa range_lo qa4 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb4 fb range_lo qb4 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka4 ma mg4 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb4 mb mg4 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp4 mg4 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd4 mg4 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* slice 5
xmna5 fa inp sn5 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmnb5 fb inn sn5 vss sg13_hv_nmos w=1.2u l=8u ng=1
xmpa5 ma inp sp5 vdd sg13_hv_pmos w=3u l=8u ng=1
xmpb5 mb inn sp5 vdd sg13_hv_pmos w=3u l=8u ng=1
xmtn5 tn5 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn5 sn5 range_hi tn5 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp5 tp5 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp5 sp5 range_lo tp5 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa5 qa5 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb5 qb5 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa5 fa range_lo qa5 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb5 fb range_lo qb5 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka5 ma mg5 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb5 mb mg5 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp5 mg5 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd5 mg5 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* summer cascodes
* gm/ID 9.5 to 11 at 0.8 I_tail x 5, short L so that the fold nodes stay past 30 MHz
xmca cl pcas fa vdd sg13_hv_pmos w=8u l=1u ng=1
xmcb out pcas fb vdd sg13_hv_pmos w=8u l=1u ng=1
xmcna cl ncas ma vss sg13_hv_nmos w=3u l=1u ng=1
xmcnb out ncas mb vss sg13_hv_nmos w=3u l=1u ng=1

* estimated wire loads
cwout out vss 20f
cwcl cl vss 15f
cwfa fa vss 15f
cwfb fb vss 15f
cwma ma vss 15f
cwmb mb vss 15f
cwinp inp vss 10f
cwinn inn vss 10f

.ends
