* thawband control buffers: range and power-down pins

.subckt thawband_ctrl range pd range_hi range_lo pd_hi pd_lo vdd vss
* range, first inverter
xmp1 range_lo range vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 range_lo range vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* range, second inverter
xmp2 range_hi range_lo vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn2 range_hi range_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* power-down, first inverter
xmp3 pd_lo pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn3 pd_lo pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* power-down, second inverter
xmp4 pd_hi pd_lo vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn4 pd_hi pd_lo vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
