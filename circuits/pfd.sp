* capstrobe phase-frequency detector

.subckt pfd x0 nat refp_n sel cal_up cal_dn loop_en up dn empty vdd vss

* window, opened three gates after sel rises and held four gates after it falls
* sel rises soon after fb, so the opening waits until x0 and nat are low and their stages high.
xmseld1_p sel_d1 sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld1_n sel_d1 sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld2_p sel_d2 sel_d1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseld2_n sel_d2 sel_d1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay only, minimum
xmseln_p1 sel_m sel_d2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, closing is not timed
xmseln_p2 sel_n sel_d4 sel_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, closing is not timed
xmseln_n1 sel_n sel_d2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the window after the input stages are high
xmseln_n2 sel_n sel_d4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the other leg

* release, clears both states a fixed delay after sel falls
* The delay leaves the later state time to set when sel falls right after fb, and it
* sets the width of the empty pulse.
xmseld3_p sel_d3 sel_d2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld3_n sel_d3 sel_d2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld4_p sel_d4 sel_d3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld4_n sel_d4 sel_d3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld5_p sel_d5 sel_d4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld5_n sel_d5 sel_d4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld6_p sel_dl sel_d5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmseld6_n sel_dl sel_d5 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xmclear_p1 clear loop_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ loop off, not timed
xmclear_p2 clear_m sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, the release is not timed
xmclear_p3 clear sel_dl clear_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack, the release is not timed
xmclear_n1 clear loop_en clear_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, ends the reset as the window opens
xmclear_n2 clear_a sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ends the reset one gate after sel rises
xmclear_n3 clear_a sel_dl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds until the release delay has run
xmwin_p win clear vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmwin_n win clear vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* input stages
* The two stages are the same inverter, ratioed to switch near the threshold of D1's
* input pair, so both x0 edges are timed at the level at which the ring takes them.
xmx0_p x0_b x0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched pair, sized for matching
xmx0_n x0_b x0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched pair, wide for D1's threshold (0.78 V at tt, ctrl 0.88 V)
xmnat_p nat_b nat vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the x0 stage
xmnat_n nat_b nat vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the x0 stage
cw_x0_b x0_b vss 1f $ wire load estimate
cw_nat_b nat_b vss 1f $ wire load estimate

* reference flag, flag_n low once refp_n has fallen in this window
* The flag gates UP's clock, so the release of an empty window, which lets x0 rise
* with no reference, never reads as a reference edge. It is set two gates after refp_n
* falls, well before x0 rises from it.
xmrefp_i_p refp_i refp_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on refp_n
xmrefp_i_n refp_i refp_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on refp_n
xmflag_pre flag_n sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the flag while sel is low
xmflag_n1 flag_n refp_i flag_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, sets the flag
xmflag_n2 flag_m sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, only inside the window
xmflagb_p flag flag_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmflagb_n flag flag_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmflagk_p flag_n flag vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmflagk_n flag_n flag vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds the flag after refp_n rises
cw_flag_n flag_n vss 1f $ wire load estimate

* loop enable
xmenn_p loop_en_n loop_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmenn_n loop_en_n loop_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* up clock
* The clock has no pull-down from its input, so it holds the first x0 rise until the
* window closes. The flag device sits on the rail side and is on before x0 rises, so it
* adds no delay of its own to the timed edge.
xmup_ck_p1 up_ck_m sel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-high stack, sets the input-to-clock delay
xmup_ck_p2 up_ck_f flag_n up_ck_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference flag, static at the timed edge
xmup_ck_p3 up_ck x0_b up_ck_f vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed input next to the output
xmup_ck_n up_ck sel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the clock, not timed
xmup_ckb_p up_ck_b up_ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_ckb_n up_ck_b up_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_ckk_p up_ck up_ck_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high

* up arm
xmup_arm_p1 up_arm_m1 loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_p2 up_arm_m2 up_ck up_arm_m1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_p3 up_arm up_q up_arm_m2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmup_arm_n1 up_arm up_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarms once set, minimum
xmup_arm_n2 up_arm loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarmed while the loop is off, minimum
xmup_armb_p up_arm_b up_arm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_armb_n up_arm_b up_arm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmup_armk_p up_arm up_arm_b vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the three-high stack
xmup_armk_n up_arm up_arm_b vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the disarm device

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
xmdn_ck_p1 dn_ck_m sel_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-high stack, as in the up clock
xmdn_ck_p2 dn_ck_f vss dn_ck_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ held on, matches the up clock's flag device
xmdn_ck_p3 dn_ck nat_b dn_ck_f vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed input next to the output
xmdn_ck_n dn_ck sel_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the clock, not timed
xmdn_ckb_p dn_ck_b dn_ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_ckb_n dn_ck_b dn_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_ckk_p dn_ck dn_ck_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high

* dn arm
xmdn_arm_p1 dn_arm_m1 loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_p2 dn_arm_m2 dn_ck dn_arm_m1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_p3 dn_arm dn_q dn_arm_m2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, arming is not timed
xmdn_arm_n1 dn_arm dn_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarms once set, minimum
xmdn_arm_n2 dn_arm loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarmed while the loop is off, minimum
xmdn_armb_p dn_arm_b dn_arm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_armb_n dn_arm_b dn_arm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmdn_armk_p dn_arm dn_arm_b vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the three-high stack
xmdn_armk_n dn_arm dn_arm_b vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, yields to the disarm device

* dn state, low when set
xmdn_st_n1 dn_st dn_arm dn_st_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmdn_st_n2 dn_st_a dn_ck dn_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high set stack
xmdn_sth_n dn_st dn_q dn_foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the set state
xmdn_foot_n dn_foot both_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared foot, opened by the reset
xmdn_st_p dn_st both_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear, sets most of the reset loop
xmdn_sth_p dn_st dn_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold high, yields to the set stack
xmdn_q_p dn_q dn_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ starts the reset, drives the reset gate
xmdn_q_n dn_q dn_st vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.12 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ starts the reset, drives the reset gate

* reset when both are set, at the release, or while the loop is off
xmboth_n1 both_n up_q both_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two-high stack, starts the reset
xmboth_n2 both_y dn_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two-high stack, starts the reset
xmboth_n3 both_n clear vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release and loop-off reset, not timed
xmboth_p1 both_x clear vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the reset soon after the window opens
xmboth_p2 both_n up_q both_x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the reset before the next compare
xmboth_p3 both_n dn_q both_x vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the reset before the next compare

* reference seen in this window
* Precharged between windows and discharged by the up clock. The discharge device
* is stronger than the precharge, which can still be on when a reference that was
* already high sets the clock as the window opens.
xmseen_pre seen_n win vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge between windows
xmseen_dis seen_n up_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the precharge
xmseen_b_p seen seen_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmseen_b_n seen seen_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense, minimum
xmseen_k_p seen_n seen vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmseen_k_n seen_n seen vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* copy of the seen latch on the dn clock
* The discharge device's drain swings as the clock rises, so a copy with its own
* precharged node loads dn_ck as seen_n loads up_ck.
xmdseen_pre dseen_n win vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmseen_pre
xmdseen_dis dseen_n dn_ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmseen_dis
xmdseen_b_p dseen dseen_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmseen_b_p
xmdseen_b_n dseen dseen_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmseen_b_n
xmdseen_k_p dseen_n dseen vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmseen_k_p
xmdseen_k_n dseen_n dseen vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmseen_k_n
xmdseen_ln vss dseen_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the empty gate's nfet on seen_n
xmdseen_lp vdd dseen_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the empty gate's pfet on seen_n
cw_seen_n seen_n vss 1f $ wire load estimate
cw_dseen_n dseen_n vss 1f $ wire load estimate

* empty window, dn set and no reference when the window closes
xmsel_b_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmsel_b_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmempty_n1 empty_b sel_b empty_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack, not timed
xmempty_n2 empty_a win empty_c vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack, not timed
xmempty_n3 empty_c dn_q empty_d vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack, not timed
xmempty_n4 empty_d seen_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high stack, not timed
xmempty_p1 empty_b sel_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmempty_p2 empty_b win vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmempty_p3 empty_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmempty_p4 empty_b seen_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmempty_op empty empty_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the filter input
xmempty_on empty empty_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the filter input
xmup_q_dn vss up_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on both state outputs
xmup_q_dp vdd up_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load on both state outputs

* calibration requests, taken only while the loop is off
xmrqu_p1 req_up_n cal_up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqu_p2 req_up_n loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqu_n1 req_up_n cal_up rqu_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqu_n2 rqu_m loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqd_p1 req_dn_n cal_dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqd_p2 req_dn_n loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqd_n1 req_dn_n cal_dn rqd_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input
xmrqd_n2 rqd_m loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop input

* calibration clock on nat rising, stopped while the loop is on
* cck and cck_b each have their own path from cnat_n, one gate apart as the flops
* were sized for, so both slave gates open together and a high passes the slave as fast
* as a low. x0 carries a copy of the nat inverter and its load, so both detector inputs
* see the same load.
xmcnat_p cnat_n nat vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on nat
xmcnat_n cnat_n nat vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on nat
xmcck_p1 cck_m loop_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
xmcck_p2 cck cnat_n cck_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
xmcck_n1 cck cnat_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmcck_n2 cck loop_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock low while the loop is on
xmcnatb_p cnat_b cnat_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the inverted clock
xmcnatb_n cnat_b cnat_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the inverted clock
xmcckb_p1 cck_b cnat_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ in parallel with the clock, not after it
xmcckb_p2 cck_b loop_en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ held high while the loop is on
xmcckb_n1 cck_b cnat_b cckb_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xmcckb_n2 cckb_m loop_en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xmcx0_p cx0_n x0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the nat inverter
xmcx0_n cx0_n x0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the nat inverter
xmcx0l_p vdd cx0_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as the clock and the inverter on cnat_n
xmcx0l_n vss cx0_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the clock and the inverter on cnat_n

* calibration pulses, one ring period from one nat rise to the next
* The first flop takes the request, the second the first one's state a period
* later, so the pulse runs while the first is set and the second still clear.
* While the loop is on the clock stops and each flop is held in its idle state.
xcu1 req_up_n cu1 cck cck_b loop_en vdd vdd vss pfd_flop
xcu2 cu1_b cu2 cck cck_b vss loop_en_n vdd vss pfd_flop
xcd1 req_dn_n cd1 cck cck_b loop_en vdd vdd vss pfd_flop
xcd2 cd1_b cd2 cck cck_b vss loop_en_n vdd vss pfd_flop
xmcu1_b_p cu1_b cu1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ feeds the second flop
xmcu1_b_n cu1_b cu1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds the second flop
xmcu2_b_p cu2_b cu2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same load on both flops
xmcu2_b_n cu2_b cu2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same load on both flops
xmcd1_b_p cd1_b cd1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ feeds the second flop
xmcd1_b_n cd1_b cd1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ feeds the second flop
xmcd2_b_p cd2_b cd2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same load on both flops
xmcd2_b_n cd2_b cd2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same load on both flops

* outputs, each high when its state is set or its calibration pulse runs
* up = !(up_st & (cu1 | cu2)), the pulse being cu1 and cu2 both low
xmup_p1 up up_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the pump switch
xmup_p2 up cu1 up_c vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two-high stack, as fast as the pulse end
xmup_p3 up_c cu2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ on in a compare, so the stack node stays at the rail
xmup_n1 up up_st up_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmup_n2 up_x cu1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmup_n3 up_x cu2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ ends the calibration pulse
xmdn_p1 dn dn_st vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the pump switch
xmdn_p2 dn cd1 dn_c vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two-high stack, as fast as the pulse end
xmdn_p3 dn_c cd2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ on in a compare, so the stack node stays at the rail
xmdn_n1 dn dn_st dn_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmdn_n2 dn_x cd1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two-high stack, fast fall
xmdn_n3 dn_x cd2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ ends the calibration pulse

* wire loads
cw_refp_i refp_i vss 1f $ wire load estimate
cw_cnat_n cnat_n vss 1f $ wire load estimate
cw_cnat_b cnat_b vss 1f $ wire load estimate
cw_cx0_n cx0_n vss 1f $ wire load estimate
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
cw_clear clear vss 1f $ wire load estimate
cw_cck cck vss 2f $ wire load estimate
cw_cck_b cck_b vss 2f $ wire load estimate
cw_cu1 cu1 vss 1f $ wire load estimate
cw_cu2 cu2 vss 1f $ wire load estimate
cw_cd1 cd1 vss 1f $ wire load estimate
cw_cd2 cd2 vss 1f $ wire load estimate
cw_empty empty vss 2f $ wire load estimate
cw_up up vss 2f $ wire load estimate
cw_dn dn vss 2f $ wire load estimate

.ends pfd

* static flop for the calibration pulses, q follows d at ck rising
* rst clears q and rst_n low sets it, both only while the clock is stopped low.
.subckt pfd_flop d q ck ck_b rst rst_n vdd vss
xmtg1_n d ck_b m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input
xmtg1_p d ck m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input
xmm_p m_b m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master, drives the slave
xmm_n m_b m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master, drives the slave
xmmk_p m m_b vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, yields to the input gate
xmmk_n m m_b vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, yields to the input gate
xmtg2_n m_b ck s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave input, passes a low
xmtg2_p m_b ck_b s vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slave input, passes a high as fast as the nfet a low
xmq_p q s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized with the nfet so the pulse width matches the period
xmq_n q s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized with the pfet so the pulse width matches the period
xmsk_p s q vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, yields to the slave gate
xmsk_n s q vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, yields to the slave gate
xmrst_n s rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overrides the weak keeper
xmrst_p s rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overrides the weak keeper
cw_s s vss 0.5f $ wire load estimate
.ends pfd_flop
