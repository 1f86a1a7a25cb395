.subckt cmfb outp outn cmctl vcm vbcm vdc p1 p2 pd vdd vss

* local complementary gates
xi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice for mobility
xi2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice for mobility

* sense
xcsp outp cmctl sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, twice the control gates and wiring on cmctl
xcsn outn cmctl sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* refresh
xcrp refop refcp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 10 fF, about 230 Mohm at 400 kHz with its junctions, over ten times the OTA's output resistance
xcrn refon refcn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 10 fF

* phase 1: refresh capacitors shorted
* Shorting gives them the charge that vcm and vbcm would, since the two are equal,
* and keeps the switches' channel charge off vcm.
xs1 refop p1 refcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, CMOS since the plates sit anywhere in the output range
xs2 refop p1b refcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs5 refon p1 refcn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xs1
xs6 refon p1b refcn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xs2

* phase 2: refresh capacitors across the sense capacitors
xs9 refop p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the low end of the output swing
xs10 refop p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the high end of the output swing
xs11 refcp p2 cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cmctl sits at vcm, where the nfet alone conducts at every corner
xd11 cmctl p2b cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches xs11 and takes back its channel charge
xs13 refon p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xs9
xs14 refon p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xs10
xs15 refcn p2 cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xs11
xd15 cmctl p2b cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xd11

* dc path
xrdp outp cmctl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ 25 Mohm
xrdn outn cmctl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ 25 Mohm
xrd1 cmctl vdc vss sky130_fd_pr__res_xhigh_po w=0.35 l=3390 $ the conductance of xrdp, so cmctl follows the output common mode by two thirds, as the sense capacitors do against the control gates

* power-down
xoffctl cmctl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, an nfet alone, since a pfet of minimum size leaks over a hundred times more at fast_hot

* estimated wiring
cwp1 p1b vss 2f
cwp2 p2b vss 2f
cwpd pd vss 5f
.ends
