linearity: each input swept over +/-amp (10 mV) with the other at +/-amp, phase 0 frozen
.include ../cells/core.spice
.include ../cells/detector.spice
.include interface.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0
.param amp=0.01
vamp amplitude 0 dc {amp}
xdut xp xn yp yn outp outn vxcm vycm ibias sx sy so p1 p2 pd vdd 0 detector

* One operating point of the sweep at fast_hot (x at +6 mV, y at +10 mV) took vcm to 15.5 kV,
* the false solution of the divider's xhigh_po bodies that the offset and test-mode decks met.
* Every operating point starts vcm at mid-supply.
.nodeset v(xdut.vcm)={vdd/2}

* The nodeset is not always enough (x at +6 mV, y at +10 mV at fast_hot and 1.71 V), and one full-scale
* point at tt and 85 C took the outputs to 2.25 kV. A point that lands more than 0.1 V off mid-supply is
* solved again by source stepping alone, and the default dynamic gmin stepping is then restored.

.control
* full scale from two operating points
op
if abs(v(xdut.vcm) - v(vdd)/2) gt 0.1 or abs((v(outp) + v(outn))/2 - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
  option gminsteps=1
end
let amplitude = v(amplitude)
set amp = "$&amplitude"
let op_zero_vout = v(outp) - v(outn)
let cmdev_zero_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_zero_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
let cmdev_vcm = v(xdut.vcm) - v(vdd)/2
echo "op_zero_vout = $&op_zero_vout"
echo "cmdev_zero_out = $&cmdev_zero_out"
echo "cmdev_zero_sum = $&cmdev_zero_sum"
echo "cmdev_vcm = $&cmdev_vcm"
alter vxd dc=$amp
alter vyd dc=$amp
op
if abs(v(xdut.vcm) - v(vdd)/2) gt 0.1 or abs((v(outp) + v(outn))/2 - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
  option gminsteps=1
end
let op_vout = v(outp) - v(outn)
let cmdev_full_out = (v(outp) + v(outn))/2 - v(xdut.vcm)
let cmdev_full_sum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
echo "op_vout = $&op_vout"
echo "cmdev_full_out = $&cmdev_full_out"
echo "cmdev_full_sum = $&cmdev_full_sum"

* each input swept in tenths of its amplitude with the other at +/- the amplitude, one operating point a step
* A dc sweep here can jump to a false solution beyond the rails, so every point is solved afresh.
foreach other 1 -1
  let level = $other*$amp
  alter vyd dc=$&level
  foreach step -1 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1
    let level = $step*$amp
    alter vxd dc=$&level
    op
    if abs(v(xdut.vcm) - v(vdd)/2) gt 0.1 or abs((v(outp) + v(outn))/2 - v(vdd)/2) gt 0.1
      option gminsteps=0
      op
      option gminsteps=1
    end
    * the operating point starts a new plot, which no longer holds level
    let level = $step*$amp
    let vout = v(outp) - v(outn)
    let cmout = (v(outp) + v(outn))/2 - v(xdut.vcm)
    let cmsum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
    echo "sweep x_at_$other $&level $&vout $&cmout $&cmsum"
  end
end
foreach other 1 -1
  let level = $other*$amp
  alter vxd dc=$&level
  foreach step -1 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1
    let level = $step*$amp
    alter vyd dc=$&level
    op
    if abs(v(xdut.vcm) - v(vdd)/2) gt 0.1 or abs((v(outp) + v(outn))/2 - v(vdd)/2) gt 0.1
      option gminsteps=0
      op
      option gminsteps=1
    end
    * the operating point starts a new plot, which no longer holds level
    let level = $step*$amp
    let vout = v(outp) - v(outn)
    let cmout = (v(outp) + v(outn))/2 - v(xdut.vcm)
    let cmsum = (v(xdut.sum_p) + v(xdut.sum_n))/2 - v(xdut.vcm)
    echo "sweep y_at_$other $&level $&vout $&cmout $&cmsum"
  end
end
.endc
.end
