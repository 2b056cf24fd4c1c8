* thawband notch summer

.subckt thawband_notch amp bp notch vcm notch_en pd_lo ntail ptail pfold ncas pcas vdd vss

* enable: on while notch_en is high and pd low
xmep1 noff notch_en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmep2 noff pd_lo vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmen1 noff notch_en ne1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmen2 ne1 pd_lo vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmop non noff vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmon non noff vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* gate lines of the summer's own
* Each line passes the bias generator's line while on. While off, the tail and folding
* lines sit at their off rails, so no current flows, and the cascode lines at the
* opposite rails, so that the cascodes join each OTA's inner nodes to its mirror diode
* and to notch, which the hold sets. With the cascodes off too, those nodes were held
* by leakage alone and Newton failed to find the operating point in the chain's
* distortion bench at fast_hot and in the noise record at 85 C.
* The gates draw no current, so minimum switches pass each line without a drop.
* NMOS lines, passed by NMOS switches: ntail sits near 0.8 V and ncas near 1.3 V.
xmlnt nntail non ntail vss sg13_hv_nmos w=1u l=0.45u ng=1
xmont nntail noff vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmlnc nncas non ncas vss sg13_hv_nmos w=1u l=0.45u ng=1
xmonc nncas non vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* PMOS lines, passed by PMOS switches: each sits 0.9 to 1.3 V below vdd.
xmlpt nptail noff ptail vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmopt nptail non vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmlpf npfold noff pfold vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmopf npfold non vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmlpc npcas noff pcas vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmopc npcas noff vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* notch held at vcm while off
xmhn notch noff vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
xmhp notch non vcm vdd sg13_hv_pmos w=4u l=0.4u ng=1

* summer: three summer units, each the unit OTA's slice 1
* Slice 1 has the same gm in both ranges, so the notch keeps its depth and its load pole
* in both. A lag common to Gm_n1 and Gm_n2 cancels in their difference, so the summer
* need not copy Gm_in and Gm_Q.
* Gm_n1, amp to notch
xgn1 amp vcm notch nntail nptail npfold nncas npcas vdd vss thawband_summer
* Gm_n2, bp inverted to notch
xgn2 vcm bp notch nntail nptail npfold nncas npcas vdd vss thawband_summer
* Gm_nl, the load, 1/gm from notch to vcm
xgnl vcm notch notch nntail nptail npfold nncas npcas vdd vss thawband_summer

* estimated wire loads
cwntail nntail vss 30f
cwptail nptail vdd 30f
cwpfold npfold vdd 30f
cwncas nncas vss 30f
cwpcas npcas vdd 30f
cwnoff noff vss 10f
cwnon non vss 10f

.ends
