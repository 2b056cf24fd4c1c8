* thawband unit OTA

.subckt thawband_ota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd vss

* slice 1, always on
* Its switches are tied on so that every slice sees the same drain drop.
* NMOS pair, gm/ID 8.9 at 0.37 uA, long L for flicker and offset
* The pairs run near weak inversion so that the tail, folding and mirror currents,
* and with them most of the OTA's own noise, stay small for the gm that f0 needs.
xmna1 fa inp sn1 vss sg13_hv_nmos w=1.8u l=8u ng=2
xmnb1 fb inn sn1 vss sg13_hv_nmos w=1.8u l=8u ng=2
* PMOS pair, gm/ID 8.2 at 0.37 uA, 2.5 times the NMOS width for nearly equal gm
xmpa1 ma inp sp1 vdd sg13_hv_pmos w=4.5u l=8u ng=2
xmpb1 mb inn sp1 vdd sg13_hv_pmos w=4.5u l=8u ng=2
* NMOS tail unit, 0.19 V Vdsat, keeping the NMOS pair on at 1.35 V common mode
xmtn1 tn1 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
* drain-path switch, 1 mV drop at 0.74 uA
xmsn1 sn1 vdd tn1 vss sg13_hv_nmos w=2u l=0.45u ng=1
* PMOS tail unit, 0.17 V Vdsat
xmtp1 tp1 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp1 sp1 vss tp1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
* folding units, 1.35 I_tail each at gm/ID 3.6 for low noise
* The summer branch idles at 0.85 I_tail.
xmfa1 qa1 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb1 qb1 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa1 fa vss qa1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb1 fb vss qb1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
* mirror units, gm/ID 3.4, long L because their flicker current falls as 1/L^2
xmka1 ma cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb1 mb cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1

* slices 2 to 5, switched together, so they share their switched nodes
* slice 2
xmna2 fa inp sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmnb2 fb inn sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmpa2 ma inp sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmpb2 mb inn sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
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
xmna3 fa inp sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmnb3 fb inn sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmpa3 ma inp sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmpb3 mb inn sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmtn3 tn2 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn3 sn2 range_hi tn2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp3 tp2 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp3 sp2 range_lo tp2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa3 qa2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb3 qb2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa3 fa range_lo qa2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb3 fb range_lo qb2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka3 ma mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb3 mb mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp3 mg2 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd3 mg2 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* slice 4
xmna4 fa inp sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmnb4 fb inn sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmpa4 ma inp sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmpb4 mb inn sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmtn4 tn2 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn4 sn2 range_hi tn2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp4 tp2 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp4 sp2 range_lo tp2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa4 qa2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb4 qb2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa4 fa range_lo qa2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb4 fb range_lo qb2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka4 ma mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb4 mb mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp4 mg2 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd4 mg2 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* slice 5
xmna5 fa inp sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmnb5 fb inn sn2 vss sg13_hv_nmos w=1.8u l=8u ng=1
xmpa5 ma inp sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmpb5 mb inn sp2 vdd sg13_hv_pmos w=4.5u l=8u ng=1
xmtn5 tn2 ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn5 sn2 range_hi tn2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp5 tp2 ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp5 sp2 range_lo tp2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmfa5 qa2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb5 qb2 pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa5 fa range_lo qa2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb5 fb range_lo qb2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmka5 ma mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb5 mb mg2 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp5 mg2 range_hi cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd5 mg2 range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* summer cascodes
* gm/ID 10.5 to 12 at 0.85 I_tail x 5, short L so that the fold nodes stay past 30 MHz
xmca cl pcas fa vdd sg13_hv_pmos w=8u l=1u ng=1
xmcb out pcas fb vdd sg13_hv_pmos w=8u l=1u ng=1
xmcna cl ncas ma vss sg13_hv_nmos w=3u l=1u ng=1
xmcnb out ncas mb vss sg13_hv_nmos w=3u l=1u ng=1

.ends
