noise: output noise from 1 to 100 Hz at zero input, phase 0 frozen
.include ../cells/core.spice
.include ../cells/detector.spice
.include interface.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0 ac 1
vyd yd 0 dc 0
xdut xp xn yp yn outp outn vxcm vycm ibias sx sy so p1 p2 pd vdd 0 detector

.options sparse
.control

* common modes at zero input
op
let cmdev_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
let cmdev_vcm = v(xdut.vcm) - v(vdd)/2
echo "cmdev_out = $&cmdev_out"
echo "cmdev_sum = $&cmdev_sum"
echo "cmdev_vcm = $&cmdev_vcm"

* frozen-phase noise at zero input, with each generator's share kept for the equalized estimate
noise v(outp,outn) vxd dec 20 1 100 1
set filetype=ascii
write noise_totals.raw
let noise_v = onoise_total
echo "noise_v = $&noise_v"
setplot previous
write noise_spectrum.raw onoise_spectrum
.endc
.end
