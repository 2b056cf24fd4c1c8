* thawband notch summer

.subckt thawband_notch amp bp notch vcm notch_en pd_lo ntail ptail pfold ncas pcas vdd vss

* enable: on while notch_en is high and pd low
xmep1 noff notch_en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmep2 noff pd_lo vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmen1 noff notch_en ne1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmen2 ne1 pd_lo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmop non noff vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmon non noff vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* notch held at vcm while off
xmhn notch noff vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
xmhp notch non vcm vdd sg13_hv_pmos w=4u l=0.4u ng=1

* summer, (Gm_n1 amp - Gm_n2 bp) / Gm_nl
* The units sit on the shared gate lines and are switched in their drain paths, so
* notch_en moves no bias line. A lag common to Gm_n1 and Gm_n2 cancels in their
* difference, so the summer need not copy Gm_in and Gm_Q.
* Gm_n1, amp to notch
xgn1 amp vcm notch ntail ptail pfold ncas pcas non noff vdd vss thawband_summer
* Gm_n2, bp inverted to notch
xgn2 vcm bp notch ntail ptail pfold ncas pcas non noff vdd vss thawband_summer
* Gm_nl, the load, 1/gm from notch to vcm
xgnl vcm notch notch ntail ptail pfold ncas pcas non noff vdd vss thawband_summer

* estimated wire loads
cwnoff noff vss 10f
cwnon non vss 10f

.ends
