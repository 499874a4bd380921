* capstrobe ring oscillator core

.subckt ring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat vdd vss

* edge mux closes the ring, fb = x4
xmux x4 arm ref win_rst close x0 sel refp_n nat vdd vss edge_mux

* four starved stages
xd1 x0 x1 ctrl pbias vdd vss delay_stage
xd2 x1 x2 ctrl pbias vdd vss delay_stage
xd3 x2 x3 ctrl pbias vdd vss delay_stage
xd4 x3 x4 ctrl pbias vdd vss delay_stage

* band banks on the stage outputs
xb1 x1 band0 band1 band2 band3 vss band_bank
xb2 x2 band0 band1 band2 band3 vss band_bank
xb3 x3 band0 band1 band2 band3 vss band_bank
xb4 x4 band0 band1 band2 band3 vss band_bank

* pbias shared by the stages' mirror legs
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, holds pbias against gate kickback and makes it follow vdd

* wire load estimate: ring nodes and bias lines
cw_x0 x0 vss 10f
cw_nat nat vss 10f
cw_x1 x1 vss 10f
cw_x2 x2 vss 10f
cw_x3 x3 vss 10f
cw_x4 x4 vss 10f
cw_pbias pbias vss 5f
cw_ctrl ctrl vss 5f
.ends
