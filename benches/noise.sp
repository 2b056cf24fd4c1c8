Thawband input-referred noise in the 40 kHz range

* gain stage bypassed
.param gainbit=0
.include benches/noise.inc
.end
