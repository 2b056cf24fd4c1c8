* thawband gain stage operating point guide, for the decks of the stage alone as xdut
* Newton does not find the servo's DC point unaided, because fb is held only by
* a sub-nA transconductor. rguide, 10 GOhm from fb to amp, gives Newton a DC path
* round the servo, and the nodesets start it near the stage's own values at tt.
rguide xdut.fb amp 1e10
.nodeset v(in)={vdd/2} v(amp)={vdd/2} v(xdut.fb)={vdd/2} v(xdut.xamp.x)=0.75
+ v(xdut.xamp.s)={vdd/2+0.74} v(xdut.xamp.d1)=1.15 v(xdut.xamp.cz)={vdd/2} v(xdut.xamp.pbias)={vdd-0.95}
+ v(xdut.xnet.ra)=0.59 v(xdut.xnet.rsa)={vdd/2+0.9} v(xdut.xnet.rsb)={vdd/2+0.9} v(xdut.xnet.sp)={vdd-0.71}
