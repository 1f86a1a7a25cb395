model equalized: bias, input matrices and core with the exchange clocked, at +10/+10 mV
.include sources.inc
vdd vdd 0 {vdd}
.include clocked.inc
vxd xd 0 dc 0.01
vyd yd 0 dc 0.01
xbias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd 0 bias
xswapx xp xn xpi xni sx vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2
xswapy yp yn ypi yni sy vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2
xcore xpi xni ypi yni sum_p sum_n so ibias cascbias pcascbias loadbias vdd 0 core
* estimated wiring
cwxpi xpi 0 10f
cwxni xni 0 10f
cwypi ypi 0 20f
cwyni yni 0 20f
cwloadbias loadbias 0 20f

* summing nodes held at vcm for five periods from 2.8125 us, then 10 mV apart, which
* gives the resistance that the switched core puts between them
.param t0=2.8125u
ehold hold 0 vcm 0 1
vholdp sum_p hold pwl(0 0 {t0+50u} 0 {t0+50.1u} 5m)
vholdn sum_n hold pwl(0 0 {t0+50u} 0 {t0+50.1u} -5m)

* The averager's input common-mode loop is not here, so this servo integrates the
* common-mode current of the holding sources onto loadbias, as that loop does in the
* channel. A gain of 0.02 into the 13 pF of load gates puts its crossover near 10 kHz,
* far below the exchange, since a servo that followed every toggle moved the loads.
bservo 0 loadbias i = 0.02*(i(vholdp) + i(vholdn))

.control
save i(vholdp) i(vholdn) v(sum_p) v(sum_n) v(hold) v(vdd)
tran 20n 102.9u
let idiff = i(vholdn) - i(vholdp)
let vdiff = v(sum_p) - v(sum_n)
meas tran frozen_idiff find idiff at=0
meas tran held_idiff avg idiff from=12.8125u to=52.8125u
meas tran apart_idiff avg idiff from=62.8125u to=102.8125u
meas tran apart_v avg vdiff from=62.8125u to=102.8125u
echo "core_frozen_idiff = $&frozen_idiff"
echo "core_equalized_idiff = $&held_idiff"
echo "core_apart_idiff = $&apart_idiff"
echo "core_apart_v = $&apart_v"
let vholddev = v(hold) - v(vdd)/2
meas tran cmdev_hold_max max vholddev from=12.8125u to=102.8125u
meas tran cmdev_hold_min min vholddev from=12.8125u to=102.8125u
echo "cmdev_hold_max = $&cmdev_hold_max"
echo "cmdev_hold_min = $&cmdev_hold_min"
.endc
.end
