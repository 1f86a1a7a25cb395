* The detector's own wiring, with zero-volt sources between the core and the
* averager, on the averager's gate links and on its supply, where a bench reads the
* summing-node currents, breaks the OTA's loops or reads the averager's current.
.include ../cells/core.spice
xbias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd 0 bias
xswapx xp xn xpi xni sx vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2
xswapy yp yn ypi yni sy vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2
xcore xpi xni ypi yni corep coren so ibias cascbias pcascbias coreload vdd 0 core
vsump sum_p corep 0
vsumn sum_n coren 0
vloadbias loadbias coreload 0
vgatep sum_p gate_p 0
vgaten sum_n gate_n 0
vddaverager vdd vdd_averager 0
xaverager sum_p sum_n gate_p gate_n outp outn cmctl loadbias vcm iref vbcm vdc so pd vdd_averager 0 averager
xcmfb outp outn cmctl vcm vbcm vdc p1 p2 pd vdd 0 cmfb
cwxpi xpi 0 10f
cwxni xni 0 10f
cwypi ypi 0 20f
cwyni yni 0 20f
cwsump sum_p 0 5f
cwsumn sum_n 0 5f
cwloadbias loadbias 0 20f
cwpd pd 0 20f
