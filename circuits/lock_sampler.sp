* capstrobe lock sampler

.subckt lock_sampler up dn refp_n late early vdd vss

* first of up and dn
* The sample clock starts at whichever output rises first, so a late and an early ring
* are judged alike. refp_n alone cannot time an early ring, whose DN has already been
* reset by the time the reference edge reaches the detector.
xmany_p1 any_m up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xmany_p2 any_n dn any_m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xmany_n1 any_n up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the detector output
xmany_n2 any_n dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the detector output

* sample delay, the reset loop and about 50 ps more
* A chain of fast gates, because slow long-channel stages swallowed the short pulse
* that a small compare error gives, and the flags then kept the previous compare.
xmdl1_p dl1 any_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ longer channel, sets the sample delay
xmdl1_n dl1 any_n vss vss sky130_fd_pr__nfet_01v8 l=0.2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer channel, sets the sample delay
xmdl2_p dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.17 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slightly long, trims the sample delay
xmdl2_n dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 l=0.17 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slightly long, trims the sample delay
xmdl3_p dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmdl3_n dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xmdl4_p dl4 dl3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmdl4_n dl4 dl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xmck_p ck dl4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives both flops
xmck_n ck dl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives both flops
xmckb_p ck_b ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives both flops
xmckb_n ck_b ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives both flops
cw_dl1 dl1 vss 1f $ wire load estimate
cw_dl2 dl2 vss 1f $ wire load estimate
cw_dl3 dl3 vss 1f $ wire load estimate
cw_dl4 dl4 vss 1f $ wire load estimate

* which output rose first
* Near the threshold both outputs are still high at the sample, because the later one
* has not been reset yet. The cross-coupled pair keeps only the first one, so a late
* ring never raises early as well.
xmfu_p1 first_up_n up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xmfu_p2 first_up_n first_dn_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xmfu_n1 first_up_n up fu_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xmfu_n2 fu_m first_dn_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xmfd_p1 first_dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xmfd_p2 first_dn_n first_up_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xmfd_n1 first_dn_n dn fd_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xmfd_n2 fd_m first_up_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xmlate_d_p late_d first_up_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast into the flop, the sample delay sets the threshold
xmlate_d_n late_d first_up_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast into the flop, the sample delay sets the threshold
xmearly_d_p early_d first_dn_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast into the flop, the sample delay sets the threshold
xmearly_d_n early_d first_dn_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast into the flop, the sample delay sets the threshold

* flags, held until the next compare
xlate late_d late ck ck_b vdd vss lock_flop
xearly early_d early ck ck_b vdd vss lock_flop

* wire loads
cw_any any_n vss 0.5f $ wire load estimate
cw_first_up first_up_n vss 0.5f $ wire load estimate
cw_first_dn first_dn_n vss 0.5f $ wire load estimate
cw_ck ck vss 1f $ wire load estimate
cw_ck_b ck_b vss 1f $ wire load estimate
cw_late late vss 2f $ wire load estimate
cw_early early vss 2f $ wire load estimate

.ends lock_sampler

* static flop, q follows d at ck rising
.subckt lock_flop d q ck ck_b vdd vss
xmtg1_n d ck_b m vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master input, short setup
xmtg1_p d ck m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master input, short setup
xmm_p m_b m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master, drives the slave
xmm_n m_b m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master, drives the slave
xmmk_p m m_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, yields to the input gate
xmmk_n m m_b vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, yields to the input gate
xmtg2_n m_b ck s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave input
xmtg2_p m_b ck_b s vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slave input, passes a high as fast as a low
xmq_p q s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the flag line
xmq_n q s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the flag line
xmsk_p s q vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, strong enough to settle a marginal sample quickly
xmsk_n s q vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, strong enough to settle a marginal sample quickly
cw_s s vss 0.5f $ wire load estimate
.ends lock_flop
