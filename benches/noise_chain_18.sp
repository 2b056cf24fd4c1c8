Thawband input-referred noise of the chain at 18 dB in the 40 kHz range

* gain stage at 18 dB, vcm quiet
.param gainbit1=1 gainbit0=0
.param vcm_noise=0
.include benches/noise.inc
.end
