* capstrobe ring oscillator core

.subckt ring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd vss

* edge mux closes the ring, fb = x4
xmux x4 arm ref win_rst close x0 sel refp_n nat vdd vss edge_mux

* four starved stages
xd1 x0 x1 ctrl pbias vdd vss delay_stage
xd2 x1 x2 ctrl pbias vdd vss delay_stage
xd3 x2 x3 ctrl pbias vdd vss delay_stage
xd4 x3 x4 ctrl pbias vdd vss delay_stage

* select counter's first clock inverter, ckn = !x0
* It sits in the cell beside x0 because nat carries a copy of it inside the edge mux, so x0
* and nat leave the cell only to the detector, with equal loads.
xck1p ckn x0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on x0, drives the counter's xck2; twice the nfet for equal edges
xck1n ckn x0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on x0, copied on nat as xnlcn

* band banks on the stage outputs
xb1 x1 band0 band1 band2 band3 vss band_bank
xb2 x2 band0 band1 band2 band3 vss band_bank
xb3 x3 band0 band1 band2 band3 vss band_bank
xb4 x4 band0 band1 band2 band3 vss band_bank

* pbias shared by the stages' mirror legs
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, holds pbias against gate kickback and makes it follow vdd

* wire load estimate: inner ring nodes and bias lines
* Routes of x0, nat and x2 to other blocks are estimated in mdll.
cw_x1 x1 vss 10f
cw_x3 x3 vss 10f
cw_x4 x4 vss 10f
cw_pbias pbias vss 5f
cw_ctrl ctrl vss 5f
.ends
