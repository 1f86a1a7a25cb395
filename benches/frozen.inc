* exchange and cmfb controls held in one phase
.param sxlevel=1 sylevel=1 solevel=1
vsx sx 0 dc {sxlevel*vdd}
vsy sy 0 dc {sylevel*vdd}
vso so 0 dc {solevel*vdd}
* p1 held high shorts the refresh capacitors, and the open p2 switches keep them out
* of the loop. Holding p2 high instead sent one linearity operating point at tt
* through an overflow in xhigh_po.
vp1 p1 0 dc {vdd}
vp2 p2 0 dc 0
