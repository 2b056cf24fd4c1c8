Thawband distortion at f0 in the 200 kHz range

* gain stage bypassed
.param gainbit=0
.include benches/thd_200k.inc
.end
