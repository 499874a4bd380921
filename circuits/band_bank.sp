* capstrobe band capacitor bank

.subckt band_bank node b0 b1 b2 b3 vss

* fixed load
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ about 16 fF, fixed load that shrinks the top band step and the top frequency

* bit 0
xc0 node c0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ unit, about 9 fF
xs0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ on-resistance well below the stage delay

* bit 1
xc1 node c1 sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97 $ twice the unit
xs1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ scaled with its capacitor

* bit 2
xc2 node c2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ four units
xs2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ scaled with its capacitor

* bit 3
xc3 node c3 sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94 $ eight units
xs3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.4 ps=13.4 $ scaled with its capacitor

* wire load estimate: bank routing
cw_node node vss 2f
.ends
