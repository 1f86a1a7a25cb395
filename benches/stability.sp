stability: differential loop and input common-mode loop in phase 0, with the channel's operating point
.include channel.inc
.include interface.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0

* current injection at the gate links and beside the loadbias break
iinjp 0 gate_p dc 0 ac 0
iinjn 0 gate_n dc 0 ac 0
iinj 0 coreload dc 0 ac 0

.control
op
let cmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
let cmdev_vcm = v(vcm) - v(vdd)/2
let averager_supply_ua = 1e6*i(vddaverager)
echo "cmdev_out = $&cmdev_out"
echo "cmdev_sum = $&cmdev_sum"
echo "cmdev_vcm = $&cmdev_vcm"
echo "averager_supply_ua = $&averager_supply_ua"

* input levels, which the switches bench sweeps over 0.55 to 0.8 V (x) and 0.8 to 1.25 V (y)
let vxcm_v = v(vxcm)
let vycm_v = v(vycm)
echo "vxcm_v = $&vxcm_v"
echo "vycm_v = $&vycm_v"

* differential loop, broken at vgatep and vgaten by voltage and then current injection
* The gate chopper and the pair's gates are not a high impedance beside the summing
* node, so voltage injection alone reads the margin high.
alter vgatep acmag=0.5
alter vgaten acmag=0.5
alter vgaten acphase=180
ac dec 20 10 100meg
let dtv = -(v(sum_p) - v(sum_n))/(v(gate_p) - v(gate_n))
let dtvdb = db(dtv)
let dtvphase = 180/pi*cph(dtv)
meas ac diff_v_phase find dtvphase when dtvdb=0 fall=1
alter vgatep acmag=0
alter vgaten acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 20 10 100meg
* vgatep conducts from the summing node to the gate, so its current is what the
* summing node delivers to the injected gate node
let idelivered = i(vgatep) - i(vgaten)
let dti = -idelivered/(1 + idelivered)
let loop = (ac1.dtv*dti - 1)/(ac1.dtv + dti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac diff_crossover_hz when loopdb=0 fall=1
meas ac diff_phase find loopphase when loopdb=0 fall=1
meas ac diff_dc_gain_db find loopdb at=10
meas ac diff_dc_phase find loopphase at=10
* A loop that is positive at low frequency starts its phase near +180 degrees rather
* than near 0. Its margin is taken a full turn lower, so that an inverted loop reads
* negative instead of near 264 degrees.
let phase_margin_deg = 180 + diff_phase - 360*(diff_dc_phase gt 90)
let voltage_only_margin_deg = 180 + ac1.diff_v_phase
echo "phase_margin_deg = $&phase_margin_deg"
echo "voltage_only_margin_deg = $&voltage_only_margin_deg"
alter iinjp acmag=0
alter iinjn acmag=0

* common-mode loop, opened at loadbias by voltage and then current injection
alter vloadbias acmag=1
ac dec 20 10 100meg
let tv = -v(loadbias)/v(coreload)
alter vloadbias acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let ti = -i(vloadbias)/(1 + i(vloadbias))
let cmloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let cmloopdb = db(cmloop)
let cmloopphase = 180/pi*cph(cmloop)
meas ac cm_crossover_hz when cmloopdb=0 fall=1
meas ac cm_phase find cmloopphase when cmloopdb=0 fall=1
meas ac cm_dc_phase find cmloopphase at=10
let cm_margin_deg = 180 + cm_phase - 360*(cm_dc_phase gt 90)
echo "cm_margin_deg = $&cm_margin_deg"
.endc
.end
