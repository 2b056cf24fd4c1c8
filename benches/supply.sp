Thawband supply current

* bypass, code 15, gain 24 dB, and every mode on, all at 200 kHz
.csparam cases=4
.include benches/supply.inc
.end
