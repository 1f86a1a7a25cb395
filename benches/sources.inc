* reference current
ibias 0 ibias dc 1u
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
