.subckt detector xp xn yp yn outp outn vxcm vycm ibias sx sy so p1 p2 pd vdd vss
xbias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd vss bias
* the input matrices stay schematic, with no wire estimate on their gate drives
xswapx xp xn xpi xni sx vdd vss exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2 $ x matrix: 1.3 kohm at slow_cold, 6 ns with the source
xswapy yp yn ypi yni sy vdd vss exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2 $ y matrix: 1.1 kohm at slow_cold, 40 ns into the y gates
xcore xpi xni ypi yni sum_p sum_n so ibias cascbias pcascbias loadbias vdd vss core
xaverager sum_p sum_n sum_p sum_n outp outn cmctl loadbias vcm iref vbcm vdc so pd vdd vss averager
xcmfb outp outn cmctl vcm vbcm vdc p1 p2 pd vdd vss cmfb

* estimated wiring
cwxpi xpi vss 10f
cwxni xni vss 10f
cwypi ypi vss 20f
cwyni yni vss 20f
cwsump sum_p vss 5f
cwsumn sum_n vss 5f
cwloadbias loadbias vss 20f
cwpd pd vss 20f
.ends detector
