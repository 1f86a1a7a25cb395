.subckt gilbert xp xn yp yn outp outn tailbias cascbias pcascbias loadbias vdd vss

* tail, four units mirrored from one bias unit at 1 uA
xtail0 tail tailbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 20 keeps vdsat near 0.1 V for the 0.15 V left at slow_cold
xtail1 tail tailbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 20 keeps vdsat near 0.1 V for the 0.15 V left at slow_cold
xtail2 tail tailbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 20 keeps vdsat near 0.1 V for the 0.15 V left at slow_cold
xtail3 tail tailbias vss vss sky130_fd_pr__nfet_01v8 l=4 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 20 keeps vdsat near 0.1 V for the 0.15 V left at slow_cold

* x pair, two units a side
xxp0 xa xp tail vss sky130_fd_pr__nfet_01v8 l=2 w=50 ad=14.5 as=14.5 pd=101 ps=101 $ 200 um2 a side at IC near 0.1, gm/ID 25 at tt
xxp1 xa xp tail vss sky130_fd_pr__nfet_01v8 l=2 w=50 ad=14.5 as=14.5 pd=101 ps=101 $ 200 um2 a side at IC near 0.1, gm/ID 25 at tt
xxn0 xb xn tail vss sky130_fd_pr__nfet_01v8 l=2 w=50 ad=14.5 as=14.5 pd=101 ps=101 $ 200 um2 a side at IC near 0.1, gm/ID 25 at tt
xxn1 xb xn tail vss sky130_fd_pr__nfet_01v8 l=2 w=50 ad=14.5 as=14.5 pd=101 ps=101 $ 200 um2 a side at IC near 0.1, gm/ID 25 at tt

* y quad, four units a device
xypa0 ya yp xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypa1 ya yp xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypa2 ya yp xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypa3 ya yp xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xyna0 yb yn xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xyna1 yb yn xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xyna2 yb yn xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xyna3 yb yn xa vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xynb0 ya yn xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xynb1 ya yn xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xynb2 ya yn xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xynb3 ya yn xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypb0 yb yp xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypb1 yb yp xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypb2 yb yp xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07
xypb3 yb yp xb vss sky130_fd_pr__nfet_01v8 l=10 w=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1500 um2 a device for 1/f noise, IC near 0.07

* cascodes on the y drains
xcp0 outp cascbias ya vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow to keep the output node near 10 fF
xcp1 outp cascbias ya vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow to keep the output node near 10 fF
xcn0 outn cascbias yb vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow to keep the output node near 10 fF
xcn1 outn cascbias yb vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow to keep the output node near 10 fF

* loads, four units a side
xlp0 lp loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xlp1 lp loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xlp2 lp loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xlp3 lp loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xln0 ln loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xln1 ln loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xln2 ln loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA
xln3 ln loadbias vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 800 um2 a side, gm/ID 10 at 2 uA

* cascodes on the loads
xkp0 outp pcascbias lp vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 60 lifts the output resistance far above R_f
xkp1 outp pcascbias lp vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 60 lifts the output resistance far above R_f
xkn0 outn pcascbias ln vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 60 lifts the output resistance far above R_f
xkn1 outn pcascbias ln vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 60 lifts the output resistance far above R_f

.ends gilbert
