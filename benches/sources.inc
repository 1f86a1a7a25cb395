* power-down pin and reference current
* pd stays low unless a deck sets pd_on after the include, and then falls at pd_fall.
* The chip's reference is off in power-down, so the 1 uA steps with pd.
.param pd_on=0 pd_fall=1
vpd pd 0 pwl(0 {pd_on*vdd} {pd_fall} {pd_on*vdd} {pd_fall+1n} 0)
ibias 0 ibias pwl(0 {(1-pd_on)*1u} {pd_fall} {(1-pd_on)*1u} {pd_fall+1n} 1u)
rbias ibias 0 100meg

* differential inputs from 5 kohm and 1 pF a side, set by vxd and vyd in each deck
exp xps vxcm xd 0 0.5
exn xns vxcm xd 0 -0.5
eyp yps vycm yd 0 0.5
eyn yns vycm yd 0 -0.5
rxp xps xp 5k
rxn xns xn 5k
ryp yps yp 5k
ryn yns yn 5k
cxp xp 0 1p
cxn xn 0 1p
cyp yp 0 1p
cyn yn 0 1p
