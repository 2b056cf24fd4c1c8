* thawband range buffer

.subckt thawband_ctrl range range_hi range_lo vdd vss
* first inverter
xmp1 range_lo range vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 range_lo range vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* second inverter
xmp2 range_hi range_lo vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn2 range_hi range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
