.subckt exchange ap an bp bn sel vdd vss wn=4 wp=4 lgn=0.35 lgp=0.35 wd=1 ldp=0.15 kdp=1

* gate drive
* One pfet of each inverter is off in any static state, and at l=0.15 it leaks 30 to 120 nA at
* fast_hot. Matrices outside the drawn core take ldp=0.18 with their pfets kdp=1.2 times wider,
* which keeps the drive and cuts that leakage to about 1 nA.
* sel reaches the cross driver through an always-on pass gate, which delays it about as much as the
* input inverter delays the straight driver. Both drives then switch together and the injection stays balanced.
xinn selb sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, loaded by one driver gate
xinp selb sel vdd vdd sky130_fd_pr__pfet_01v8 l={ldp} w={0.84*kdp} nf=1 ad={0.24*kdp} as={0.24*kdp} pd={1.68*kdp+0.58} ps={1.68*kdp+0.58} $ twice the nfet for mobility
xpgn sel vdd selpass vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, delay matches the input inverter
xpgp sel vss selpass vdd sky130_fd_pr__pfet_01v8 l={ldp} w={0.84*kdp} nf=1 ad={0.24*kdp} as={0.24*kdp} pd={1.68*kdp+0.58} ps={1.68*kdp+0.58} $ always on, delay matches the input inverter
xstn straight selb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wd} nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)} $ wd per matrix, for edges near 0.3 ns on the switch gates
xstp straight selb vdd vdd sky130_fd_pr__pfet_01v8 l={ldp} w={2*wd*kdp} nf=1 ad={2*wd*kdp*0.29} as={2*wd*kdp*0.29} pd={2*(2*wd*kdp+0.29)} ps={2*(2*wd*kdp+0.29)} $ twice the nfet for mobility
xcrn cross selpass vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wd} nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)} $ same as the straight driver
xcrp cross selpass vdd vdd sky130_fd_pr__pfet_01v8 l={ldp} w={2*wd*kdp} nf=1 ad={2*wd*kdp*0.29} as={2*wd*kdp*0.29} pd={2*(2*wd*kdp+0.29)} ps={2*(2*wd*kdp+0.29)} $ same as the straight driver

* straight gates
xn1 ap straight bp vss sky130_fd_pr__nfet_01v8_lvt l={lgn} w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized per matrix, for on-resistance or charge balance at its level
xp1 ap cross bp vdd sky130_fd_pr__pfet_01v8_lvt l={lgp} w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ sized per matrix, for on-resistance or charge balance at its level
xn2 an straight bn vss sky130_fd_pr__nfet_01v8_lvt l={lgn} w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ identical in every path
xp2 an cross bn vdd sky130_fd_pr__pfet_01v8_lvt l={lgp} w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ identical in every path

* crossed gates
xn3 ap cross bn vss sky130_fd_pr__nfet_01v8_lvt l={lgn} w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ identical in every path
xp3 ap straight bn vdd sky130_fd_pr__pfet_01v8_lvt l={lgp} w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ identical in every path
xn4 an cross bp vss sky130_fd_pr__nfet_01v8_lvt l={lgn} w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ identical in every path
xp4 an straight bp vdd sky130_fd_pr__pfet_01v8_lvt l={lgp} w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ identical in every path
.ends
