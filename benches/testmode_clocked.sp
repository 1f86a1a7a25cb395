testmode, clocked: the channel at +10/+10 mV in test mode, exchange frozen in phase 0 while p1 and p2 run
.include channel.inc
.include interface.inc
vdd vdd 0 {vdd}
.include clocked.inc
.param test_enable=1 frozen_phase=0

vxd xd 0 dc 10m
vyd yd 0 dc 10m

.control
save v(outp) v(outn) v(vcm) v(vdd) v(sx) v(sy) v(so) v(p1) v(p2)
tran 20n 22.8125u

* logic levels at each time point
let half = v(vdd)/2
let points = length(half)
let sx_high = v(sx) gt half
let sy_high = v(sy) gt half
let so_high = v(so) gt half
let p1_high = v(p1) gt half
let p2_high = v(p2) gt half

* exchange edges over the whole run, since phase 0 is also the reset state
let sx_changes = sx_high[1,points-1] - sx_high[0,points-2]
let sy_changes = sy_high[1,points-1] - sy_high[0,points-2]
let so_changes = so_high[1,points-1] - so_high[0,points-2]
let exchange_edges = floor((mean(abs(sx_changes)) + mean(abs(sy_changes)) + mean(abs(so_changes)))*(points-1) + 0.5)
echo "exchange_edges = $&exchange_edges"

* p1 and p2 start low in reset, so each fall ends a whole pulse
let p1_changes = p1_high[1,points-1] - p1_high[0,points-2]
let p2_changes = p2_high[1,points-1] - p2_high[0,points-2]
let p1_pulses = floor(mean(p1_changes lt 0)*(points-1) + 0.5)
let p2_pulses = floor(mean(p2_changes lt 0)*(points-1) + 0.5)
echo "p1_pulses = $&p1_pulses"
echo "p2_pulses = $&p2_pulses"

* output over the last period against the frozen operating point at time zero
let vout = v(outp) - v(outn)
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
meas tran vout_frozen find vout at=0
meas tran vout_clocked avg vout from=12.8125u to=22.8125u
meas tran cmdev_out_max max vcmdev_out from=12.8125u to=22.8125u
meas tran cmdev_out_min min vcmdev_out from=12.8125u to=22.8125u
let deviation_pct = 100*(vout_clocked - vout_frozen)/vout_frozen
echo "vout_frozen = $&vout_frozen"
echo "deviation_pct = $&deviation_pct"
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
.endc
.end
