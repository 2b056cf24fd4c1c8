Thawband input-referred noise of the chain at 24 dB in the 40 kHz range

* gain stage at 24 dB
.param gainbit=1
.include benches/noise.inc
.end
