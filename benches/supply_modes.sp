Thawband supply current in every mode

* the supply bench's four cases, then gain 12 dB, gain 18 dB and the notch alone, all at 200 kHz
.csparam cases=7
.include benches/supply.inc
.end
