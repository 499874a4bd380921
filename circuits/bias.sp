* Bias

.subckt bias ibias vcal_lo vdd vss

* beta multiplier
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit side, long for matching
xmn2 p1 n1 rs vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ four units against mn1
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ long for supply rejection
xmp2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ long for supply rejection
xrs_hi rs rsm vss sky130_fd_pr__res_high_po w=1 l=21.6  $ with xrs_xhi sets the reference, 8.1 uA at tt
xrs_xhi rsm vss vss sky130_fd_pr__res_xhigh_po w=1 l=1.08  $ negative tc part, its share sets the temperature coefficient of I_unit

* start-up leg
xmst_sense st_n p1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ copy of the bias current lifts st_n once running
xrst st_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ about 0.5 Mohm, so st_n rises above a 2 uA copy
xmst_kick n1 st_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injects into mn1 while st_n is low

* pump reference sink
xmout ibias n1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies mn1, sinks the pump reference

* window low end
xrv0 vdd vc2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.6  $ quarter of the 5 uA string
xrv1 vc2 vc1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.6  $ quarter of the 5 uA string
xrv2 vc1 vcal_lo vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.6  $ quarter of the 5 uA string
xrv3 vcal_lo vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.6  $ quarter of the 5 uA string
xcvc vcal_lo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF absorbs the hold switch charge

* wire load estimate
cw_n1 n1 vss 4f  $ wire load estimate
cw_p1 p1 vss 4f  $ wire load estimate
.ends
