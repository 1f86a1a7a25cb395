.subckt averager sum_p sum_n gate_p gate_n outp outn cmctl loadbias vcm iref vbcm vdc chop pd vdd vss

* reference mirror
xp0u1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ iref diode, same density as the folding sources
xp0u2 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xp0u1
xpb1 vbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA, drain near the diode's own V_SD
xpb2 vbnc iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA

* sink bias through a cascoded replica
xnr nr vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of a sink
xncr vbn vbnc nr vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of a sink cascode
xncd vbnc vbnc nz vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode replica at the same density
xrn nz vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=54 $ 400 kohm, 0.2 V across each sink

* source bias through a cascoded replica
xnb3 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA
xnb3c vbp vbnc n3 vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps the replica ratio at any vbp
xpr px vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tenth of a folding source
xpcr vbp vbpc px vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of a pfet cascode
xnb4 n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA
xnb4c vbpc vbnc n4 vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps the ratio at low vbpc (slow_cold)
xpcd vbpc vbpc pw vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode replica at the same density
xrp vdd pw vss sky130_fd_pr__res_xhigh_po w=0.35 l=54 $ 400 kohm, 0.2 V across each source

* tail bias from a replica of the pair's source node
xpt vtq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one folding source unit, so the tail scales with the folds and the sink bias errors cancel at the outputs
xptc vtb vbpc vtq vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of a pfet cascode, holds xpt at the folds' V_SD
xrpr vtb vcm trn vss sky130_fd_pr__nfet_01v8 w=2.08 l=2 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 $ pair density at 0.5 uA, places trn at the tail's drain voltage
xtr trn vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one tail unit

* input pair and tail
* The gate links come in on ports of their own, so that a bench can read the current
* that the gate chopper draws from the summing nodes and break the OTA's loop at
* zero-volt sources of its own.
* The chopper runs on so, which toggles at every phase edge. On sx or sy its edges
* would all follow phases of one so level, and the gate chopper would rectify the
* core's phase ripple at the summing nodes.
rinp gate_p inp sky130_fd_pr__res_generic_m1 w=0.5 l=1 $ metal link
rinn gate_n inn sky130_fd_pr__res_generic_m1 w=0.5 l=1 $ metal link
xchopgate inp inn ga gb chop vdd vss exchange wn=0.42 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42 ldp=0.18 kdp=1.2 $ minimum for charge, 22 kohm at vcm against the gates
xm1a fa ga tail vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 25 um2, since the choppers take out its offset and the gate chopper switches its capacitance; gm/ID near 18 at 3 uA
xm1b fb gb tail vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 25 um2, since the choppers take out its offset and the gate chopper switches its capacitance; gm/ID near 18 at 3 uA
xmt1 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6 uA in units of the replica xtr
xmt2 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt3 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt4 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt5 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt6 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt7 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt8 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt9 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt10 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt11 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1
xmt12 tail vtb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xmt1

* folding sources and cascodes
xpsa1 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, wide for V_dsat near 0.09 V, so the fold's conductance stays low at 0.2 V; gm/ID near 14 at 5 uA
xpsa2 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa3 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa4 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa5 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa6 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa7 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa8 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa9 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsa10 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsa1
xpsb1 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, wide for V_dsat near 0.09 V, so the fold's conductance stays low at 0.2 V; gm/ID near 14 at 5 uA
xpsb2 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb3 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb4 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb5 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb6 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb7 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb8 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb9 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpsb10 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpsb1
xpca outp vbpc ca vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for A_VT, since no chopper covers it; gm/ID near 15, low V_dsat for the 1.40 V swing
xpcb outn vbpc cb vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for A_VT, since no chopper covers it; gm/ID near 15, low V_dsat for the 1.40 V swing
xnca outp vbnc ya vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um2 for A_VT, since no chopper covers it; gm/ID near 18, low V_dsat for the 0.31 V swing
xncb outn vbnc yb vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um2 for A_VT, since no chopper covers it; gm/ID near 18, low V_dsat for the 0.31 V swing
xnsa1 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, wide for V_dsat near 0.11 V, so the sink's conductance stays low at 0.2 V; gm/ID near 15 at 2 uA
xnsa2 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsa1
xnsa3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsa1
xnsa4 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsa1
xnsb1 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, wide for V_dsat near 0.11 V, so the sink's conductance stays low at 0.2 V; gm/ID near 15 at 2 uA
xnsb2 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsb1
xnsb3 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsb1
xnsb4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xnsb1

* choppers at the folding nodes and the sinks' drains
xchopfold fa fb ca cb chop vdd vss exchange wn=0.42 wp=2 lgn=0.35 lgp=0.35 wd=0.42 ldp=0.18 kdp=1.2 $ pfet carries the folds near vdd - 0.2 V, 2.2 kohm at fast_hot against the cascodes' 32 kohm
xchopsink sa sb ya yb chop vdd vss exchange wn=1 wp=0.42 lgn=0.35 lgp=0.35 wd=0.42 ldp=0.18 kdp=1.2 $ nfet carries the sinks near 0.2 V, 1.7 kohm at fast_hot against the cascodes' 26 kohm

* common-mode control pair
* The drain resistors are high_po, a linear model, because the xhigh_po body's voltage
* coefficient made them a noticeable share of every channel simulation's time.
xrca fa da vss sky130_fd_pr__res_high_po w=0.69 l=1290 $ 0.61 Mohm, drops the drain to cmret's level at 1.5 uA so that xc1a and xc2a see the same V_DS; 0.69 wide, where poly CD barely moves it against the res corners
xc1a da cmctl cmsrc vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 at W/L of 5 for gm/ID near 22, since the drain resistors take away the V_DS offset of the shorter L
xrcb fb db vss sky130_fd_pr__res_high_po w=0.69 l=1290 $ 0.61 Mohm, drops the drain to cmret's level at 1.5 uA so that xc1b and xc2b see the same V_DS; 0.69 wide, where poly CD barely moves it against the res corners
xc1b db cmctl cmsrc vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 at W/L of 5 for gm/ID near 22, since the drain resistors take away the V_DS offset of the shorter L
xc2a cmret vbcm cmsrc vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xc1a
xc2b cmret vbcm cmsrc vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xc1b
xct1 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 uA in sink units, for the loop's DC gain against fold and tail current mismatch
xct2 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct3 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct4 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct5 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct6 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct7 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct8 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct9 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct10 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct11 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xct12 cmsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xct1
xpd1 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ returns the reference side to the folds, doubling the control gain
xpd2 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpd1
xpd3 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpd1
xpd4 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpd1
xpd5 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpd1
xpd6 cmq cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpd1
xpdc cmret vbpc cmq vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ holds the return diode at the folds' V_SD, at the folding cascodes' density for 3 uA
xpma1 fa cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.5 uA in three units, wide enough to stay saturated at the folds' 0.2 V
xpma2 fa cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpma1
xpma3 fa cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpma1
xpmb1 fb cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.5 uA in three units, wide enough to stay saturated at the folds' 0.2 V
xpmb2 fb cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpmb1
xpmb3 fb cmret vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xpmb1

* the control pair balances with its gate at vcm, so vbcm and vdc both equal vcm
rbcm vcm vbcm sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ metal link
rdc vcm vdc sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ metal link

* feedback
xrfp1 outp sum_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=1720 $ R_f, 12.7 Mohm at tt for 0.6 V full scale, one body so that no node hangs between resistors
xrfn1 outn sum_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=1720 $ R_f, matches xrfp1
xcfp1 outp sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f, 6.3 pF keeps tau near 80 us
xcfp2 outp sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f
xcfp3 outp sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f
xcfp4 outp sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f
xcfn1 outn sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f, 6.3 pF keeps tau near 80 us
xcfn2 outn sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f
xcfn3 outn sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f
xcfn4 outn sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ quarter of C_f

* input common-mode loop
xs1a sensea sum_p senses vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load on the summing node
xs1b sensea sum_n senses vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load on the summing node
xs2a senseb vcm senses vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs1a
xs2b senseb vcm senses vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs1b
xst senses vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA, one sink unit
xda sensea sensea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA
xdb senseb senseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA
xma ahuja sensea vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half mirror, sets the loop transconductance near 1.4 uS
xmb mirrorq senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half mirror
xmbq mirror vbpc mirrorq vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ xpq's density, so that xmb sees the V_SD of xma
xnd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.125 uA
xno loadbias mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls loadbias down to 0.1 V
xmf ahuja vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one source unit, 0.5 uA for the cascode's gm
xnf nfc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one sink unit, takes back the 0.5 uA
xnfc loadbias vbnc nfc vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the sink at its replica's 0.2 V, so that it matches xmf wherever loadbias sits
xpq loadbias vbpc ahuja vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ folding-cascode density, holds ahuja at the folds' level

* compensation current through the cascode, so the core loads' 13 pF of gate sees no feedforward
xccp ahuja sum_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF
xccn ahuja sum_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* power-down
* No device of pd sits on the summing nodes, the gate links or the pair's gates, since its
* leakage there would flow through R_f outside every ammeter. Those nodes settle through R_f
* to the held outputs. The pull-ups are l=0.5, because a pfet of l=0.15 leaks a few nA at
* fast_hot into the bias node that it faces in normal operation.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, where a pfet of l=0.15 would leak about 30 nA at fast_hot
xoffiref iref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, reference mirror off
xoffvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sinks, control and sense tails and the replicas' feeds off
xoffvbnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nfet cascodes off and xrn without current
xoffvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, folding sources, xpt and xmf off
xoffvbpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, pfet cascodes off and xrp without current
xofftail vtb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tail and its replica off
xoffret cmret pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, return mirror off
xoffsa sensea pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, sense mirror off
xoffsb senseb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, sense mirror off
xoffmirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, xno off
xoffload loadbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, gilbert loads off, which would otherwise source current through R_f into the held outputs
xoffoutp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outp held at vss
xoffoutn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outn held at vss

* estimated wiring
cwsp sum_p vss 5f
cwsn sum_n vss 5f
cwop outp vss 5f
cwon outn vss 5f
cwlb loadbias vss 5f
cwct cmctl vss 3f
cwchop chop vss 20f
cwga ga vss 5f
cwgb gb vss 5f
cwpd pd vss 10f
cwpdb pdb vss 20f
.ends
