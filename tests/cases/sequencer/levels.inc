* exchange held in phase 1
.param xlevel=1 ylevel=0 olevel=0
vselx sx 0 dc {xlevel*vdd}
vsely sy 0 dc {ylevel * vdd}
vselo so 0 dc {olevel*vdd}
vp1 p1 0 dc {vdd}
