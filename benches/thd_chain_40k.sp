Thawband distortion of the chain at 24 dB at f0 in the 40 kHz range

* gain stage at 24 dB
.param gainbit=1
.include benches/thd_40k.inc
.end
