* capstrobe edge multiplexer

.subckt edge_mux fb arm ref win_rst close x0 sel refp_n nat vdd vss

* output stage x0 = !(refp_n & (fb + sel & reset_n))
* reset_n drops once x0 has risen with fb low, which lets refp_n rise again before the
* latch has let sel fall. The sel branch then no longer holds x0, so the early refp_n
* release cannot pull the injected edge back down.
xpr x0 refp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ injected edge, single device as strong as the fb stack
xps stack sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail side, static during free run
xpk stack reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ finishes the injected edge to the rail once refp_n is high again
xpf x0 fb stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring edge, next to the output for speed
xnf x0 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring falling edge, low vt for speed
xns x0 sel selx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds x0 low in the window
xnk selx reset_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lets go of x0 as soon as the injection is seen
xnr tail refp_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ in series with fb, sized up to keep the fall fast

* natural-edge replica nat = !fb, the output stage with refp_n held high and sel low
* A copy of the output stage and its reset gate with x0's loads, so nat rises when x0
* would in a free cycle. The detector compares the injected x0 rise against it. No copy of
* the injection path is kept, because x0's injected rise is finished by reset_n and xpk.
xnpr nat vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xpr, held off
xnps nstack vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xps, held on
xnpk nstack reset_nat vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xpk
xnpf nat fb nstack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xpf
xnnf nat fb ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xnf
xnns nat vss nselx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xns, held off
xnnk nselx reset_nat ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xnk
xnnr ntail vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnr, held on

* replica reset gate reset_nat = !(nat & fb_n), on the shared fb inverter
xnrp1 reset_nat nat vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of xrp1
xnrp2 reset_nat fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of xrp2
xnrn1 reset_nat nat nresm vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ copy of xrn1
xnrn2 nresm fb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ copy of xrn2

* reset_n's other gate loads on reset_nat
xnlg3 vdd reset_nat vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as xgp3
xnlg2 vss reset_nat vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xgn2
xnlh2 vdd reset_nat vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xhp2
xnlh3 vss reset_nat vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ as xhn2

* x0's other loads on nat: start gate, D1's input pair and the ring's clock inverter
* Dummies hold their channels at a rail. D1's output moves slowly under the starve
* devices, so its Miller charge is left out, and its nfet's dummy is narrowed to 3.6 um
* because a whole channel at the rail held nat about 3 ps late at ss. The clock inverter
* (xck1 in the ring) is copied with the counter's xck2 behind it, because its output swings fast.
xnlt3 vdd nat vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xtp3
xnlt4 vss nat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xtn3
xnld1p vdd nat vdd vdd sky130_fd_pr__pfet_01v8 w=8.64 l=0.15 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ as D1's input pfet
xnld1n vss nat vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ D1's input nfet, narrower because its drain is high while x0 rises
xnlcp nat_ck nat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xck1 in the ring
xnlcn nat_ck nat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xck1 in the ring
xnlc2p vdd nat_ck vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ as the counter's xck2
xnlc2n vss nat_ck vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ as the counter's xck2

* reference gate refp_n = !(ref & sel & reset_n)
* The gate is level-sensitive, so a reference that is already high when the window opens
* pulls refp_n low at once. refp_n rises from reset_n, one gate after x0 has risen with fb
* low, and from sel only when the window closes without an injection.
xgp1 refp_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ end of the reference pulse
xgp2 refp_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ window closed without an injection
xgp3 refp_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ early release, well ahead of fb rising in the top band
xgn1 refp_n ref gatem1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ reference edge next to the output
xgn2 gatem1 reset_n gatem2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three-high stack
xgn3 gatem2 sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three-high stack

* fb inverted
xip fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small load on the ring node
xin fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ small load on the ring node

* set term set_n = !((arm + closing) & fb)
* The window can open only once fb is high, and at ss it opened 0.40 ns after fb rose,
* 0.19 ns before fb fell, so a ring 0.2 ns late met a reference already high and the
* compare read DN. The set gate and the latch pull-up are sized for that edge, so that
* refp_n then falls ahead of fb and a late ring reads UP; the keep stack is sized with
* them, so a set pulse cut short by fb falling latches instead of leaving a runt on sel.
xsp1 setp arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xsp2 set_n closing setp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xsp3 set_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xsn1 set_n fb setm vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack, the window's opening edge
xsn2 setm arm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ two-high stack, off the ring node so sized freely
xsn3 setm closing vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ two-high stack, matches xsn2

* reset term reset_n = !(x0 & fb_n)
* The pull-down uses low vt devices so that reset_n, and refp_n after it, follow x0 early in
* its rise. In the top band at ff the ring returns fb high about 180 ps after x0 crosses mid-rail.
xrp1 reset_n x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xrp2 reset_n fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xrn1 reset_n x0 resm vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ low vt, trips early in the x0 rise
xrn2 resm fb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ matches xrn1 in the stack

* window latch sel = !(win_rst + set_n & keep_n), keep_n = !(sel & reset_n & release_n)
xlp0 selp win_rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with the set devices, twice xlp1
xlp1 sel set_n selp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sel drives eight device gates and the detector; opens the window early in fb's high half
xlp2 sel keep_n selp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel drives eight device gates
xln0 sel win_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears the latch, not timing critical
xln1 sel set_n selm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast window close
xln2 selm keep_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast window close
xhp1 keep_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhp2 keep_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhp3 keep_n release_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhn1 keep_n sel keepm1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ three-high stack, latches a short set
xhn2 keepm1 reset_n keepm2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ three-high stack, latches a short set
xhn3 keepm2 release_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ three-high stack, latches a short set

* closure hold closing = close & !done
* done is set by the restart injection (refp_n low) or by the timeout while the hold is on,
* and cleared only while close is low, so close acts once for each rising edge.
xcp1 close_n close vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcn1 close_n close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xtgp1 trigp closing_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtgp2 trig refp_n trigp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtgp3 trig timeout_n trigp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtgn1 trig closing_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xtgn2 trig refp_n trigm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xtgn3 trigm timeout_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdap1 donep close_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xdap2 done done_n donep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xdan1 done close_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdan2 done done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdbp1 done_np trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xdbp2 done_n done done_np vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xdbn1 done_n trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdbn2 done_n done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xclp1 closing_n close vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xclp2 closing_n done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcln1 closing_n close clm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xcln2 clm done_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xcip closing closing_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcin closing closing_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* close timeout, RC ramp started by the hold and sensed like the release delay
xop hold_charge closing_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance small against the resistor
xor hold_charge hold_ramp vss sky130_fd_pr__res_xhigh_po_0p35 l=38 $ sets the timeout with the capacitor
xoc vdd hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitance, inverted and flat while the ramp is low
xon hold_ramp closing_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties the ramp when the hold ends
xoqp timeout_n hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, puts the trip point near the nfet threshold
xoqn timeout_n hold_ramp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ strong against the pmos

* release timer start_n = !(sel & closing_n & (fb_n + x0))
* The timer also runs while x0 is high with fb high. An early reference can leave an
* injected low pulse too short to cross the ring, and then fb never falls to close the window.
* The closure hold stops it.
xtp1 start_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xtp4 start_n closing_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xtp2 startp fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtp3 start_n x0 startp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtn1 start_n sel startm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three-high stack
xtn4 startm closing_n startn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three-high stack
xtn2 startn fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xtn3 startn x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* release delay, RC ramp sensed near the nfet threshold
* The ramp is sensed by an inverter with a weak pmos, so it trips a little above the nfet
* threshold. That threshold is lowest at the hot slow corner and highest at the cold fast
* one, which offsets part of the resistor's corner spread.
xdp charge start_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance small against the resistor
xdr charge ramp vss sky130_fd_pr__res_xhigh_po_0p35 l=5.2 $ sets the release delay with the capacitor
xdc vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitance, inverted and flat while the ramp is low
xdn ramp start_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties the ramp quickly between windows
xqp release_n ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, puts the trip point near the nfet threshold
xqn release_n ramp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ strong against the pmos

* wire load estimate: output, window and internal nets
cw_x0 x0 vss 3f
cw_nat nat vss 3f
cw_reset_nat reset_nat vss 2f
cw_nat_ck nat_ck vss 1f
cw_sel sel vss 3f
cw_refp refp_n vss 2f
cw_reset reset_n vss 2f
cw_fbn fb_n vss 1f
cw_keep keep_n vss 1f
cw_ramp ramp vss 1f
cw_closing closing vss 1f
cw_hold hold_ramp vss 1f
.ends
