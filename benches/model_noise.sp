model noise: the channel in phase 0 at zero input, output noise density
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
op
let cmdev_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
echo "cmdev_noise_out = $&cmdev_out"
echo "cmdev_noise_sum = $&cmdev_sum"

noise v(outp,outn) vxd dec 10 1 100
setplot noise1
let count = length(frequency)
let k = 0
while k < count
  let hertz = real(frequency[k])
  let density = onoise_spectrum[k]
  echo "density spectrum $&hertz $&density"
  let k = k + 1
end
setplot noise2
let noise_simulated_v = onoise_total
echo "noise_simulated_v = $&noise_simulated_v"
.endc
.end
