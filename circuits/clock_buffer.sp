* capstrobe clock buffer

.subckt clock_buffer in out vdd vss

* first two stages, skewed
* The path from a falling input to a falling output is made slower than the
* rising path on purpose. Ring node x2 rises more slowly than it falls and reads
* under 50% duty at vdd/2, so the first stage's weak pull-up and the second
* stage's weak pull-down hold the output high for 65 to 80 ps longer, which
* puts the lost high time back at 800 MHz. The correction is made here so that
* the ring's stages keep their own sizing.
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized against mismatch, near the inverter load that the ring bench puts on x2
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.537 as=0.537 pd=4.28 ps=4.28 $ weak pull-up, delays the falling path
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ weak pull-down, delays the falling path
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 nf=2 ad=0.979 as=1.96 pd=7.33 ps=14.7 $ fanout of about 2.7 from the first stage

* third stage
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.39 pd=5.38 ps=10.8 $ fanout of about 1.7 from the second stage, keeps the skew in the first two
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 nf=4 ad=1.65 as=2.48 pd=12.6 ps=18.8 $ 2.4 times the nmos for equal edges

* output stage into the clock tree
xmn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.05 pd=15.2 ps=22.7 $ about 64 ps 20-80% fall into 0.3 pF at tt
xmp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=12 ad=6.09 as=7.11 pd=45.5 ps=53.1 $ three times the nmos, so the output rise matches the fall

* wire load estimate: stage-to-stage wiring
cw_n1 n1 vss 1f
cw_n2 n2 vss 2f
cw_n3 n3 vss 5f
.ends
