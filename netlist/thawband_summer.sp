* thawband notch summer unit

.subckt thawband_summer inp inn out ntail ptail pfold ncas pcas en enb vdd vss

* NMOS pair, the unit OTA's slice 1
xmna fa inp sn vss sg13_hv_nmos w=1.8u l=8u ng=2
xmnb fb inn sn vss sg13_hv_nmos w=1.8u l=8u ng=2

* PMOS pair
xmpa ma inp sp vdd sg13_hv_pmos w=4.5u l=8u ng=2
xmpb mb inn sp vdd sg13_hv_pmos w=4.5u l=8u ng=2

* tails with their drain switches
xmtn tn ntail vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsn sn en tn vss sg13_hv_nmos w=2u l=0.45u ng=1
xmtp tp ptail vdd vdd sg13_hv_pmos w=6u l=4u ng=1
xmsp sp enb tp vdd sg13_hv_pmos w=4u l=0.4u ng=1

* folding units with their switches
xmfa qa pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmfb qb pfold vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xmsfa fa enb qa vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmsfb fb enb qb vdd sg13_hv_pmos w=4u l=0.4u ng=1

* mirror, switched at its gates
xmka ma mg vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmkb mb mg vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmgp mg en cl vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgd mg enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* cascodes, a fifth of the unit OTA's for one slice's current
* They keep the unit OTA's current density, so the fold and mirror nodes stay as fast,
* and they carry a fifth of its capacitance onto the output.
xmca cl pcas fa vdd sg13_hv_pmos w=1.6u l=1u ng=1
xmcb out pcas fb vdd sg13_hv_pmos w=1.6u l=1u ng=1
xmcna cl ncas ma vss sg13_hv_nmos w=0.6u l=1u ng=1
xmcnb out ncas mb vss sg13_hv_nmos w=0.6u l=1u ng=1

.ends
