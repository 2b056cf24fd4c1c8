Thawband distortion at f0 in the 40 kHz range

* gain stage bypassed
.param gainbit=0
.include benches/thd_40k.inc
.end
