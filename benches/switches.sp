switch on-resistance of the three exchange matrices
.options num_threads=1
vdd vdd 0 {vdd}

* input levels are swept over their ranges below
vlevx levx 0 0.8
vlevy levy 0 0.8
vlevo levo 0 {vdd/2}

* x matrix, straight and crossed
vxsbp xsbp levx 1m
vxsbn xsbn levx 1m
xxs levx levx xsbp xsbn vdd vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1
vxcbp xcbp levx 1m
vxcbn xcbn levx 1m
xxc levx levx xcbp xcbn 0 vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1

* y matrix, straight and crossed
vysbp ysbp levy 1m
vysbn ysbn levy 1m
xys levy levy ysbp ysbn vdd vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2
vycbp ycbp levy 1m
vycbn ycbn levy 1m
xyc levy levy ycbp ycbn 0 vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2

* output matrix, straight and crossed
vosbp osbp levo 1m
vosbn osbn levo 1m
xos levo levo osbp osbn vdd vdd 0 exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42
vocbp ocbp levo 1m
vocbn ocbn levo 1m
xoc levo levo ocbp ocbn 0 vdd 0 exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42

* cmfb switches in phase 2: the refresh capacitor's plate 1 mV above the output, swept over the output range
vcmvcm cmvcm 0 {vdd/2}
vcmout cmout 0 0.9
vcmp1 cmp1 0 0
vcmp2 cmp2 0 {vdd}
xcm cmout cmout cmvcm cmvcm cmvcm cmvcm cmp1 cmp2 vdd 0 cmfb
vcmtest xcm.refop cmout 1m

.control
* output matrix at vdd/2
op
let high = 0.9*v(vdd)
let low = 0.1*v(vdd)
let drive = v(xos.straight) gt high & v(xos.cross) lt low & v(xoc.straight) lt low & v(xoc.cross) gt high
let ro = vector(4)
let ro[0] = 1e-6/(-i(vosbp))
let ro[1] = 1e-6/(-i(vosbn))
let ro[2] = 1e-6/(-i(vocbp))
let ro[3] = 1e-6/(-i(vocbn))
let loop = abs(i(vlevo)) lt 1e-8/vecmax(ro)
if drive & loop & vecmin(ro) gt 0
  let ronout = vecmax(ro)
  echo "ron_out_kohm = $&ronout"
else
  echo "output matrix: no figure, drivers or test loop out of order"
end

* x matrix over 0.55 to 0.8 V
dc vlevx 0.55 0.8 0.05
let high = 0.9*v(vdd)
let low = 0.1*v(vdd)
let drive = v(xxs.straight) gt high & v(xxs.cross) lt low & v(xxc.straight) lt low & v(xxc.cross) gt high
let rx = vector(4)
let rx[0] = vecmax(1e-6/(-i(vxsbp)))
let rx[1] = vecmax(1e-6/(-i(vxsbn)))
let rx[2] = vecmax(1e-6/(-i(vxcbp)))
let rx[3] = vecmax(1e-6/(-i(vxcbn)))
let flow = vecmax(i(vxsbp)) lt 0 & vecmax(i(vxsbn)) lt 0 & vecmax(i(vxcbp)) lt 0 & vecmax(i(vxcbn)) lt 0
let loop = vecmax(abs(i(vlevx))) lt 1e-8/vecmax(rx)
if vecmin(drive) gt 0 & loop & flow
  let ronx = vecmax(rx)
  echo "ron_x_kohm = $&ronx"
else
  echo "x matrix: no figure, drivers or test loop out of order"
end

* y matrix over 0.8 to 1.25 V
* the whole range is swept because the y gates are weakest mid-range (1.0 to 1.15 V),
* where the nfet fades before the pfet takes over, and not at the low end
dc vlevy 0.8 1.25 0.025
let high = 0.9*v(vdd)
let low = 0.1*v(vdd)
let drive = v(xys.straight) gt high & v(xys.cross) lt low & v(xyc.straight) lt low & v(xyc.cross) gt high
let ry = vector(4)
let ry[0] = vecmax(1e-6/(-i(vysbp)))
let ry[1] = vecmax(1e-6/(-i(vysbn)))
let ry[2] = vecmax(1e-6/(-i(vycbp)))
let ry[3] = vecmax(1e-6/(-i(vycbn)))
let flow = vecmax(i(vysbp)) lt 0 & vecmax(i(vysbn)) lt 0 & vecmax(i(vycbp)) lt 0 & vecmax(i(vycbn)) lt 0
let loop = vecmax(abs(i(vlevy))) lt 1e-8/vecmax(ry)
if vecmin(drive) gt 0 & loop & flow
  let rony = vecmax(ry)
  echo "ron_y_kohm = $&rony"
else
  echo "y matrix: no figure, drivers or test loop out of order"
end

* cmfb switches over the output range, which they carry in phase 2
dc vcmout 0.2 1.5 0.05
let high = 0.9*v(vdd)
let low = 0.1*v(vdd)
let drive = v(xcm.p2b) lt low
let rc = vecmax(1e-6/(-i(vcmtest)))
let flow = vecmax(i(vcmtest)) lt 0
if vecmin(drive) gt 0 & flow
  let roncmfb = rc
  echo "ron_cmfb_kohm = $&roncmfb"
else
  echo "cmfb switches: no figure, drivers or test loop out of order"
end
.endc
.end
