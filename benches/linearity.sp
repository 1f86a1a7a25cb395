linearity: each input swept over +/-10 mV with the other at +/-10 mV, phase 0 frozen
.include ../cells/core.spice
.include ../cells/detector.spice
.include interface.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0
xdut xp xn yp yn outp outn vxcm vycm ibias sx sy so p1 p2 vdd 0 detector

.control
* full scale from two operating points
op
let op_zero_vout = v(outp) - v(outn)
let cmdev_zero_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_zero_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
let cmdev_vcm = v(xdut.vcm) - v(vdd)/2
echo "op_zero_vout = $&op_zero_vout"
echo "cmdev_zero_out = $&cmdev_zero_out"
echo "cmdev_zero_sum = $&cmdev_zero_sum"
echo "cmdev_vcm = $&cmdev_vcm"
alter vxd dc=0.01
alter vyd dc=0.01
op
let op_vout = v(outp) - v(outn)
let cmdev_full_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_full_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
echo "op_vout = $&op_vout"
echo "cmdev_full_out = $&cmdev_full_out"
echo "cmdev_full_sum = $&cmdev_full_sum"

* each input swept in 2 mV steps with the other at +/-10 mV, one operating point a step
* A dc sweep here can jump to a false solution beyond the rails, so every point is solved afresh.
foreach other 0.01 -0.01
  alter vyd dc=$other
  foreach step -0.01 -0.008 -0.006 -0.004 -0.002 0 0.002 0.004 0.006 0.008 0.01
    alter vxd dc=$step
    op
    let vout = v(outp) - v(outn)
    let cmout = (v(outp) + v(outn))/2 - v(xdut.vcm)
    let cmsum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
    echo "sweep x_at_$other $step $&vout $&cmout $&cmsum"
  end
end
alter vyd dc=0
foreach other 0.01 -0.01
  alter vxd dc=$other
  foreach step -0.01 -0.008 -0.006 -0.004 -0.002 0 0.002 0.004 0.006 0.008 0.01
    alter vyd dc=$step
    op
    let vout = v(outp) - v(outn)
    let cmout = (v(outp) + v(outn))/2 - v(xdut.vcm)
    let cmsum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
    echo "sweep y_at_$other $step $&vout $&cmout $&cmsum"
  end
end
.endc
.end
