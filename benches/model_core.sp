model core: bias, input matrices and core in phase 0, differential current over a grid of inputs
.include sources.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0
xbias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd 0 bias
xswapx xp xn xpi xni sx vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2
xswapy yp yn ypi yni sy vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2
* The core has a supply of its own, whose current is the tail current once the loads
* match the cell.
xcore xpi xni ypi yni sum_p sum_n so ibias cascbias pcascbias loadbias vddcore 0 core
vddcore vdd vddcore 0
* estimated wiring
cwxpi xpi 0 10f
cwxni xni 0 10f
cwypi ypi 0 20f
cwyni yni 0 20f
cwloadbias loadbias 0 20f

* summing nodes held at vcm, as the OTA holds them
ehold hold 0 vcm 0 1
vholdp sum_p hold 0
vholdn sum_n hold 0

* The averager's input common-mode loop is not here, so this servo integrates the
* common-mode current of the holding sources onto loadbias, as that loop does in the
* channel. A gain of 0.02 into the 13 pF of load gates puts its crossover near 10 kHz,
* far below the exchange, since a servo that followed every toggle moved the loads.
bservo 0 loadbias i = 0.02*(i(vholdp) + i(vholdn))

.control
* A false operating point, with vcm far from mid-supply, is solved again by source stepping.
* each input over -10, -5, 0, 5 and 10 mV against the other
let grid = vector(5)
let grid[0] = -0.01
let grid[1] = -0.005
let grid[2] = 0
let grid[3] = 0.005
let grid[4] = 0.01
let row = 0
while row < 5
  let column = 0
  while column < 5
    let vx = grid[row]
    let vy = grid[column]
    alter vxd dc=$&vx
    alter vyd dc=$&vy
    op
    if abs(v(vcm) - v(vdd)/2) gt 0.1
      option gminsteps=0
      op
    end
    let vx = grid[row]
    let vy = grid[column]
    let idiff = i(vholdn) - i(vholdp)
    let itail = i(vddcore)
    echo "core grid $&vx $&vy $&idiff $&itail"
    let column = column + 1
  end
  let row = row + 1
end

* output resistance: summing nodes 10 mV apart at zero input
alter vxd dc=0
alter vyd dc=0
alter vholdp dc=0.005
alter vholdn dc=-0.005
op
if abs(v(vcm) - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
end
let apart = i(vholdn) - i(vholdp)
let apart_v = v(sum_p) - v(sum_n)
let cmdev_hold = v(hold) - v(vdd)/2
echo "core_apart_idiff = $&apart"
echo "core_apart_v = $&apart_v"
echo "cmdev_hold = $&cmdev_hold"
.endc
.end
