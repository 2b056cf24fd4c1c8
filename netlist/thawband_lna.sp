* thawband gain stage

.subckt thawband_lna in amp vcm ntail gain1 gain0 pd_lo blank vdd vss
xamp in fb amp pbias ntail en enb hold vdd vss thawband_lna_amp
xnet in amp fb vcm pbias ntail gain1 gain0 pd_lo blank en enb hold vdd vss thawband_lna_net
.ends
