powerdown: supply current and bias levels with pd high from the start and the clock running
.include channel.inc
.include interface.inc
vdd vdd 0 {vdd}
.include clocked.inc
.param pd_on=1 pd_fall=1
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save i(vdd) v(vdd) v(ibias) v(iref) v(cascbias) v(pcascbias) v(loadbias) v(vxcm) v(vycm) v(vcm) v(cmctl) v(outp) v(outn) v(sum_p) v(sum_n)
tran 20n 12.9u 0 50n

* one whole equalization period from phase 0, so that any switching in power-down is counted whole
meas tran idd avg i(vdd) from=2.8125u to=12.8125u
let supply_current_a = -idd
echo "supply_current_a = $&supply_current_a"
meas tran supply_v avg v(vdd) from=2.8125u to=12.8125u
echo "supply_v = $&supply_v"

* levels on the blocks' ports
* A failed meas keeps its old value, so each level is cleared first and a failure prints no number.
foreach node ibias iref cascbias pcascbias loadbias vxcm vycm vcm cmctl outp outn sum_p sum_n
  unlet level
  meas tran level avg v($node) from=2.8125u to=12.8125u
  echo "level_$node = $&level"
end
.endc
.end
