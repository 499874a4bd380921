* capstrobe analog loop top level

.subckt mdll ref n0 n1 n2 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ hold cal_up cal_dn loop_en inj_en win_rst close rst_n clk clk_div g0 g1 g2 g3 late early up dn vdd vss

* ring with edge mux and band banks
xring ref arm win_rst close ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n nat ckn vdd vss ring

* window counter clocked by the ring through its clock inverter
xcounter ckn n0 n1 n2 inj_en rst_n arm clk_div g0 g1 g2 g3 vdd vss select_counter

* detector, pump and sample-reset filter
xpfd x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd vss pfd
xlock up dn refp_n late early vdd vss lock_sampler
xpump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd vss charge_pump
xfilter ref up dn loop_en hold empty vcal_mid pump ctrl vdd vss loop_filter
xbias ibias vcal_mid vdd vss bias

* output clock from the middle of the ring
xbuffer x2 clk vdd vss clock_buffer

* wire load estimate: routes between blocks
* x0 and nat reach the detector alone and carry equal routes.
cw_x0 x0 vss 10f
cw_nat nat vss 10f
cw_x2 x2 vss 10f
cw_arm arm vss 3f
cw_sel sel vss 3f
cw_refp refp_n vss 3f
cw_up up vss 4f
cw_dn dn vss 4f
cw_pump pump vss 5f
cw_ctrl ctrl vss 8f
cw_ibias ibias vss 5f
.ends
