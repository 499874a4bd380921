* Bias

.subckt bias ibias vcal_mid vdd vss

* threshold reference
* The current is the reference device's gate-source voltage over a poly resistor
* in series with a triode nfet. Both the gate voltage and the triode conductance
* fall with temperature, so the pump's unit current falls about 2.1 times from
* -40 to 105 C, which cancels the ring's rising relative gain.
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=96 nf=12 ad=27.84 as=27.84 pd=99.48 ps=99.48  $ wide, so ss at -40 C keeps the follower saturated at 1.71 V
xmp2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=96 nf=12 ad=27.84 as=27.84 pd=99.48 ps=99.48  $ copy of mp1
xmref n1 vx vss vss sky130_fd_pr__nfet_01v8 l=1 w=400 nf=20 ad=116 as=116 pd=405.8 ps=405.8  $ weak inversion, steep negative gate voltage coefficient
xmfol p1 n1 vx vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower that closes the loop onto the resistor
xrs vx rtri vss sky130_fd_pr__res_high_po w=0.69 l=23  $ about 11 kohm, small positive coefficient
xmtri rtri vdd vss vss sky130_fd_pr__nfet_01v8 l=10 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ triode, its share of the resistance sets the temperature coefficient
xcn1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pF keeps n1 the dominant pole, with 50 fF the loop relaxed through the start-up leg

* start-up leg
xmst_sense st_n p1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=96 nf=12 ad=27.84 as=27.84 pd=99.48 ps=99.48  $ copy of the reference current lifts st_n once running
xrst st_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ about 0.5 Mohm, so st_n rises above a 2 uA copy
xmst_kick n1 st_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injects into n1 while st_n is low

* pump reference sink
xmcopy nd p1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=96 nf=12 ad=27.84 as=27.84 pd=99.48 ps=99.48  $ copy of mp1
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turns the copy into a sink
xmout ibias nd vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 0.7 of the reference, 5.7 uA at tt and 27 C, so codes 8 to 31 reach K = 0.30 at every corner

* window middle
xrv0 vdd vc1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.5  $ 17 of 36 parts below the tap, 0.85 V at 1.8 V
xrv1 vc1 vcal_mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.5  $ see xrv0
xrv2 vcal_mid vc2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.5  $ see xrv0
xrv3 vc2 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.5  $ see xrv0
xcvc vcal_mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF absorbs the hold switch charge

* wire load estimate
cw_n1 n1 vss 4f  $ wire load estimate
cw_p1 p1 vss 6f  $ wire load estimate
cw_vx vx vss 4f  $ wire load estimate
.ends
