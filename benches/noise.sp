Thawband input-referred noise in the 40 kHz range

* gain stage bypassed, vcm quiet
.param gainbit1=0 gainbit0=0
.param vcm_noise=0
.include benches/noise.inc
.end
