* exchange and cmfb controls held in one phase
.param sxlevel=1 sylevel=1 solevel=1
vsx sx 0 dc {sxlevel*vdd}
vsy sy 0 dc {sylevel*vdd}
vso so 0 dc {solevel*vdd}
* p2 held high keeps the refresh capacitors across the sense capacitors, so no node floats
vp1 p1 0 dc 0
vp2 p2 0 dc {vdd}
