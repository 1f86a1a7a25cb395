linearity: each input swept over +/-10 mV with the other at +/-10 mV, phase 0 frozen
.include ../cells/core.spice
.include ../cells/detector.spice
.include interface.inc
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0
xdut xp xn yp yn outp outn vxcm vycm ibias sx sy so p1 p2 vdd 0 detector

.control
set wr_vecnames
set wr_singlescale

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

* x swept, y at +10 mV
alter vyd dc=0.01
dc vxd -0.01 0.01 0.002
let vout = v(outp) - v(outn)
let cmdev_xp = vecmax(abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
echo "cmdev_xp = $&cmdev_xp"
wrdata sweep_x_yplus.dat vout

* x swept, y at -10 mV
alter vyd dc=-0.01
dc vxd -0.01 0.01 0.002
let vout = v(outp) - v(outn)
let cmdev_xn = vecmax(abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
echo "cmdev_xn = $&cmdev_xn"
wrdata sweep_x_yminus.dat vout

* y swept, x at +10 mV
alter vxd dc=0.01
dc vyd -0.01 0.01 0.002
let vout = v(outp) - v(outn)
let cmdev_yp = vecmax(abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
echo "cmdev_yp = $&cmdev_yp"
wrdata sweep_y_xplus.dat vout

* y swept, x at -10 mV
alter vxd dc=-0.01
dc vyd -0.01 0.01 0.002
let vout = v(outp) - v(outn)
let cmdev_yn = vecmax(abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
echo "cmdev_yn = $&cmdev_yn"
wrdata sweep_y_xminus.dat vout
.endc
.end
