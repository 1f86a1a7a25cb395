testmode, frozen part: the four phases at zero input, each from an operating point
.include channel.inc
.include interface.inc
vdd vdd 0 {vdd}
.include frozen.inc
vxd xd 0 dc 0
vyd yd 0 dc 0

* vcm starts at mid-supply, since the divider's xhigh_po bodies have a false solution near -15.5 kV
* that gmin stepping can walk into, as one test-mode draw at fast_hot did.
.nodeset v(vcm)={vdd/2}

.control
alter vxd dc=0.01
alter vyd dc=0.01
op
let op_vout = v(outp) - v(outn)
let cmdev_full_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_full_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "op_vout = $&op_vout"
echo "cmdev_full_out = $&cmdev_full_out"
echo "cmdev_full_sum = $&cmdev_full_sum"
let supply = v(vdd)
set supplyvolts = "$&supply"

alter vxd dc=0
alter vyd dc=0
op
let op_zero_vout = v(outp) - v(outn)
let frozen0_vout = op_zero_vout
let cmdev_frozen0_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_frozen0_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "op_zero_vout = $&op_zero_vout"
echo "frozen0_vout = $&frozen0_vout"
echo "cmdev_frozen0_out = $&cmdev_frozen0_out"
echo "cmdev_frozen0_sum = $&cmdev_frozen0_sum"

alter vsy dc=0
alter vso dc=0
op
let frozen1_vout = v(outp) - v(outn)
let cmdev_frozen1_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_frozen1_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "frozen1_vout = $&frozen1_vout"
echo "cmdev_frozen1_out = $&cmdev_frozen1_out"
echo "cmdev_frozen1_sum = $&cmdev_frozen1_sum"

alter vsx dc=0
alter vso dc=$supplyvolts
op
let frozen2_vout = v(outp) - v(outn)
let cmdev_frozen2_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_frozen2_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "frozen2_vout = $&frozen2_vout"
echo "cmdev_frozen2_out = $&cmdev_frozen2_out"
echo "cmdev_frozen2_sum = $&cmdev_frozen2_sum"

alter vsy dc=$supplyvolts
alter vso dc=0
op
let frozen3_vout = v(outp) - v(outn)
let cmdev_frozen3_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_frozen3_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "frozen3_vout = $&frozen3_vout"
echo "cmdev_frozen3_out = $&cmdev_frozen3_out"
echo "cmdev_frozen3_sum = $&cmdev_frozen3_sum"
.endc
.end
