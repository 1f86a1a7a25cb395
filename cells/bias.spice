.subckt bias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd vss

* reference diode, also the gilbert tail's master
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ one tail unit at 1 uA

* nfet sinks
xsinkavg iref ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1 uA to the averager
xsinkp pref ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1 uA into the pfet master

* pfet master and sources
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide for 0.1 V vdsat, since cascbias leaves 0.3 V at slow_cold
xsrcx vxcm pref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1 uA, matched to the master
xsrcy vycm pref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1 uA, matched to the master
xsrcc cascbias pref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1 uA, matched to the master

* x input level: x pair replica over the tail's 0.15 V
xrepx vxcm vxcm xlow vss sky130_fd_pr__nfet_01v8 l=2 w=50 ad=14.5 as=14.5 pd=101 ps=101 $ one x unit at 1 uA, the x pair's density
xrxlow xlow vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ 150 kohm, 0.15 V across the tail

* y input level: y device replica over 0.38 V
xrepy0 vycm vycm ylow vss sky130_fd_pr__nfet_01v8 l=10 w=25 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ one whole y device at 1 uA
xrepy1 vycm vycm ylow vss sky130_fd_pr__nfet_01v8 l=10 w=25 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ one whole y device at 1 uA
xrepy2 vycm vycm ylow vss sky130_fd_pr__nfet_01v8 l=10 w=25 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ one whole y device at 1 uA
xrepy3 vycm vycm ylow vss sky130_fd_pr__nfet_01v8 l=10 w=25 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ one whole y device at 1 uA
xrylow ylow vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=51 $ 376 kohm, 0.23 V across the x pair

* cascode gate: cascode replica over 0.6 V
xrepc cascbias cascbias clow vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode unit at 1 uA
xrclow clow vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=81 $ 600 kohm, 0.15 V across the y quad

* load cascode gate: cascode replica under 0.4 V
xsinkpc pcascbias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1 uA, matched to the reference
xreppc pcascbias pcascbias ptop vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one load cascode unit at 1 uA, the cascodes' density
xrptop vdd ptop vss sky130_fd_pr__res_xhigh_po w=0.35 l=54 $ 400 kohm, 0.4 V across the loads

* The input matrices draw charge at every swap, so vxcm and vycm are held by capacitors as well as their diodes.
xdecx vxcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* mid-supply
xrtop0 vcmtop vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=244 $ 1.8 Mohm, one body so that no node hangs between resistors
xrbot0 vcm vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=244 $ matches xrtop0
xdecm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xdecy vycm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* power-down
* The pull-ups are l=0.5, because a pfet of l=0.15 leaks a few nA at fast_hot into the node
* that it faces in normal operation.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, where a pfet of l=0.15 would leak about 30 nA at fast_hot
xoffref ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, takes the reference diode's gate and every nfet mirrored from it to vss
xoffpref pref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, pfet master and its three sources off
xoffcasc cascbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cascode replica and xrclow without current
xoffpcasc pcascbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, load cascodes off, and xrptop with vdd at both ends
xoffx vxcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x replica and xrxlow without current
xoffy vycm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, y replica and xrylow without current
* The divider opens at its top, so vcm falls to vss through xrbot0. vdc follows it, and the
* CMFB's DC path then has vss at every end.
xoffcm vcmtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of 8, a few kohm against the divider's 3.6 Mohm, which leaves vcm under 1 mV low

* estimated wiring
cwibias ibias vss 20f
cwpref pref vss 10f
cwcascbias cascbias vss 20f
cwpcascbias pcascbias vss 20f
cwvycm vycm vss 20f
cwvxcm vxcm vss 20f
cwvcm vcm vss 30f
cwiref iref vss 20f
cwpd pd vss 10f
cwpdb pdb vss 10f
cwvcmtop vcmtop vss 5f
.ends bias
