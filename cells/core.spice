.subckt core xp xn yp yn sum_p sum_n so tailbias cascbias pcascbias loadbias vdd vss
xcell xp xn yp yn cellp celln tailbias cascbias pcascbias loadbias vdd vss gilbert
xswap cellp celln sum_p sum_n so vdd vss exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42 $ output matrix: minimum, 22 kohm at slow_cold and 2 fF on each core node
.ends core
