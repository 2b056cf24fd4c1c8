* thawband notch summer unit

.subckt thawband_summer inp inn out ntail ptail pfold ncas pcas vdd vss

* The unit OTA's slice 1 and its cascodes, without the four range slices, which the
* summer never uses. It sits on the notch's own gate lines, so it is off with them.

* NMOS pair
xmna fa inp sn vss sg13_hv_nmos w=1.8u l=8u ng=2
xmnb fb inn sn vss sg13_hv_nmos w=1.8u l=8u ng=2

* PMOS pair
xmpa ma inp sp vdd sg13_hv_pmos w=4.5u l=8u ng=2
xmpb mb inn sp vdd sg13_hv_pmos w=4.5u l=8u ng=2

* tails
* The series switches are tied on, as in the unit OTA's slice 1, so that the summer's
* gm and operating point stay those of the unit OTA on slice 1.
xmtn tn ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn sn vdd tn vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp tp ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp sp vss tp vdd sg13_hv_pmos w=4u l=0.4u ng=1

* folding units
xmfa qa pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb qb pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa fa vss qa vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb fb vss qb vdd sg13_hv_pmos w=4u l=0.4u ng=1

* mirror
xmka ma cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb mb cl vss vss sg13_hv_nmos w=0.5u l=8u ng=1

* cascodes, as in the unit OTA
xmca cl pcas fa vdd sg13_hv_pmos w=8u l=1u ng=1
xmcb out pcas fb vdd sg13_hv_pmos w=8u l=1u ng=1
xmcna cl ncas ma vss sg13_hv_nmos w=3u l=1u ng=1
xmcnb out ncas mb vss sg13_hv_nmos w=3u l=1u ng=1

* estimated wire loads, about the drawn unit OTA's slice 1 share
cwinp inp vss 15f
cwinn inn vss 15f
cwfa fa vss 20f
cwfb fb vss 20f
cwma ma vss 20f
cwmb mb vss 20f
cwcl cl vss 15f
cwout out vss 15f

.ends
