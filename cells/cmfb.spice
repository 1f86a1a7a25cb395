.subckt cmfb outp outn cmctl vcm vbcm vdc p1 p2 vdd vss

* local complementary gates
xi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice for mobility
xi2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice for mobility

* sense
xcsp outp cmctl sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, twice the control gates and wiring on cmctl
xcsn outn cmctl sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* refresh
xcrp refop refcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, switched resistance 2.5 Mohm at 400 kHz
xcrn refon refcn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* phase 1: refresh capacitors to the references
xs1 refop p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ conducts at vcm at every corner
xs2 refop p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts at vcm at every corner
xs3 refcp p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs1
xs4 refcp p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs2
xs5 refon p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs1
xs6 refon p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs2
xs7 refcn p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs1
xs8 refcn p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs2

* phase 2: refresh capacitors across the sense capacitors
xs9 refop p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries the low end of the output swing
xs10 refop p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the high end of the output swing
xs11 refcp p2 cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs1
xs12 refcp p2b cmctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs2
xs13 refon p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs9
xs14 refon p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs10
xs15 refcn p2 cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xs1
xs16 refcn p2b cmctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs2

* dc path, ten times the switched resistance
xrdp outp cmctl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ 25 Mohm
xrdn outn cmctl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ 25 Mohm
xrd1 cmctl vdc vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ with xrd2, twice the conductance of xrdp
xrd2 cmctl vdc vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ with xrd1, twice the conductance of xrdp

* estimated wiring
cwp1 p1b vss 2f
cwp2 p2b vss 2f
.ends
