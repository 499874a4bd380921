* capstrobe band capacitor bank

.subckt band_bank node b0 b1 b2 b3 vss

* fixed load
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ about 4 fF, holds band 0 at vcal_mid a few percent over 840 MHz at ss

* bit 0
xc0 node c0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ unit, about 17 fF, takes band 15 at vcal_mid under 381 MHz at ff
xs0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, as the off switches' drain capacitance slows band 0

* bit 1
xc1 node c1 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02 $ twice the unit, each side sized with the kit's 0.15 um edge term
xs1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scaled with its capacitor

* bit 2
xc2 node c2 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ four units
xs2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scaled with its capacitor

* bit 3
xc3 node c3 sky130_fd_pr__cap_mim_m3_1 w=8.19 l=8.19 $ eight units
xs3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ scaled with its capacitor

* wire load estimate: bank routing
cw_node node vss 2f
.ends
