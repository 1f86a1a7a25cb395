.subckt bias ibias cascbias pcascbias vxcm vycm vcm iref vdd vss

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
xrtop0 vdd vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=244 $ 1.8 Mohm, one body so that no node hangs between resistors
xrbot0 vcm vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=244 $ matches xrtop0
xdecm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xdecy vycm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* estimated wiring
cwibias ibias vss 20f
cwpref pref vss 10f
cwcascbias cascbias vss 20f
cwpcascbias pcascbias vss 20f
cwvycm vycm vss 20f
cwvxcm vxcm vss 20f
cwvcm vcm vss 30f
cwiref iref vss 20f
.ends bias
