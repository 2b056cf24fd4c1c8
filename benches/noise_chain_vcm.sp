Thawband input-referred noise of the chain at 24 dB with noise on vcm

* gain stage at 24 dB, vcm at the datasheet's noise limit for 24 dB
.param gainbit1=1 gainbit0=1
.param vcm_noise=25n
.include benches/noise.inc
.end
