* Behavioural stand-ins for loop bring-up
* These are bench-only models used while the transistor blocks were brought up one at a time.
* Logic levels are smoothed by RC so every block has a real edge; edges are about 20 ps.

.param tedge=10p

* Ring with a tunable stage delay
* Each stage is a controlled current into a node capacitance; f is about 800 MHz at ctrl = 0.85 V
* and its relative gain is 0.4 /V.
.subckt ring_behav ref arm ctrl band0 band1 band2 band3 x0 x1 x2 x3 x4 sel refp_n vdd vss
.param cst=20f
xmux x4 arm ref x0 sel refp_n vdd vss edge_mux_behav
bd1 x1 vss i = (v(x1) - v(vdd)*(v(x0) < v(vdd)/2)) / (12.5e-11/(0.69*cst)/exp(0.4*(v(ctrl)-0.85)))
bd2 x2 vss i = (v(x2) - v(vdd)*(v(x1) < v(vdd)/2)) / (12.5e-11/(0.69*cst)/exp(0.4*(v(ctrl)-0.85)))
bd3 x3 vss i = (v(x3) - v(vdd)*(v(x2) < v(vdd)/2)) / (12.5e-11/(0.69*cst)/exp(0.4*(v(ctrl)-0.85)))
bd4 x4 vss i = (v(x4) - v(vdd)*(v(x3) < v(vdd)/2)) / (12.5e-11/(0.69*cst)/exp(0.4*(v(ctrl)-0.85)))
c1 x1 vss {cst}
c2 x2 vss {cst}
c3 x3 vss {cst}
c4 x4 vss {cst}
.ends

* Edge mux with window latch, reference gate and release delay
.subckt edge_mux_behav fb arm ref x0 sel refp_n vdd vss
.param cst=20f
bx0 x0 vss i = (v(x0) - v(vdd)*(1 - ((v(fb) > v(vdd)/2) || (v(sel) > v(vdd)/2)) * (v(refp_n) > v(vdd)/2))) / (12.5e-11/(0.69*cst))
cx0 x0 vss {cst}
* release: a one-shot from 1.2 to 1.4 ns after fb falls, so a ring held stopped stays stopped
bfbl fbl vss i = (v(fbl) - v(vdd)*(v(fb) < v(vdd)/2)) / 1k
cfbl fbl vss 1.73p
bfbm fbm vss i = (v(fbm) - v(vdd)*(v(fb) < v(vdd)/2)) / 1k
cfbm fbm vss 2.02p
bsel seli vss v = v(vdd)*(((v(arm) > v(vdd)/2) && (v(fb) > v(vdd)/2)) || ((v(sel) > v(vdd)/2) && !((v(x0) > v(vdd)/2) && (v(fb) < v(vdd)/2)) && !((v(fbl) > v(vdd)/2) && (v(fbm) < v(vdd)/2))))
rsel seli sel 1k
csel sel vss {tedge/1e3}
brp rpi vss v = v(vdd)*(1 - (v(sel) > v(vdd)/2) * ((v(ref) > v(vdd)/2) || (v(refp_n) < v(vdd)/2)))
rrp rpi refp_n 1k
crp refp_n vss {tedge/1e3}
.ends

* Select counter, modulo 8 only, arm in the last state
.subckt select_counter_behav clk n0 n1 n2 inj_en rst_n arm clk_div s0 s1 s2 vdd vss
abr [clk rst_n inj_en] [dclk drstn dinj] adc1
ainv drstn drst inv1
aone one pull1
azero zero pull0
at0 one dclk zero drst q0 q0n tff1
at1 q0 dclk zero drst q1 q1n tff1
aand01 [q0 q1] t2 and1
at2 t2 dclk zero drst q2 q2n tff1
aarm [q0 q1 q2 dinj] darm and1
ag1 [q1 q2] g1 xor1
ag0 [q0 q1] g0 xor1
adac [darm q2 g0 g1 q2] [arm clk_div s0 s1 s2] dac1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model and1 d_and(rise_delay=10p fall_delay=10p)
.model xor1 d_xor(rise_delay=10p fall_delay=10p)
.model tff1 d_tff(clk_delay=60p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pull1 d_pullup
.model pull0 d_pulldown
.ends

* PFD with a 150 ps reset loop
.subckt pfd_behav refp_n fb sel cal_pulse loop_en up dn vdd vss
.param tr=150p
* edge detectors: short pulses on refp_n falling and on fb falling inside the window
brd rd vss i = (v(rd) - v(refp_n)) / 1k
crd rd vss 30f
bfd fd vss i = (v(fd) - v(fb)) / 1k
cfd fd vss 30f
* flops with a delayed common reset
bupi upi vss v = v(vdd)*(((v(refp_n) < v(vdd)/2) && (v(rd) > v(vdd)/2)) || ((v(upq) > v(vdd)/2) && !(v(rst) > v(vdd)/2)))*(v(loop_en) > v(vdd)/2)
rup upi upq 1k
cup upq vss {tedge/1e3}
bdni dni vss v = v(vdd)*(((v(fb) < v(vdd)/2) && (v(fd) > v(vdd)/2) && (v(sel) > v(vdd)/2)) || ((v(dnq) > v(vdd)/2) && !(v(rst) > v(vdd)/2)))*(v(loop_en) > v(vdd)/2)
rdn dni dnq 1k
cdn dnq vss {tedge/1e3}
brs rst vss i = (v(rst) - v(vdd)*((v(upq) > v(vdd)/2) && (v(dnq) > v(vdd)/2))) / 1k
crs rst vss {tr/0.69/1e3}
bupo up vss v = v(vdd)*((v(upq) > v(vdd)/2) || (v(cal_pulse) > v(vdd)/2))
bdno dn vss v = v(dnq)
.ends

* Charge pump, I_cp = code x 4 uA
.subckt charge_pump_behav up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd vss
bcode code vss v = (v(trim0)>0.9) + 2*(v(trim1)>0.9) + 4*(v(trim2)>0.9) + 8*(v(trim3)>0.9) + 16*(v(trim4)>0.9)
bup vdd pump i = v(code)*4u*(v(up) > v(vdd)/2)
bdn pump vss i = v(code)*4u*(v(dn) > v(vdd)/2)
rib ibias vdd 100k
.ends

* Sample-reset filter, SHARE 1.5 ns after ref for 1 ns
.subckt loop_filter_behav ref up dn loop_en hold vcal_lo pump ctrl vdd vss
cp pump vss 0.2p
cc ctrl vss 0.6p
bd1 d1 vss i = (v(d1) - v(ref)) / 10k
cd1 d1 vss 0.217p
bd2 d2 vss i = (v(d2) - v(ref)) / 10k
cd2 d2 vss 0.362p
bsh share vss v = v(vdd)*((v(d1) > v(vdd)/2) && (v(d2) < v(vdd)/2) && (v(up) < v(vdd)/2) && (v(dn) < v(vdd)/2))
ssh pump ctrl share vss swmod
shp ctrl vcal_lo hold vss swmod
she pump ctrl hold vss swmod
.model swmod sw vt=0.9 vh=0.05 ron=200 roff=1e12
.ends

* Bias
.subckt bias_behav ibias vcal_lo vdd vss
vlo vcal_lo vss 0.45
.ends

* Clock buffer
.subckt clock_buffer_behav in out vdd vss
bo oi vss v = v(vdd)*(v(in) < v(vdd)/2)
ro oi out 100
.ends
