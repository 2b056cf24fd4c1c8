Thawband input-referred noise of the chain at 12 dB in the 40 kHz range

* gain stage at 12 dB, vcm quiet
.param gainbit1=0 gainbit0=1
.param vcm_noise=0
.include benches/noise.inc
.end
