* capstrobe phase-frequency detector

.subckt pfd refp_n fb sel cal_pulse loop_en up dn vdd vss

* window, held open two gates after sel falls
xmseld1_p sel_d1 sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld1_n sel_d1 sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld2_p sel_d2 sel_d1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld2_n sel_d2 sel_d1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseln_p1 sel_m sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, closing is not timed
xmseln_p2 sel_n sel_d2 sel_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, closing is not timed
xmseln_n1 sel_n sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the window in one gate
xmseln_n2 sel_n sel_d2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the other leg

* loop enable and calibration
xmenn_p loop_en_n loop_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmenn_n loop_en_n loop_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmcaln_p cal_n cal_pulse vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal rise and fall of the calibration pulse
xmcaln_n cal_n cal_pulse vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall of the calibration pulse

* up clock
* The clock has no pull-down from its input, so it holds the first falling edge until
* the window closes. A short refp_n pulse then sets the state as fully as a long one.
xmup_ck_p1 up_ck_m sel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack, sets the input-to-clock delay
xmup_ck_p2 up_ck refp_n up_ck_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack, sets the input-to-clock delay
xmup_ck_n up_ck sel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the clock, not timed
xmup_ckb_p up_ck_b up_ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_ckb_n up_ck_b up_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_ckk_p up_ck up_ck_b vdd vdd sky130_fd_pr__pfet_01v8 l=1.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high

* up arm
xmup_arm_p1 up_arm_m1 loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_p2 up_arm_m2 up_ck up_arm_m1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_p3 up_arm up_q up_arm_m2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_n1 up_arm up_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarms once set, minimum
xmup_arm_n2 up_arm loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarmed while the loop is off, minimum
xmup_armb_p up_arm_b up_arm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_armb_n up_arm_b up_arm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_armk_p up_arm up_arm_b vdd vdd sky130_fd_pr__pfet_01v8 l=2.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the three-high stack
xmup_armk_n up_arm up_arm_b vss vss sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the disarm device

* up state, low when set
* The set stack and the hold device share one foot that only the reset opens. Each
* state is pulled fully low until the reset, so both are cleared from the same level.
xmup_st_n1 up_st up_arm up_st_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmup_st_n2 up_st_a up_ck up_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmup_sth_n up_st up_q up_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the set state
xmup_foot_n up_foot both_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared foot, opened by the reset
xmup_st_p up_st both_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear, sets most of the reset loop
xmup_sth_p up_st up_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high, yields to the set stack
xmup_q_p up_q up_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ starts the reset, drives the reset gate
xmup_q_n up_q up_st vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.12 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ starts the reset, drives the reset gate

* dn clock
xmdn_ck_p1 dn_ck_m sel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack, sets the input-to-clock delay
xmdn_ck_p2 dn_ck fb dn_ck_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack, sets the input-to-clock delay
xmdn_ck_n dn_ck sel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the clock, not timed
xmdn_ckb_p dn_ck_b dn_ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_ckb_n dn_ck_b dn_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_ckk_p dn_ck dn_ck_b vdd vdd sky130_fd_pr__pfet_01v8 l=1.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high

* dn arm
xmdn_arm_p1 dn_arm_m1 loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_p2 dn_arm_m2 dn_ck dn_arm_m1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_p3 dn_arm dn_q dn_arm_m2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_n1 dn_arm dn_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarms once set, minimum
xmdn_arm_n2 dn_arm loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarmed while the loop is off, minimum
xmdn_armb_p dn_arm_b dn_arm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_armb_n dn_arm_b dn_arm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_armk_p dn_arm dn_arm_b vdd vdd sky130_fd_pr__pfet_01v8 l=2.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the three-high stack
xmdn_armk_n dn_arm dn_arm_b vss vss sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the disarm device

* dn state, low when set
xmdn_st_n1 dn_st dn_arm dn_st_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmdn_st_n2 dn_st_a dn_ck dn_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmdn_sth_n dn_st dn_q dn_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the set state
xmdn_foot_n dn_foot both_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared foot, opened by the reset
xmdn_st_p dn_st both_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear, sets most of the reset loop
xmdn_sth_p dn_st dn_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high, yields to the set stack
xmdn_q_p dn_q dn_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ starts the reset, drives the reset gate
xmdn_q_n dn_q dn_st vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.12 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ starts the reset, drives the reset gate

* reset when both are set or the loop is off
xmboth_n1 both_n up_q both_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two-high stack, starts the reset
xmboth_n2 both_y dn_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two-high stack, starts the reset
xmboth_n3 both_n loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reset, not timed
xmboth_p1 both_x loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the reset, not timed
xmboth_p2 both_n up_q both_x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the reset, not timed
xmboth_p3 both_n dn_q both_x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the reset, not timed

* outputs, up also passes the calibration pulse
* The dn gate has its second input tied on, so both outputs see the same stack and load.
xmup_p1 up up_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the pump switch
xmup_p2 up cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ calibration pulse as fast as a compare
xmup_n1 up up_st up_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmup_n2 up_x cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmdn_p1 dn dn_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the pump switch
xmdn_p2 dn vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off, matches up
xmdn_n1 dn dn_st dn_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmdn_n2 dn_x vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ on, matches up

* wire loads
cw_sel_n sel_n vss 1f $ wire load estimate
cw_up_ck up_ck vss 1f $ wire load estimate
cw_dn_ck dn_ck vss 1f $ wire load estimate
cw_up_arm up_arm vss 1f $ wire load estimate
cw_dn_arm dn_arm vss 1f $ wire load estimate
cw_up_st up_st vss 1f $ wire load estimate
cw_dn_st dn_st vss 1f $ wire load estimate
cw_up_q up_q vss 1f $ wire load estimate
cw_dn_q dn_q vss 1f $ wire load estimate
cw_both_n both_n vss 2f $ wire load estimate
cw_up up vss 2f $ wire load estimate
cw_dn dn vss 2f $ wire load estimate

.ends pfd
