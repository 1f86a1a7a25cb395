switch on-resistance of the three exchange matrices and the cmfb's refresh path
.options num_threads=1
vdd vdd 0 {vdd}

* input levels are swept over their ranges below
vlevx levx 0 0.8
vlevy levy 0 0.8
vlevo levo 0 {vdd/2}

* Every matrix has ap at the level, an 2 mV above it and both b ports 1 mV above it.
* A straight path then draws current out of bp and into bn, a crossed one the reverse,
* and the off path of each b port subtracts from the on path's current.

* x matrix, straight and crossed
vxsan xsan levx 2m
vxsbp xsbp levx 1m
vxsbn xsbn levx 1m
xxs levx xsan xsbp xsbn vdd vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2
vxcan xcan levx 2m
vxcbp xcbp levx 1m
vxcbn xcbn levx 1m
xxc levx xcan xcbp xcbn 0 vdd 0 exchange wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.18 kdp=1.2

* y matrix, straight and crossed
vysan ysan levy 2m
vysbp ysbp levy 1m
vysbn ysbn levy 1m
xys levy ysan ysbp ysbn vdd vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2
vycan ycan levy 2m
vycbp ycbp levy 1m
vycbn ycbn levy 1m
xyc levy ycan ycbp ycbn 0 vdd 0 exchange wn=12 wp=12 lgn=0.35 lgp=0.35 wd=2 ldp=0.18 kdp=1.2

* output matrix, straight and crossed
vosan osan levo 2m
vosbp osbp levo 1m
vosbn osbn levo 1m
xos levo osan osbp osbn vdd vdd 0 exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42
vocan ocan levo 2m
vocbp ocbp levo 1m
vocbn ocbn levo 1m
xoc levo ocan ocbp ocbn 0 vdd 0 exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42

* cmfb in phase 2 (xcm2p, xcm2n) and phase 1 (xcm1p, xcm1n), one output driven at a time
vcmvcm cmvcm 0 {vdd/2}
vcmout cmout 0 0.9
vcmacp cmacp cmout 0 ac 1
vcmacn cmacn cmout 0 ac 1
xcm2p cmacp cmout cm2p cmvcm cmvcm cmvcm 0 vdd 0 vdd 0 cmfb
xcm1p cmacp cmout cm1p cmvcm cmvcm cmvcm vdd 0 0 vdd 0 cmfb
xcm2n cmout cmacn cm2n cmvcm cmvcm cmvcm 0 vdd 0 vdd 0 cmfb
xcm1n cmout cmacn cm1n cmvcm cmvcm cmvcm vdd 0 0 vdd 0 cmfb
vcm2p cm2p cmvcm 0
vcm1p cm1p cmvcm 0
vcm2n cm2n cmvcm 0
vcm1n cm1n cmvcm 0

.control
* output matrix at vdd/2
op
let ro = vector(4)
let ro[0] = 1e-6/(-i(vosbp))
let ro[1] = 1e-6/i(vosbn)
let ro[2] = 1e-6/i(vocbp)
let ro[3] = 1e-6/(-i(vocbn))
let loop = abs(i(vlevo)) lt 1e-8/vecmax(ro)
if loop & vecmin(ro) gt 0
  let ronout = vecmax(ro)
  echo "ron_out_kohm = $&ronout"
else
  echo "output matrix: no figure, a path conducts the wrong way or the test loop leaks"
end

* x matrix over 0.55 to 0.8 V
dc vlevx 0.55 0.8 0.05
let rx = vector(4)
let rx[0] = vecmax(1e-6/(-i(vxsbp)))
let rx[1] = vecmax(1e-6/i(vxsbn))
let rx[2] = vecmax(1e-6/i(vxcbp))
let rx[3] = vecmax(1e-6/(-i(vxcbn)))
let flow = vecmax(i(vxsbp)) lt 0 & vecmin(i(vxsbn)) gt 0 & vecmin(i(vxcbp)) gt 0 & vecmax(i(vxcbn)) lt 0
let loop = vecmax(abs(i(vlevx))) lt 1e-8/vecmax(rx)
if loop & flow
  let ronx = vecmax(rx)
  echo "ron_x_kohm = $&ronx"
else
  echo "x matrix: no figure, a path conducts the wrong way or the test loop leaks"
end

* y matrix over 0.8 to 1.25 V
* the whole range is swept because the y gates are weakest mid-range (1.0 to 1.15 V),
* where the nfet fades before the pfet takes over, and not at the low end
dc vlevy 0.8 1.25 0.025
let ry = vector(4)
let ry[0] = vecmax(1e-6/(-i(vysbp)))
let ry[1] = vecmax(1e-6/i(vysbn))
let ry[2] = vecmax(1e-6/i(vycbp))
let ry[3] = vecmax(1e-6/(-i(vycbn)))
let flow = vecmax(i(vysbp)) lt 0 & vecmin(i(vysbn)) gt 0 & vecmin(i(vycbp)) gt 0 & vecmax(i(vycbn)) lt 0
let loop = vecmax(abs(i(vlevy))) lt 1e-8/vecmax(ry)
if loop & flow
  let rony = vecmax(ry)
  echo "ron_y_kohm = $&rony"
else
  echo "y matrix: no figure, a path conducts the wrong way or the test loop leaks"
end

* cmfb refresh path over the output range, which it carries in phase 2
* The refresh capacitor's plates are not ports, so the path is read from outp (or outn)
* to cmctl, as the transfer admittance of phase 2 less that of phase 1, which removes
* the sense capacitor and the dc path. The real part of its inverse is the switch at the
* output in series with the one at cmctl, each raised by the plates' own capacitance
* against the refresh capacitor, and so at least the output switch's on-resistance.
* With the refresh capacitor it gives the path's settling time constant. Both
* frequencies lie well below the path's corner of a few hundred MHz, where the real
* part is flat.
set roncmfb = 0
set cmfbflow = 1
foreach level 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50
  alter vcmout dc = $level
  ac lin 2 10meg 100meg
  let zp = 1/(i(vcm2p) - i(vcm1p))
  let zn = 1/(i(vcm2n) - i(vcm1n))
  let rc = 1e-3*vecmax(real(zp))
  let rn = 1e-3*vecmax(real(zn))
  if rn gt rc
    let rc = rn
  end
  if vecmin(real(zp)) le 0 | vecmin(real(zn)) le 0 | vecmax(imag(zp)) ge 0 | vecmax(imag(zn)) ge 0
    set cmfbflow = 0
  end
  if rc gt $roncmfb
    set roncmfb = $&rc
  end
end
if $cmfbflow
  echo "ron_cmfb_kohm = $roncmfb"
else
  echo "cmfb refresh path: no figure, it does not conduct as a series resistance and capacitance"
end
.endc
.end
