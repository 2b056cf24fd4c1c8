Thawband distortion of the chain at 24 dB at f0 in the 200 kHz range

* gain stage at 24 dB
.param gainbit=1
.include benches/thd_200k.inc
.end
