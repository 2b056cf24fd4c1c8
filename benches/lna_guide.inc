* thawband gain stage operating point guide, for the filter's decks with the stage on
* Newton does not find the stage's DC point unaided: fb is held only by the
* sub-nA servo, inside a loop of the amplifier's full gain. Two aids:
* - nodesets at the stage's own values at tt, for the first iterations;
* - rguide, 10 GOhm from fb to amp, a DC path round the servo. Without it the
*   24 dB operating point was not found at tt with a driven in pin, and 1 TOhm
*   still failed at fast_hot. At 40 kHz it carries 1/2500 of the current of Cf,
*   and it moves the stage's low corner by about 16 Hz.
rguide xdut.xlna.fb xdut.amp 1e10
* The nodesets are the stage's op values at tt (thd_chain_200k deck, revision 68eeba2).
.nodeset v(in)={vdd/2} v(xdut.amp)={vdd/2} v(xdut.xlna.fb)={vdd/2} v(xdut.xlna.xamp.x)=0.67
+ v(xdut.xlna.xamp.s)={vdd/2+0.61} v(xdut.xlna.xamp.d1)=1.15 v(xdut.xlna.xamp.cz)={vdd/2}
+ v(xdut.xlna.xamp.pbias)={vdd-0.88} v(xdut.xlna.xnet.ra)=0.45 v(xdut.xlna.xnet.rsa)={vdd/2+0.81}
+ v(xdut.xlna.xnet.rsb)={vdd/2+0.81} v(xdut.xlna.xnet.sp)={vdd-0.58}
