Design notes
============

These notes keep every design failure met while the loop was brought up, with its cause and
its fix, and the runs that record each swap from a behavioural stand-in to transistors. A run
is named by its bench, its corner and whether the netlists were schematics or extracted
layout. Every run below is on schematics.

Loop bring-up
-------------

The loop was first closed with every block replaced by a behavioural stand-in
(``benches/behavioural/blocks.sp``), then the blocks were swapped for their transistor
netlists. The stand-ins are bench files only and never appear in the signed-off decks. The
loop bench prints ``behavioural_blocks``, and a project row holds it at zero.

.. list-table:: Swap runs, loop bench at tt, N = 8
   :header-rows: 1

   * - Blocks on transistors
     - Locked
     - Settling and error
     - Static phase error
   * - none (stand-in deck, 2 ps maximum step)
     - yes
     - settles about 15 cycles after the preset, about 10 cycles after the 50 ps step
     - not measured
   * - ring and edge mux
     - yes (101 of 101 windows injected)
     - final compare error -0.5 ps
     - 48.7 ps, spur -28.7 dBc
   * - ring, edge mux, select counter
     - no
     - the first frame after reset was one ring cycle short, so windows fell before the
       reference and the detector paired the wrong edges
     - not measured
   * - every block, first cuts
     - no (94 of 100 windows injected, all in the first 16 cycles)
     - from cycle 16 on the loop settles to a final compare error of -5.5 ps and recovers
       from the 50 ps step in about 8 cycles
     - 68.5 ps, spur -25.5 dBc
   * - every block, matched mux stacks
     - no (99 of 100 windows injected)
     - the first window came one ring cycle early, the release timer let the ring run on,
       and the resulting 11 ns DN pulse railed the pump; from cycle 13 on the final compare
       error is 7.6 ps
     - 6.1 ps, spur -38.6 dBc
   * - every block, counter released later
     - yes (100 of 100 windows injected)
     - settles from the preset in about 25 cycles and from the 50 ps step in about 8
       cycles, final compare error 4.4 ps, 3.0 mW
     - 9.5 ps, spur -37.4 dBc
   * - every block, final filter and pump (CI run)
     - yes at tt, ss and ff
     - final compare error 6.2 ps at tt, 23.6 ps at ss, 1.4 ps at ff
     - 7.9, 25.5 and 10.0 ps; spur -38.3, -26.1 and -45.4 dBc

Failures and fixes
------------------

Stand-in ring timing quantised
   With a 20 ps maximum step the stand-in loop limit-cycled by 50 to 100 ps. Its stages are
   step functions, so the step control never sees their edges. A 2 ps maximum step fixed it
   for the stand-ins. The transistor ring has smooth edges and runs with 20 ps.

Ring started before the reference
   The loop starts with the ring stopped in its window (sel set, fb just fallen). The
   release timer of the edge mux is level sensitive, so its operating point at time zero
   was already timed out and the ring ran at once. The loop deck now starts the release
   ramp empty, so the first reference edge, 0.5 ns later, restarts the ring.

Restart edge left UP set
   The restart edge has no ring edge to pair with, so the detector latched UP and pumped
   for a whole frame. The loop bench now holds ``loop_en`` and the counter's ``rst_n`` low
   until the restart edge has passed, as the sequencer must do at closure.

Edge mux skew from unequal slews
   In lock the detector aligns refp_n and fb, but x0 rose 124.5 ps after the sharp refp_n
   (38 ps fall) and 192 ps after the loaded fb (130 ps fall). The 68 ps skew appears as the
   static phase error. The two paths of the output stage only match when their inputs have
   the same slew, and fb's slew moves with band and ctrl.

Counter reset released into the restart edge
   The counter's reset was released 0.3 ns after the first reference edge, within about
   100 ps of the restart edge reaching the counter's flops. The counter took that edge as a
   count, armed one cycle early, and the window fell before the reference. The loop bench now
   releases ``rst_n`` and ``loop_en`` 0.7 ns after the first reference edge, while x0 is high.

Counter reset released on the restart edge at ss
   In the loop bench at ss (N = 8, band 0, trim 31; clean-clone CI run of the pump-run
   repairs, schematic) the first compare read -1399 ps against the model's +148 ps. Read
   period by period, the first window opened after the sixth ring edge instead of the
   seventh. x0 crossed mid-rail 0.44 ns after the reference edge, the flops' clock followed
   about 0.25 ns later, and ``rst_n``, released 0.7 ns after the reference edge, reached the
   flops as their clock rose, so the index took the restart edge as a count. A scratch deck
   of the counter at ss, 105 C and 1.71 V with a 0.5 ns clock edge counted the restart for a
   release up to 0.2 ns after the clock's mid-rail and not from 0.25 ns. The counter now
   retimes the release to the first clock fall after ``rst_n`` rises: a flop on the inverted
   clock takes ``rst_n`` as its data and clears at once, so any release from the stopped ring
   to the restart edge's fall gives an N-cycle first frame, and the same scratch deck counted
   right for releases from 0.5 ns before to 0.35 ns after the restart edge. A release after
   that fall loses one count. The first version took the flops' clear from the retiming
   flop's slave node, which the reset reached only through the keeper, and left two Gray
   samples mid-rail just after a reset at ff (counter bench); the reset now sets that node
   directly. The counter bench then counted without an error at tt, ss and ff (1.55, 1.17
   and 2.08 GHz) and draws 0.485 mW at tt and 0.525 mW at ff, 10 uW more (counter bench,
   schematic). With the count right the first window at ss opened after the seventh edge,
   and the next fault showed (late window opening, below).

Window opening late in fb's high half at ss
   With the counter's first frame right, the ss loop (N = 8, band 0, trim 31, loop bench,
   schematic) still started late: the eight ring periods after the restart took 10.37 ns
   (1.306 ns for the first, 1.294 to 1.295 ns for the rest), where the model had put the
   first compare at +245 ps. The window can open only once fb is high; fb rose 0.48 ns
   after x0, sel followed 0.40 ns later and fb fell 0.19 ns after that, so the reference,
   already high, was injected as the window opened. refp_n fell 0.23 ns after sel, 38 ps
   after fb, the blind compare read DN, and each such compare slowed the ring further until
   windows ran empty. Three sizings of the set path were run:

   * set gate (arm, closing and fb nfets) and the latch pull-up both doubled: sel rose
     0.30 ns after fb, 0.31 ns ahead of fb's fall, the blind compare read UP by 78 ps and
     pulled the ring in by about 1 ps a cycle, and the loop locked at the reference step
     with a final error of -5.7 ps and a phase error of 70.7 ps. At tt, however, win_rst
     fell as fb fell in the edge mux bench's closure-timeout case; the stronger pull-up
     lifted sel to 1.1 V in the short set pulse, the latch let it fall again, and the bench
     read a window that opened and ran free after 0.69 ns (close_restart, close_timeout
     and close_runs_free missed).
   * set gate alone: every edge mux row as before, but the blind compare read DN by 10 to
     43 ps and the ss loop never locked (97 of 99 windows injected).
   * set gate and a pull-up 1.5 times the first: the ss loop locked (final error -10.5 ps,
     phase error 75.7 ps, transistor K 0.184 against the model's 0.233, settle error 34%),
     and the tt closure-timeout case failed as with the doubled pull-up.
   * the last, kept: set gate and the 1.5-times pull-up, with the keep stack (2.5 um
     nfets instead of 1.26 um) so that a set pulse cut short by fb falling latches. Every
     edge mux row met before is met at tt, ss and ff, and the tt closure-timeout case
     times out at 10.9 ns; the ss release stretch grows from 1.59 to 1.67 ns (mux_stretch,
     already open). The ss loop locks: the blind compares read UP by 35 ps falling to 5 ps
     over the first 45 cycles, the reference step then leaves the ring early, and the loop
     settles to a final error of -12.4 ps, with a phase error of 78.1 ps and a spur of
     -23.8 dBc (loop bench, ss, schematic). The tt loop gives 42.4 ps, -29.0 dBc and a
     settle error of 6.4% (loop bench, tt, schematic).

   The window's lead over fb is bounded by fb's high half less the set delay, about 0.3 ns
   at ss, so a ring started later than that still opens its windows blind; the blind
   compare now pulls it in, at about 0.7 ps a cycle. The sequencer now leaves the ring
   early after the preset (Preset toward the fast side), but in the loop bench at ss the
   model's first compare of +17 ps met a transistor ring about 0.35 ns late, because the
   model's ring runs about 1.1% fast at that control point and the model opens the window
   at fb's rise with no set delay. The preset margin and the model's set delay and window
   band later cleared the blind start (Blind start at ss, cleared).

Blind start at ss, cleared
   With the quarter-step preset margin and the model's set delay, the model put the first
   compare at ss at -68.5 ps, yet the transistor ring still started 289 ps late and its first
   27 windows opened with the reference already high (loop bench, ss, schematic). The ring
   after the restart ran at 1257 ps against the model's 1231 ps, because the model's load
   ratio came from a window run in band 1 at 1.045 V while the loop runs band 0 near 0.80 V
   (Window run in another band than the loop's). With the window run in band 0 the load
   ratio reads 1.057 instead of 1.045, the sequencer presets ctrl to 0.818 V, and the model
   puts the first compare at -183.9 ps. The transistor ring then runs at 1232 to 1233 ps,
   still about 1.2% slower than the model's 1218 ps, but every one of the 100 windows opens
   before its reference (by 129 to 152 ps over the first six), the compares read -49 to
   -62 ps and settle to -13.4 ps before the step, and the loop settles to a final error of
   -12.2 ps with a phase error of 77.9 ps and a spur of -23.8 dBc (loop bench, ss,
   schematic).

Settling at ss, not met
   settle_error_pct still has no figure at ss. After the 200 ps step the transistor loop
   takes 197 ps of it in one cycle, overshoots to +9.8 ps and then settles by about 1 ps a
   cycle to -12.2 ps, a two-part response that the loop recurrence explains to 87% (90%
   needed), so the transistor fit fails before the model's is compared (loop bench, ss,
   schematic). With the blind start the same fit explained 89%. The cause of the fast first
   cycle is not traced.

Pump slow to recover from a railed pump node
   After the 11 ns DN pulse of the early window the pump node sat at 0 V, and for about
   100 ns each 386 ps UP pulse moved ctrl by about 1 mV instead of about 12 mV. The replica
   amplifier and its 4 pF dummy recover slowly from the rail. The start fix avoids the case
   in the loop bench, and the pump's recovery is an open item.

Replica reference edge, not adopted
   To make the mux skew independent of band and ctrl, refp_n was driven by a copy of the
   last delay stage's starved pull-down, loaded by a copy of the band bank, and the output
   stage was split into two matched branches. The edge mux bench then held the skew within
   -4.6 to +5.8 ps at tt, ss and ff at 400 and 800 MHz, and the ring ran on with at most a
   1.47 ns stretch. In the closed transistor loop at ss, however, an injection at about
   cycle 80 gave a runt on x0, the window latch cleared early and the loop lost lock, with
   both the first and the reworked loop filter. At tt the static phase error rose from 9.5
   to 14 to 17 ps. The matched-stack mux was kept, and the skew and release rows stay open.

Preset from the free-running curve
   The loop bench presets ctrl from the ring's free-running band curve, half a pump pulse
   fast. At tt the curve put 800 MHz at 0.881 V, but the loop settled near 0.845 V, so the
   first compare error was about -360 ps instead of about -190 ps. The ring in the loop runs
   about 2% faster at the same ctrl than in the ring bench, with injection and with its real
   loads. The loop still settles within about 25 cycles. The edge model must be fitted to
   the ring as it runs in the loop.

ctrl kickback
   ctrl shows spikes of about 40 mV at every ring edge in the lock transient, because the
   starve devices' gates couple the ring's switching onto ctrl. They repeat every ring
   cycle, so they are expected to move every period alike rather than add to the reference
   spur. That has not been measured apart, and their part in the jitter budget is still to
   be estimated.

Block design
------------

Ring
   The first stages were far too slow for 10 fF wire loads, so their widths were raised
   about four times. The low-Vt starve device barely conducted below 0.6 V and the relative
   gain peaked 34 times across the window, so it was made wide with a poly degeneration
   resistor and a smaller fixed leg. pbias ran out of headroom at the window top until the
   diode was widened and the pmos starve device set at 16 to 1. The ctrl-to-pbias mirror
   must be low-Vt to track the starve device, so it was split into one leg inside each
   delay stage. The relative gain still varies about 3.2 times across the window at tt.

Edge mux
   An early reference injected a low pulse on x0 too short to cross the ring, so fb never
   fell and sel never reset. The release timer now also runs while x0 is high with sel set.
   The reference path pulled x0 up through one pfet against the fb path's two-high stack,
   which made the injected edge 124 ps early at 400 MHz. A matching stack gated by the latch
   and a weak reference gate cut the skew to -4 and +3 ps at 800 MHz at tt, but the skew
   still follows fb's band-dependent slew at the other corners.

Select counter
   The first netlist failed at 1.3 GHz at tt, and N = 5 glitched at ff through an XOR of
   next-state bits. The terminal count is now registered one cycle ahead and the next Gray
   state is computed directly from the binary index.

PFD
   The first detector of NAND flops had a 340 ps reset loop at tt, so it was rebuilt with a
   three-stage loop on lightly loaded nodes. At ss the UP state was still falling when a
   short refp_n pulse ended, which gave up to 38 ps of offset, fixed by a latched clock gate.
   The output NANDs are now driven from the state node, because a late output still rising
   at reset gave 15% gain error. A keeper stronger than the three-high arm stack held the
   arm node at 0.4 V at ff until its length went to 2 um. The set and clear paths share one
   foot device that only the reset opens, because a late state still pulling down while it
   was cleared gave -5 ps at ±100 ps offsets. A 100 ps refp_n pulse failed at ss and -40 °C
   until the clock-gate pmos went from 3 to 4 um, and the calibration path was sized like
   the compare path after it cut the calibration pulse short by 311 ps. The kit's poly
   resistors showed no usable temperature coefficient in ngspice, so the reset loop's
   corner spread (1.67 from ss to ff) was met by centring low-ratio stages.

Clock buffer
   A balanced chain read 45.1% at tt, because ring node x2 rises more slowly than it falls
   and sits at 44 to 47% duty. The first stage now has a weak pull-up and the second a weak
   pull-down, which delay the falling path by 66 to 78 ps, and the output pmos is three
   times the nmos so the output edges match. Small first stages gave a mismatch sigma of
   0.45 to 0.55%, so they were scaled up 1.5 times (sigma 0.25 to 0.32%). In one ss sample
   the window latch powered up set with arm low and the ring never started, so the buffer
   bench starts from sel low; the edge mux's power-up state is an open point. A stop time
   of 51.9428 ns ended in "timestep too small", so stop times are rounded up to 0.1 ns.

Charge pump and bias
   The held pump source rang under trap integration and gave a false 6 fC, so the pump
   decks use ``xmu=0.45``. The first start-up leg could not tell the zero-current state
   from the running one at ss and -40 °C, so it now compares a copy of the bias current
   against a poly resistor. The replica loop needed 16 uA tails and a 4 pF dummy to keep
   mismatch samples within 2%. The overlap charge of a 150 ps UP and DN pulse pair is still
   up to 31 ps of equivalent phase error.

Loop filter
   Dummies that switched with the share switch split its charge between Cp and Cc by a few
   ps of skew, which left 0.5 to 1.2 fC at the window ends. A fine switch that opens after
   the main one, with its own late dummies, brings it to 0.09 to 0.18 fC. At ss and -40 °C
   the regular-Vt share switch barely conducted at mid-window (about 40 uS near 0.95 V, from
   body effect and the cold threshold) and left 27.6% of a step unshared. Every share
   switch, fine switch and dummy now sits in a well tied to the pump node, and the share
   pair was widened to 18 and 36 um, which gives about 1 mS there. The ctrl-side dummies
   first sat in ctrl-tied wells and injected 3.96 fC, because the switch's well charge goes
   to the pump node as it opens, so every dummy moved into the pump wells. The share delay
   reached 2.35 ns at ss and -40 °C from the resistor's temperature coefficient and the MIM
   spread, so its capacitor is now an nfet gate, which gives 1.13 to 1.90 ns over the
   corners and crossings. The filter bench now meets its rows at both crossings, with
   0.293 fC of injection at ss and -40 °C against 0.3 fC.

Pump recovery and overlap
   A longer replica input pair (1 um) lowered the amplifier's offset, so 19 of 20
   mismatch samples hold 2%. The slow recovery was traced to the pump: its replica
   amplifier follows the pump node out of the window and winds up vbn and the 4 pF dummy.
   A 1 pF or 2 pF dummy recovered within 20 ns but broke the mismatch row, and cascoded or
   single-type steering switches did not bring the overlap charge under 21 ps.

Logic
-----

The figures below come from the logic bench, which runs the RTL in Icarus against the edge
model at its nominal figures, so no corner or netlist applies.

Ring-cycle count
   The first count joined the select counter's Gray count to the number of clk_div rising
   edges in each reference cycle. It read the two gain counts at N = 8 as 2156 and 2226
   against the model's 2109 and 2195, three and two cycles of 16 too many. clk_div trails
   the ring by the counter's delay, so the rising-edge count can be 8 cycles off the true
   figure, which is a tie between two multiples of 16. Both clk_div edges are now counted,
   which halves the step, and the gain count reads 86 against the model's 86.0.

Reference lost during closure
   The select counter is held in reset from the CLOSE edge to the restart edge. With the
   reference stopped in between, clk_div stopped too, so the watchdog never set ref_lost.
   A guard on pclk now lets the counter reset go after 64 bus cycles, and ref_lost is set
   1.4 us into the stop. The guard needs pclk to run.

First frames after closure
   The select counter's first frame after its reset is N + 2 cycles long at N = 4 and 5 and
   N + 1 at N = 6 and 7, so the first windows after the restart miss the reference. With the
   compare on 4 cycles after the restart, the first compare error was -1.16 ns at N = 5 and
   -1.04 ns at N = 7. loop_en now waits 8 cycles, and the first errors are 272, -245, -74,
   -115 and 6 ps at N = 4, 5, 6, 7 and 8. A detector that waited for a ring count of exactly
   N was tried first. It fired at N = 7 before any window had injected, because a free ring
   within 2% of its target also counts N cycles a reference period.

One missing reference edge
   At N = 8 the ring does not take the reference back after one missing edge in the model.
   Six windows in a row were empty, with a frame of about 10.18 ns, so lock cleared after
   four flagged cycles and the sequence restarted. The loop locked again 11 us after the
   edge, and ref_lost was never set. The level-sensitive reference gate was expected to
   recapture the next edge within one frame, so this stays open for the model.

Counter reset at the restart edge
   The counter reset ends on the restart edge's clock-to-output delay, which must fall
   between the injected x0 rise and the ring's next rising edge for the first frame to be N
   cycles long. The logic bench drives the model 0.4 ns after each logic edge. At N = 8 a
   delay of 0.05 ns (before the injected edge) lost the first window, and 1.5 ns (after the
   next ring edge) lost the first four, yet both locked at the same time as 0.4 ns and
   1.0 ns, because the compare starts 8 cycles after the restart. The counter circuit now
   lets its flops go on the first clock fall after the release (Counter reset released on
   the restart edge at ss), so the circuit's span runs from the stopped ring to the restart
   edge's fall. The model's counter now does the same: it runs from the first x0 fall after
   ``rst_n`` rises, and stops as soon as ``rst_n`` falls.

Preset toward the fast side
   The preset took the pulse count nearest the frequency error, so it left the ring up to
   half a pulse step late as often as early. A late ring beyond the window's lead over fb
   (about 0.3 ns at ss) meets a reference already high and its compare reads only tens of
   ps, where an early one is compared in full. The trim block now takes the nearest count
   that leaves the ring fast: at least the error when speeding up, at most it when slowing
   down, and 15 pulses if none is enough. The logic bench passes its 14 cases with it, and
   in the model at ss (N = 8, band 0, trim 31) the first compare moved from +245 to +17 ps
   (loop bench's model start, ss, schematic fits).

   That count can still leave the ring a hair fast, and the pulses above mid-window move the
   ring by less than the gain count measured there, so the model's ring at ss still started
   late. The trim block now asks for a margin of a quarter of one pulse's step: the count is
   the nearest that reaches the error plus a quarter step when speeding up, or stays under
   the error less a quarter step when slowing down, so the ring is left a quarter to one and
   a quarter steps fast. At N = 4 a step is about 5.7% at the calibrated K of 0.23, or about
   575 ps of compare error, so the widest lead of about 720 ps stays inside the edge mux
   bench's 0.8 ns late-reference case. Against the fitted model the first compares at N = 4
   read -597 ps at tt, -23 ps at ss and -160 ps at ff, and the latest first compare over
   N = 4 to 8 is +72 ps (N = 7 at ss), far inside fb's high half less the set delay (model
   bench, schematic). The logic bench's new preset_direction case runs the
   reference 1.5% fast and 3% slow, which gives one down pulse and one up pulse, and checks
   that both leave the ring fast by more than a fifth of a step (the pulses' own spread
   taken off the quarter) and by less than a step and a half, and that the first compare
   after closure finds the ring early. It reads leads of 1.05 and 0.55 steps and first
   compares of -274 and -155 ps. All 15 cases pass (logic bench).

   The first version of the margin had no count for a ring that the gain pulse had already
   left fast by less than a quarter step, since no count of down pulses leaves it fast
   enough, and it gave the 15 pulses meant for a ring too slow to reach. In the model at ff
   (N = 7, band 6) that drove ctrl to 0.33 V and the first compare to +3.9 ns (model bench,
   ff, schematic). Such a ring now takes no pulse. The case's third run, with the reference
   6.8% fast, leaves the ring 0.43% fast with no pulse, where the first version gave 15
   pulses and a ring 30% slow (logic bench).

Pump and bias
-------------

Every figure in this section is from the schematic. Scratch runs used the pump bench's own
decks and corner files unless a note says otherwise.

Unit current with a temperature coefficient
   The beta multiplier gave 3.93 to 4.05 uA a unit in the pump bench at tt, ss and ff, so
   the unit current hardly moved with temperature, while the ring's relative gain at the
   800 MHz lock point rises from 0.29 to 0.63 /V at ss (0.41 to 0.67 at tt, 0.55 to 0.66 at
   ff, from the ring bench's band curves at -40 and 105 C). The bias is now a threshold
   reference: a weak-inversion nfet's gate voltage across a poly resistor
   in series with a triode nfet. The pump bench gives 3.89, 2.76 and 1.82 uA at -40, 27 and
   105 C at tt (ratio 0.468) and 3.20, 2.31 and 1.56 uA at ss (ratio 0.487). The bias
   output was then scaled to 0.7 so that trim codes 8 to 31 reach K = 0.30 at every
   corner and temperature, with Cp + Cc of 906, 802 and 705 fF at ss, tt and ff. The code
   that gives K = 0.30 runs from 8.1 at ff and -40 C to 29.3 at ss and -40 C. At a fixed
   code, K moves by +6% from -40 to 105 C at ss and by -24% at tt, but by -47% at ff, where
   the ring's gain rises only 1.2 times and the current's coefficient overshoots it.

Triode gate on the loop node
   The triode nfet's gate first sat on n1, which made its resistance fall with the loop's
   own current. The reference then had a second operating point, and the pump bench at tt
   read 0.28 uA a unit in its transient and 1.9 uA of reference after the supply ramp. The
   gate now sits on vdd.

Reference start-up relaxing
   With 50 fF on n1 the reference relaxed through the start-up leg after the supply ramp
   at tt and at ff and 105 C, with the reference swinging between 0.6 and 42 uA. The
   weak-inversion nfet puts about 3 pF on vx, so the loop's fast path through the mirror
   outran its slow path through the resistor. A 1.25 pF capacitor on n1 makes n1 the
   dominant pole, and the bias starts at tt, ss and ff at -40, 27 and 105 C.

Recovery from a railed pump node
   A clamp on the replica amplifier's pump input alone (an ideal clamp at the window ends in
   a scratch run at tt) left the recovery at 56 ns, because the amplifier still pulled the
   dummy to the clamp and the dummy climbs back at I_up over 4 pF. A diode feed four times
   larger, which limits how far vbn can wind up, gave 46 ns in the same run. The pump now
   has a window detector (two comparators on taps at 0.22 and 0.78 of vdd). Outside the
   window the amplifier's pump input is switched to a tap at the window middle, so the dummy
   rests where hold brings the node back. The pump bench gives 16 ns at tt and 6 ns at ff.
   The detector's inputs and the select switch raise the idle pump's load on its node from
   38 to 55 fF at tt. At ss the figure is 56 ns: the unit current there is 0.56 of tt, the
   detector trips about 3.5 ns after the node leaves the window, and in that time the
   amplifier winds vbn up while it follows the node. Switching the input to the dummy
   instead of the middle tap gave 46 ns at ss and 26 ns at ff in the pump bench, and a 1.5
   times larger amplifier current made the replica loop ring in a scratch run at ss.

Window detector taps
   The detector's taps were first a string of short xhigh_po segments. In 2 of 13 mismatch
   samples of the pump bench at tt, the operating point before the code 31 transient then
   held the replica input at -0.93 V, with the resistor model's voltage term overflowing
   during gmin stepping, and the dummy sat at 0.07 V (one run ended in a time step too
   small). The string is now high_po, whose model has no voltage term, and the same
   sample's operating point is correct.

Overlap charge
   In a scratch run at tt, code 31 and 1.05 V (unit current 3.9 uA), a 150 ps overlap put
   19.7 fC through the up switches and 17.2 fC through the down switches onto the pump
   node, against 17.8 fC for 150 ps. The dummy side of each source lost what its pump side
   gained, and cu rose by about 90 mV while both of its switches were off near the gate
   drives' crossing. The charge stored there goes to whichever side turns on next, so the
   up and down pulses act 15 ps longer and 6 ps shorter than their inputs, by an amount
   that follows the level. Four attempts did not bring the worst figure near 4 ps:

   - gates from a NOR and a NAND of the pulse and a delayed copy, for make-before-break:
     the AND of a 150 ps pulse and its copy was too short to turn the dummy side off;
   - skewed final inverters (fast on, slow off): code 31 within 1.4 fC, but code 8
     1.1 fC, which is 50 ps at the new unit current;
   - final drivers twice as strong: 2.6 fC at code 31 and 1.05 V;
   - final drivers half as strong: the worst went from 22 to 20 ps at tt.

   The driver was kept. The pump bench reads 22.2 ps at tt and 60.1 ps at ss, where the
   unit current is lowest.

Replica loop ringing at ss and -40 C
   At the ss and -40 C crossing the replica loop rings after the railed node, with a
   period of about 40 ns. The committed design already did so (96 ns of recovery in a
   scratch run there). With the window detector the ringing had not died out by the last
   probe 150 ns after the node returned, so the pump bench fails there, and it read
   2.92% of mismatch at code 16 and 1.25 V. A poly resistor of about 2.8 kohm in series
   with the dummy capacitor damped the ringing (36 ns in a scratch run) but left the net
   current drifting by about 3% of I_cp at tt, so it was not adopted.

Select counter Gray count
   The select counter now gives a 16-state Gray count g[3:0] of ring cycles in place of
   s[2:0]. Four Gray flops and a parity flop step once every ring cycle at every N, so
   exactly one bit changes at each clock edge, the wrap from 1000 to 0000 included. A first
   netlist clocked these five flops two inverters after ckp, which left the window flops'
   clock load as it was. The counter bench (schematic) then found 138 wrong Gray values at
   ss and 181 at ff, but no wrong Gray step. The bench releases rst_n a quarter period after
   a rising clk edge, which fell inside the later group's clock edge, so the parity flop
   took that edge as a count and g0 did not. Every flop now takes the same two phases, and
   xck2 went from 2.5/1.25 um to 3.5/1.75 um. The heavier clock delays arm, which falls
   375.6 ps after the window edge at ss (counter bench, schematic) against 339 ps before,
   at the same 1024 MHz clock. With the current ring the bench allows 410 ps at ss, and at
   ff arm falls at 214 ps against 224 ps allowed. A chain with ckp two stages and ckn three
   stages after clk gained only 7 ps and drew 13% more power, so it was not kept. The
   counter draws 0.45 mW at tt (counter bench, schematic), up from 0.35 mW.

Counter bench clock
   The bench took its clock from the corner's name (1.75 GHz at ff), so at ff, 105 °C and
   1.71 V it ran above the ring's top and failed. It now runs the free ring in band 0 at
   the window's top (1.25 V) at its own corner, temperature and supply, and clocks the
   counter at 1.1 times that rate. At that crossing the ring tops out at 1305 MHz and the
   counter counts without an error at 1435 MHz (counter bench, schematic).

Counter at the wider band plan
   With the wider band bank the ring tops out at 1912 MHz at ff, so the bench clocks the
   counter at 2.10 GHz there, and it counted 37 errors (25 at tt and 39 at ss). arm fell
   215 ps after the clock edge against 190 ps (0.4 of a period), and at setting 5 the index
   flop b0, which drives about 16 um of gate through a 0.65 um pass gate, settled 317 ps
   after the edge, so bn1 settled 6 ps after the next edge and the count ran 3 to 6. The
   index flops b0 to b2 now drive their outputs through inverters, and arm falls two gates
   after the clock through a stop gate that is enabled once a frame. The bench gives no
   error at tt, ss and ff, with arm falling 191, 251 and 145 ps after the edge, and
   counter_power rises about 0.03 mW to 0.475 mW at tt (counter bench, schematic).

Clock buffer at 400 MHz
   The buffer's skew correction was chosen at 800 MHz, so the duty is now also judged at
   400 MHz, in the band nearest each frequency at mid-window, with 20 mismatch samples a
   corner (buffer bench, schematic). At 400 MHz x2 sits at 45.5 to 46.7% and the output at
   49.4 to 50.5%, against 49.7 to 51.6% at 800 MHz, so the buffer was left as it was. At
   ss and -40 °C two samples read 48.2 to 48.6% at 800 MHz and 49.0% at 400 MHz. The
   bench now starts the free ring with win_rst held high in place of an .ic on sel. With
   that start and the ring with split starve devices, two samples read 50.2 to 50.8% at tt
   and 50.6 to 51.6% at ss, because x2 now sits about 1% higher.

Edge model
----------

The model bench fits the edge model to ngspice runs of the schematics at its own corner,
then runs the RTL sequencer against it. A figure below names its corner, and a figure from
the model's nominal figures (the logic bench's set) says so.

Reference already high when the window opens
   With one reference edge missing at N = 8, the release lets the ring run on 1.2 ns late.
   That is more than half a ring period at 800 MHz, so the next reference is already high
   when arm and fb open the window. x0 then stays high, because the latch's set term holds
   sel against the release, and UP stays high with it until the reference falls. In the
   model at its nominal figures that compare reads 5.0 ns, ctrl steps by about 0.24 V, and
   several empty windows follow before the loop takes the reference back. At 400 MHz the
   margin is half a period of 1.25 ns against the release delay. The model keeps the
   gates' behaviour, so the case stays open for the edge mux. The release delay must stay
   under half a ring period at the top band, or a reference already high as the window
   opens must not raise UP.

Operating point of the detector and pump run
   The operating point of the pump, filter and bias overflowed a poly resistor's
   expression in the filter during gmin stepping. Where source stepping then failed,
   ngspice took a transient operating point that left ctrl near the rail, and the pump
   slopes came out negative. The run now sets ``rshunt`` to 1 Tohm, which gives every node
   a path to ground, and the operating point converges by gmin stepping (model bench, tt,
   schematic). The shunts carry under 1 pA.

Ring period taken before the mirror settled
   The window run first took the ring's period with the loop's loads from the first 8 ns
   after an all-zero start, where the ring had not settled (1263 ps against 1181 ps), and
   read a mux skew of -245 ps (model bench, tt, schematic). The ring's mirror follows ctrl
   with a time constant of several nanoseconds, which also bent the band curves when every
   point followed the last after one and a half periods (band 0 read 1142 MHz at 1.05 V and
   1054 MHz at 1.25 V). The period now comes from the middle of each injected frame, the
   curve points run in order of ctrl and wait 8 ns after each ctrl step, and a curve whose
   period does not fall with ctrl fails the bench.

Window run that missed the reference
   The window run sets its reference period from the ring's curve and a guess of the
   loop's loads. Where the guess was 5% off, the ring ran ahead by more than the release
   delay and only the closure's frame injected. Each frame is now taken from its injected
   edge to the eighth fb fall after it, so the frame no longer needs the next reference to
   inject, and the guess only places the empty window.

Compare charge against compare error
   The pump's ctrl step per compare is measured at 13 errors from -300 to 300 ps at code 16,
   and the model takes that table rather than a straight line. It is not straight. At tt
   the steps for 25 to 150 ps sat within a few millivolts of each other, while 300 ps gave
   about five times the step of 150 ps, so the loop settles where the table crosses zero,
   29 to 41 ps from the reference (model bench, tt, schematic, with an earlier pump
   netlist). The lock sampler flags 35 ps there, so at N = 7 the loop never held
   lock and the sequence restarted. With the final pump netlist the down side of the
   table no longer rises with the error (down to up slope 0.32), and no N gave a step
   response that the loop recurrence explains (71 to 78% against the 90% the fit needs).
   Both came from the run itself, as the notes on the fine switch lag and the pump run's
   start-up below describe.

Calibration pulse against the compare slope
   One calibration pulse one ring period wide moved ctrl by 0.37 to 0.42 (up) of what the
   compare slope predicts at tt and 0.74 to 0.79 at ff, with earlier netlists of the
   pump and detector. The gain count then reads K low, the trim ran to codes 25 to 31 at
   tt, and the bandwidth after trim came out 13 to 22 MHz against the 10 MHz limit (model
   bench, tt, schematic). With the final netlists the ratios read 0.78 (up) and 3.3 (down) at tt. The
   model carries both ratios, so the logic sees the pulse that the circuits give. The
   ratios came from the run's order of cycles (see the calibration pulse after a trim
   change, below).

Band search at the corners
   At ff the slowest band at mid-window lay above 400 and 500 MHz, so the search never
   bracketed those targets, set cal_fail at N = 4 and 5, and the loop did not lock there
   (model bench, ff, schematic). At ss the fastest band at vcal_mid ran 705 MHz, below 700
   and 800 MHz once the loop's loads slow it by 3.8%, so N = 7 and 8 failed the same way.
   The bands at mid-window spanned 2.67 times at every corner, and about 3.7 is needed. The
   bank's fixed load went from about 16 to 4 fF, which lifts band 0, the switches from 0.8
   to 0.6 um a unit, because the off switches' drain capacitance slowed band 0, and the
   unit capacitor from about 10 to 17 fF, with each side sized so that the bits are truly
   binary once the capacitor's edge term is counted (the old bit 3 was 8% short). The
   ring bench's new search_bracket_margin row reads 39.1% at tt, 3.2% at ss and 2.5% at
   ff, and drift_margin 10.5%, 9.0% and 6.2% (ring bench, schematic). The top of band 0 at
   1.25 V rose at ff from 1637 to 1912 MHz, so the select counter must run at 2.1 GHz in
   its bench there.

Ring's control input in the detector and pump run
   The pump run loaded ctrl with 20 fF for the ring, but each delay stage filters ctrl
   through about 5 kohm into 400 fF, so 1.6 pF sits behind the resistors against Cc's
   0.6 pF. In the transistor loop at tt the step response gave K = 0.163 where the model,
   fitted without that load, gave 0.494 (loop bench, tt, schematic, settle_error_pct of
   391%). The run, and the loop bench's own pump step, now hang four stopped delay stages on
   ctrl. The compare slope at code 16 falls from 34.9 to 11.7 mV/ns at tt (18.1 to 6.3 at
   ss and 60 to 20 at ff), and the trim lands at codes 12 to 31. ctrl now jumps as SHARE
   opens and then spreads into the stages within about 2 ns, so the SHARE instant is
   taken where ctrl first moves by half its final step after the detector's pulses end,
   and not at the half-way crossing, which the pump node's coupling through the switch
   wells reached during the pulses (0.33 ns read at tt). With the load in place the loop
   bench fits K = 0.250 and a settling time constant of 32.8 ns to the transistors and
   K = 0.260 and 31.8 ns to the model from the same state, a settle_error_pct of 3.0% (loop
   bench, tt, schematic). The filter and empty-window benches still load ctrl with the
   starve gates alone.

Pump at the hot end
   At ss the pump run's up side gives a ctrl step that falls as the error grows (slope
   -48 mV/ns at code 16), so the bench stops before the sequencer runs. At tt the step at
   code 16 is 62 mV/ns at -40 °C and 24.5 mV/ns at 105 °C, a ratio of 2.5 to 3.1 over the
   runs on the later pump netlists, which moved the bandwidth after a 27 °C trim from 9.2 to 25 MHz
   (model bench, tt, schematic). The falling step at ss was the run's start-up (below).

Fine switch lag in a false operating point
   The operating point of the detector and pump run put the filter's lag_ramp at -1.05e9 V
   and lag2_ramp at -1.37e9 V, with lag_in and lag2_in above the supply (model bench, tt,
   schematic). The kit's xhigh_po body resistance carries a voltage term with a negative
   coefficient under a square root, so above about 150 V across the 20 um resistor it turns
   negative, and gmin stepping settled there. The fine switch then opened with the share
   switch, each SHARE left Cp 1 to 4 mV away from ctrl, and the compare steps scattered by
   about 2 mV from cycle to cycle. R4 and R5 are now high_po, whose body has no voltage
   term. After a SHARE, Cp now sits within 0.3 mV of ctrl. With R4 at the same 63 kohm the
   fine switch opened late at ss, and the filter bench read 0.375 fC of injection there and
   the empty-window bench 2.62 mV of ctrl move. R4 is now about 50 kohm, which gives
   0.093, 0.222 and 0.232 fC at tt, ss and ff (0.097, 0.249 and 0.239 fC before) and a
   0.96 mV move at ss (filter and empty-window benches, schematic).

Pump run start-up
   The pump's 4 pF dummy starts the run near 0 V, and the replica loop brings it to the
   pump node in about five reference cycles at tt and ten at ss. The compares at 150 and
   300 ps fell inside that time, where each one also shared the dummy's offset of up to
   49 mV onto Cp. That gave the down to up slope ratio of 0.32 at tt and 0.07 at ss. The
   run now begins with 14 cycles at zero error, and the ratio reads 0.99 at tt, 1.08 at ss
   and 1.04 at ff.

Calibration pulse after a trim change
   A calibration pulse one reference cycle after a change of trim code delivered about half
   the charge that the compare slope predicts (0.52 up at tt). A leg switched on shares its
   gate charge, parked at vdd, with the bias line, and every leg's current then recovers
   over some tens of ns. In the sequence the gain pulse follows a count of 256 reference
   cycles at the same code, so the pump run now gives each new code three cycles before it
   is measured, and runs the calibration pulses at the code of the compares before them.
   The down pulse waits five cycles after the up pulse, because after a large pump step and
   its SHARE the replica loop holds the down current low for about 10 ns at tt. The ratios
   now read 1.005 (up) and 1.085 (down) at tt, 1.04 and 1.01 at ss, and 1.02 and 1.21 at ff.

Ring curves between measured points
   With straight segments between five control points, the ring's gain stepped at
   mid-window (band 1 at tt: 1.9 ns/V below 0.85 V and 0.86 ns/V above), which is where
   calibration and lock both sit. At N = 8 the lock at 0.832 V saw 1.4 times the gain that
   the calibration pulse measured above mid-window, and the bandwidth came out 22 MHz
   (model bench, tt, schematic). The curves now have seven points, two of them 0.1 V either
   side of mid-window, joined by a monotone cubic, and the same case gives 12.2 MHz.

Calibrated gain against the loop's gain
   With the pump run repaired, the loop's K fitted from the step response is 1.3 times the
   K that the gain count reads at tt for N = 4 to 7 and 1.65 times at N = 8, 1.2 to 1.6 times
   at ss and 1.4 to 1.5 times at ff (model bench, schematic). Two causes were measured. A
   compare moves ctrl by 45 mV/ns for errors within 65 ps at tt but by 35 mV/ns over 300 ps
   (37 against 18 at ss, 70 to 80 against 61 at ff), and the calibration pulse, one ring
   period long, sees the larger-signal figure. The pulse also lifts ctrl 44 to 102 mV above
   mid-window, where the ring's gain is lower than at most lock points. Aiming at K = 0.30
   gave 8.0 to 12.2 MHz at tt, 7.8 to 12.0 MHz at ss and 9.1 to 10.7 MHz at ff, where the
   trim stopped at its lowest code of 8. The logic now aims at a calibrated K of 0.23 and
   may pick codes from 4.

Loop start with the pump unsettled
   In the loop bench at ss the first compares after closure read -1075 and -933 ps, ctrl
   fell from its preset of 0.780 V to 0.768 V, and the ring ran 1.3% slow (loop bench, ss,
   schematic). From there each window opened 3.2 to 3.7 ns after the reference edge, with
   the reference still high, so the reference was injected as the window opened, UP and DN
   started together, and the compare read about -21 ps while the ring drifted later until
   windows ran empty and the bench stopped. The pump's dummy starts from the operating
   point about 0.5 V under the pump node at ss and takes about 90 ns to reach it, and until
   then each compare shares that offset onto Cp. The sequencer gives the pump microseconds
   before closure, so the loop deck now runs the ring free for 100 ns before closure. The
   first compares of about -1 ns were later traced to the counter's first frame, one ring
   cycle short at ss (Counter reset released on the restart edge at ss), and the blind
   compare to the late window opening (Window opening late in fb's high half at ss).

Bandwidth at ss, not met
   The bandwidth after trim was tried three times against the 4 to 10 MHz rows (model
   bench, schematic). First, with K = 0.30 as the target and the pump run as it was, no N
   at tt gave a step response that the recurrence explains. Second, with the pump run
   repaired, a target of 0.21 and codes from 4, the locked cases gave 4.3 to 7.7 MHz at tt,
   6.8 to 7.2 MHz at ss and 5.6 to 7.0 MHz at ff, but N = 7 and 8 at ss and N = 4 and 5 at
   ff did not lock, because the search could not bracket them. Third, with the wider band
   bank, the ring's control input in the pump run and a target of 0.23, every N locks at
   every corner in 10.3 to 11.1 us, and the bandwidth is 4.95 to 6.73 MHz at tt and 6.36
   to 7.64 MHz at ff, but 3.06 to 4.94 MHz at ss. At ss the wider band steps leave the lock
   points of N = 5 and 6 65 to 85 mV above vcal_mid, where the ring's gain is about a
   quarter lower than where the gain pulse measures it, and at N = 7 and 8 the trim stops at
   its top code of 31. The loop's K there is 0.75 to 0.84 of the calibrated K, against 1.3 to
   1.6 at tt and ff, so no single target fits every corner while the ring's relative gain
   varies 4 to 5 times across the window. A flatter ring gain, or a gain pulse taken at the
   lock point, is what the row needs.

Bandwidth over temperature, not met
   With a trim made at 27 C the bandwidth at tt reads 6.29 and 5.14 MHz at -40 C but 2.42
   and 1.66 MHz at 105 C for N = 4 and 8 (model bench, tt, schematic). From 27 to 105 C the
   pump's compare slope falls 1.5 times by the bias's design, and the rest of the drop,
   about 1.6 to 1.75 times, comes with the ring's gain and the compare's small-signal
   charge at the hot lock point. At ss the range is 3.37 to 4.46 MHz. At ff the lock runs
   made at 27 C for the trim never leave the band search (band 8, trim 16) at N = 4 and 8,
   and at ss N = 8 at 27 C sets cal_fail in band 0, so those drift cases give no figure.
   Earlier attempts were a flat beta-multiplier current and the threshold reference that the
   pump now has (see the unit current with a temperature coefficient).

   With every temperature measured from its own runs (Lock sampler under its smallest tried
   error), the tt range is 3.00 to 6.39 MHz, the low end at 105 C and N = 8 (K = 0.169). At
   ss only N = 4 at 105 C gives a figure, 3.22 MHz: N = 8 sets cal_fail in band 0 at 27 C, and
   N = 4 at -40 C gives a step response that the recurrence explains to 45%. ff gives its
   first figures, 5.63 to 13.14 MHz. The high end is the 27 C trim run at
   -40 C, where the pump's compare slope at code 16 reads 20.1 mV/ns against 14.5 mV/ns at
   27 C, so codes 18 and 22 give K = 0.50 and 0.52 (model bench, schematic), the pump
   coefficient that pump_trim_drift describes.

Window opening in the model
   The model opened the window at fb's rise, where the circuit's set gate and latch take a
   set delay of their own. The window run now reads that delay from fb's rise to sel's rise
   over its windows (192 ps at tt, 285 ps at ss and 152 ps at ff, model bench, schematic),
   and the model's latch raises sel that long after arm and fb are both high. A set cut short
   by fb falling inside that time still latches, as the keep stack does. A ring later than
   fb's high half less the set delay now meets a reference already high in the model as in
   the circuit, and its compare reads fb's fall less the window's opening.

Compare edges
   The window run also reads refp_n's fall to the injected x0 rise (227, 281 and 186 ps at
   tt, ss and ff) and fb's fall to x0's own rise outside the windows (193, 221 and 169 ps).
   The model keeps both as parameters. Its detector compares refp_n and fb, as the present
   PFD does. With ``compare_edges`` set to ``x0/nat`` it compares the injected x0 rise with
   the natural-edge replica's rise instead, each edge reaching the detector after its own
   delay, so the compare error becomes the injected rise less the replica's. A window that
   closes while one of those edges is still on its way is decided when the edge arrives.

Window run in another band than the loop's
   At ss the model bench's window run took the band nearest 800 MHz on the free-running
   curves (band 1 at 1.045 V), while the sequencer's search, which counts with the loop's
   loads, picks band 0 and locks near 0.80 V. The window run's load ratio of 1.045 then
   set every band. In the loop bench the transistor ring at 0.80 V ran free at 1262 ps and
   1257 ps after the restart, 2.1% slower than the model's 1231 ps, so the model's first
   compare of -68.5 ps met a transistor ring 289 ps late (loop bench, ss, schematic). The
   window run now takes the band that the search picks at the largest N.

Lock sampler under its smallest tried error
   At ff the drift case's lock runs at 27 C never locked, and the run ended in band 8 and
   trim 16. Those are the values that a restart sets: the sequencer had trimmed and closed,
   the model's loop settled with a compare error of +10.2 ps at N = 4 and 8, and the lock sampler's fitted thresholds of 0 ps flagged every compare as late,
   so lock never came and the track state timed out after 1024 cycles, again and again
   (model bench, ff, 27 C runs, schematic). The pump run at 27 C does include the sampler.
   Its sampler flagged 25 ps, the smallest error tried, and not the zero-error compares,
   which the fit left out, so the threshold came out as 0 ps. The fit now counts the
   zero-error compares as clear, and the run tries 10 ps as well, so the threshold reads
   17.5 ps there, and both lock runs lock. Every drift temperature now also takes its own
   window run and its whole pump run; before, the trim at 27 C and the drift temperatures
   used the corner's window run.

Small compares in the compare-step table
   The 10 ps cycles first went into the compare-step table as well. At tt their steps read
   -0.14 and +0.32 mV at code 16 around -0.23 mV at zero error, off the slope of the larger
   errors by about 0.3 mV, which is the scatter of a single cycle's step. The model's loop
   then settled on that false kink at about 4 ps, and the step responses at N = 6 to 8 fitted
   the recurrence to 88 to 89% only, so they gave no bandwidth (model bench, tt, schematic).
   Without the 10 ps points the same parameters fit to 99.9%. The table now leaves out
   errors under 20 ps other than zero, and those cycles set the sampler's threshold only.

Edge mux
--------

Every figure in this section is from the edge mux bench on the schematic unless a scratch
deck is named. The scratch decks ran the ring with the mux and timed the closure restart
against the free edges at one band and control point. Figures marked as old stages were
measured before the delay stages gained their ctrl filter and the band banks their fixed
16 fF load; the rest are with the new stages.

Capture cases in the bands in use
   The bench ran the ring free at (10 ns + offset) / N, so the 800 MHz case with the
   reference 0.8 ns late needed the ring at 870 MHz. With the new stages band 0 at ss tops
   out at 1.18 ns at 1.25 V (scratch deck), so that case could not run, nor any capture
   case at ss and -40 °C. The ring now runs at 10 ns / N, in the bands used for 400 and
   800 MHz, and the reference period is 10 ns less the offset, which puts the same offset
   in every window. Every capture case then injects once a window with no runt at tt, ss,
   ff and ss at -40 °C.

Latch reset and closure hold
   The window latch now has a reset (``win_rst``) and a closure input (``close``). ``close``
   acts like ``arm`` until the ring has stopped, so the latch sets while fb is high and x0
   is already low, and no pulse is cut short. It also stops the release timer. The first
   refp_n fall, or a timeout of about one reference period, ends the hold, and the hold
   comes back only after ``close`` has been low. With a 24 um poly resistor and an nmos
   gate capacitor the timeout followed the resistor corner (11.5 ns at tt, 15.3 ns at ss
   and 8.7 ns at ff in a scratch deck, old stages), so the timeout ramp now uses the
   release timer's sensing, a pmos gate capacitor and a trip point near the nfet
   threshold. From close rising to the first free x0 edge it is 10.8 ns at tt,
   12.6 ns at ss, 9.0 ns at ff, 13.4 ns at ss and -40 °C, and 8.7 ns at ff, 105 °C
   and 1.71 V (old stages). Both power-up states, the closure with a reference and the
   timeout pass at every one of these.

refp_n released from x0
   refp_n now rises from reset_n, one gate after x0 has risen with fb low, instead of after
   sel falls. The output stage holds x0 low in the window through sel and reset_n in
   series, so that branch lets go before refp_n rises again. In the first cut a single
   1 um pmos carried x0 up once refp_n was high again and sel had not yet fallen. At ff in
   the top band x0 then stayed below 90% of the rail through its 292 ps high pulse
   (refp_n rose at 3.397 ns, sel fell at 3.431 ns, fb rose at 3.496 ns, old stages), and the
   bench counted a runt. That pmos is now 4 um. With the new stages refp_n's lead over
   fb in the top band at ff was 85.4 ps with a 3 um release pmos, so the release pmos is
   now 5 um and the reset gate's nmos 2.5 um, which gave 120 ps in a scratch deck. The
   bench gives 176.3 ps at tt, 119.9 ps at ff, and with the 3 um pmos 196.0 ps at ss and
   194.7 ps at ss and -40 °C. A reference that comes early holds refp_n low until fb has
   fallen, so its lead is shorter and is printed apart (``refp_lead_early_ps``).
   With the wider band bank the top band at ff runs at 1912 MHz, x0 to fb took only 179 ps,
   and refp_n's lead fell to 76.7 ps, while x0's injected pulse peaked at 1.683 V, under 90% of
   the rail, so the closure restart counted a runt. The reset gate's regular-Vt nmos
   tripped only near 1.2 V on x0's slow rise (57 ps from x0 to reset_n). They are now
   low-Vt and 3.5 um, and the pmos that carries x0 to the rail once refp_n is high is 6 um.
   The bench gives 159.5 ps at tt, 212.7 ps at ss and 119.4 ps at ff, and x0 peaks at
   1.761 V at ff (edge mux bench, schematic).

Release stretch, not met at ss
   The ring runs on with a stretched cycle of 1.556 ns at ss and 1.511 ns at ss and -40 °C
   (limit 1.5 ns), against 1.27 ns at tt and 1.02 ns at ff. With the old stages a
   4.8 um release resistor gave 1.467 ns at ss, but at ff the release then came 984 ps
   after fb fell in the first window of the 800 MHz late case, 18 ps after the reference
   edge and before refp_n could fall, and that window took no injection. The late limit
   needs the release at ff at least 0.8 ns plus the fb to x0 delay plus the reference gate
   after fb falls, about 1.06 ns at 400 MHz, while the stretch limit holds it to about
   1.65 ns at ss. A scratch deck of the timer alone gave a ratio of 1.45 from ss to ff with
   xhigh and high poly alike, and a weaker sensing pmos did not move it, so the resistor
   stays at 5.2 um. Faster release gates cut the stretch at ss to 1.512 ns, but at ff the
   release then came 1050 ps after fb fell in the first window of the 400 MHz late case,
   36 ps after the reference edge, and that window took no injection, so they were not
   kept.

Mux skew, not met
   The delay from refp_n to the rising x0 less the delay from fb is -35.4 and +16.1 ps at tt,
   -14.3 and +43.4 ps at ss, -51.2 and +5.3 ps at ff and -35.2 and +32.6 ps at ss and -40 °C (400 and
   800 MHz bands, ``skew_400_ps`` and ``skew_800_ps``). A scratch deck at tt and 0.85 V
   (old stages) shows the cause. The fb to x0 delay grows from 183 ps to 293 ps as fb's 10
   to 90% fall grows from 178 ps (band 0) to 704 ps (band 15), 0.21 ps a ps, while the
   refp_n path stays at 200 ps with a 109 ps fall. The mux has neither ctrl nor the band
   among its ports, so the replica reference edge cannot be built inside it.

   A three-inversion output stage was tried (old stages). fb and refp_n each entered
   through a matched inverter with a wide pmos (12 to 18 um) against a small nmos, whose
   delay barely moves with the input slew, then an AOI gate and an x0 driver. In the
   scratch deck the skew came to +3.1 ps at band 0 and -5.0 ps at band 7 (tt). In the
   bench, however, it was -9.8 and -9.4 ps at the 400 MHz bands at tt, the injected low
   pulse of the 800 MHz early case was 301 ps wide and died in the ring (3 runts), and band
   0 at ss ran at 1.173 ns at 1.15 V, slower than the 1.150 ns that the bench then needed.
   The small nmos of the input inverter keeps the AOI pull-down on while fb rises, which
   slows the falling x0 edge and shortens x0's low time. A 1.68 um nmos brought band 0 at
   ss to 1.14 ns at 1.15 V, where the single stage gives 1.150 ns at 0.965 V, and left the
   skew at +5.6 and -5.2 ps (bands 0 and 5, ss). The single-stage output was kept. With
   the new stages, a single stage with an 8 um fb pull-up stack and a 1.5 um fb nmos moved
   the skew from +14.8, -7.3 and -31.4 ps to +87.5, +70.6 and +53.2 ps at bands 0, 3 and 7
   (tt, 0.85 V, scratch deck), a slope of 34 against 46 ps, and was not kept.

Replica reference edge, second attempt
   refp_n was made to fall through a copy of the last stage's starved pull-down (switch,
   both starve devices with the degeneration, fixed leg and the stage's ctrl filter),
   loaded by a copy of the band bank, with ctrl and band[3:0] brought into the mux from
   the ring. Every figure below is from the edge mux bench on the schematic, and the skew
   is given as ``skew_400_ps`` and ``skew_800_ps``.

   With ref, reset_n and sel in series above a full-current replica and the 2 um injected
   pmos, the skew was +69.3 and +55.0 ps at tt and +82.2 and +60.1 ps at ss. The spread
   between the bands fell from about 51 ps to 14 to 22 ps, but refp_n fell in two parts.
   The stack's inner nodes took a share of its charge at once, then the starved tail
   followed, and its 10 to 90% fall at band 2 (tt) was 321 ps against fb's 186 ps in a
   scratch deck. refp_n's lead over fb in the top band was 93.5 ps at tt, below the
   100 ps of the mux_refp_lead row.

   An AND of ref, sel and reset_n then drove a single switch into a half-current replica,
   with refp_n released from reset_n through its own 5 um pmos and a 4.6 um injected pmos.
   The skew was -7.6 and -21.1 ps at tt and -17.0 and -39.9 ps at ss. At tt the first
   window of the 400 MHz late case took no injection, because the release timer let sel
   fall 290 ps after the reference rose while refp_n was still falling.

   A reference that has reached the switch then held the window open against the release
   timer, and the injected pmos went to 3.6 um. Every capture case injected once with no
   runt, but the skew was +29.1 and +6.5 ps at tt and +25.6 and -14.5 ps at ss, the
   stretch grew to 1.305 ns at tt and 1.617 ns at ss, and refp_n's lead over fb at
   the 800 MHz point at ss fell to 108 ps.

Runt with the replica edge near lock
   The bench has a lock case at the 800 MHz point, in which the reference period is
   corrected until refp_n falls 0 or 30 ps before fb in every window. With the replica
   edge at ss the case could not be built. The window opens about 270 ps before fb falls
   there (sel rose at 11.572 ns, fb fell at 11.840 ns), and the replica needs about 360 ps
   from the window's opening to refp_n's midpoint. A reference timed for lock therefore
   arrives before the window opens, and the level-sensitive gate lets refp_n fall when sel
   rises, 91 ps after fb, whatever the reference does. The reference then no longer sets
   the injected edge, and the early release of C1 does not change this. This is the likely
   cause of the runt and the early clear that the closed loop showed at ss. A replica edge
   needs a window that opens at least the replica's delay plus the wanted lead before fb falls,
   which means a faster set path or a latch that opens a half cycle earlier. Neither was
   built, so the mux is back to the single-stage design of the first pass.

Lock cases with the single-stage mux
   With the single-stage mux every lock case is built within two or three runs, and each
   window injects once with no runt. The skew in lock is close to the capture cases' skew
   at the same band.

   ==================  =================  ==================
   Corner              skew, lead 0 ps    skew, lead 30 ps
   ==================  =================  ==================
   tt                  +7.8 ps            +9.4 ps
   ss                  +36.7 ps           +38.5 ps
   ff                  +2.0 ps            +2.9 ps
   ss, -40 C           +27.7 ps           +31.1 ps
   ff, 105 C, 1.71 V   +23.7 ps           +23.8 ps
   ==================  =================  ==================

   In these runs the capture cases give the same skew as the first pass at tt and ff,
   -11.1 and +46.9 ps at ss (-14.3 and +43.4 ps before), -33.1 and
   +35.7 ps at ss and -40 C, and -19.8 and +30.5 ps at ff, 105 C and 1.71 V. The stretch
   is 1.570 ns at ss and 1.524 ns at ss and -40 C.

Natural-edge replica and the x0 compare
   The detector used to align refp_n's fall with fb's, and the two paths to x0 differ, so
   the loop held the injected edge 42.4, 78.1 and 17.8 ps off at tt, ss and ff. It now
   compares the two x0 edges that injection chooses between. The injected edge is x0's own
   rise, taken only after refp_n has fallen in the window. The ring's own edge is ``nat``,
   a copy of the output stage with fb on its inputs, refp_n held high and sel low. The copy
   has its own reset gate and keep device on the shared fb inverter, so it finishes its
   rise as x0 does in a free cycle. Its loads are copies of x0's: the start gate and the
   reset gate's other inputs, D1's input pair and the counter's clock inverter with its
   next stage, all held at the rails, and the same wires. No copy of the injection path is
   kept, because x0's injected rise is finished by reset_n and xpk, which a tied-off copy
   cannot reproduce.

   The edge mux bench reads nat against x0's rise in the free cycles of every capture and
   lock case (``nat_error_ps``). In the lock case at 800 MHz the reference is placed so
   that the injected x0 rise meets nat's within 2 ps, and the bench reads the injected
   rise against the free x0 rise that fb's fall in the window would give
   (``mux_skew_ps``). The refp_n path less the fb path, the old skew, is printed for
   comparison as ``path_skew_ps``.

   .. list-table:: Edge mux bench, schematic
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - nat against x0 in free cycles, 400 MHz band (ps)
        - -1.45
        - -1.34
        - -1.15
      * - nat against x0 in free cycles, 800 MHz band (ps)
        - -1.08
        - +0.39
        - -0.98
      * - Injected against free x0 rise at the detector's zero (ps)
        - -1.28
        - -0.32
        - -0.98
      * - refp_n path less fb path, worst (ps)
        - -41.7
        - +41.8
        - -46.3

Replica loads
   With D1's input nfet copied at its full 4.32 um and its channel held at the rail, nat
   came late in every free cycle, by +1.3 and +1.5 ps at tt, +1.8 and +3.1 ps at ss and
   +1.7 and +1.2 ps at ff (400 and 800 MHz bands, edge mux bench). The real device's drain
   is high while x0 rises, so it presents less than its whole channel. A scratch deck of
   the free ring at 800 MHz moved the error from +3.0 to -2.4 ps at ss with a 2.88 um
   dummy and to +0.3 ps (tt -0.9 ps) with 3.6 um, which was kept. Leaving out the dummy of
   xgn2 on reset_nat moved it by +0.3 ps only.

   Every edge mux row but the release stretch is met at tt, ss and ff with the replica. The
   stretch is 1.38, 1.72 and 1.12 ns (1.67 ns at ss before), and the ring does not run on
   within the limit at ss, as before.

Closed loop with the x0 compare
   The loop bench locks at tt and ss, with a static phase error of 8.25 ps at tt and
   8.44 ps at ss, and spurs of -42.8 and -43.7 dBc, against 42.4 and 78.1 ps and -29.0 and
   -23.8 dBc with the refp_n and fb compare. The ss run had the detector's 1.5 um input
   nfet and the 4.32 um D1 dummy on nat, and the tt run the final circuits. The compare
   settles at -1.5 to -2 ps at tt and +1.3 ps at ss (nat less the injected x0 at mid-rail),
   while the edge mux bench reads the injected rise within 1.3 ps of the free one at the
   detector's zero, so most of the 8 ps left is not explained by the mux or the detector at
   mid-rail and is not traced. The transistor loop now settles with K 0.337 against the
   model's 0.183 at tt, and settle_error_pct is 51.7% (6.4% before). The model then still
   timed the compare from refp_n and fb (see Model compare on x0 and nat in the Closed loop
   section).

Loop filter, empty windows
--------------------------

After an empty window the filter restores Cp from a buffered copy of ctrl and opens no
SHARE. The empty pulse empties a timer node, and for the next 4.3 to 7.5 ns (restore) a
switch connects Cp to the output of a follower whose input is ctrl. The restore also holds
the quiet gate low, so a reference edge that arrives just after the release opens no SHARE
until Cp is back at ctrl. The empty bench runs the filter with the charge pump and bias at
trim code 8 (the lowest in use), with ctrl preset to 0.45, 0.85 and 1.25 V. It drives one
empty window, followed 0.2 ns later by a late reference edge, and then four empty windows of
a free-running ring, each after three normal compares. Every figure below is from the
schematic. At ss and -40 °C the moves are 0.95 and 0.86 mV, and at ff, 105 °C and 1.71 V they
are 1.76 and 1.73 mV with 5.2 mV left on Cp at the window's low end, the least margin found.

.. list-table:: Empty bench, code 8
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ctrl move across one empty window (mV)
     - 0.79
     - 1.06
     - 1.23
   * - ctrl move across four empty windows (mV)
     - 0.87
     - 0.99
     - 1.09
   * - Cp minus ctrl before the next compare (mV)
     - 3.03
     - 3.54
     - 2.35
   * - Restore length (ns)
     - 5.64
     - 7.48
     - 4.28
   * - ctrl excursion during the window (mV)
     - 5.3
     - 3.2
     - 10.3

The 2 mV limit on ctrl's move is about a sixteenth of what one empty window moved ctrl
before the restore (32 uA for 1.2 ns on Cp and Cc, about 32 mV), and of the 33 mV step of
one code 8 calibration pulse. Each move is taken less the mean drift of one normal compare
(up to 1.6 mV, the pump's overlap charge). During the window's DN pulse ctrl follows the
pump node by about 9%, through the junctions of the ctrl-side switch devices that sit in
the pump wells, and comes back as Cp is restored.

Restore buffer offset
   A follower of two five-transistor stages (an n pair with a pfet mirror and a p pair
   with an nfet mirror) was tried first. In a DC sweep at tt it followed ctrl with +5.6 mV
   at 0.45 V and -31 mV at 1.25 V, because the kit's pfet threshold of about 1 V puts the
   pfet mirror's diode near 0.55 V and leaves the p pair no headroom above about 0.5 V. The
   buffer is now a folded cascode with a native nfet pair (nfet_03v3_nvt), which works over
   the whole window. Its offset is within 3.1 mV from 0.45 to 1.25 V at tt, ss, ff and ss at
   -40 °C (DC sweep in a scratch deck, schematic). The filter now draws 92 to 154 uA, most of
   it in the buffer (0.23 mW at tt).

Restore too slow
   With a 16 um native pair of 0.9 um length and a 40 uA tail, the pair ran at about
   0.14 mS. Cp with the pump's output (about 0.55 pF) then settled with a time constant near
   4 ns, and 24 mV was left as the restore ended (empty bench, tt). The pair is now 48 um at
   0.5 um with a 60 uA tail. The current sources and cascodes were widened until the pair
   and the cascodes stay saturated at 1.25 V on a 1.71 V supply, because at ss the pair
   first went into triode there and the offset reached -7.5 mV.

Restore switch charge
   The restore switch first sat in the pump wells, like the share switch. Each gate's
   charge to its well then went to Cp as the switch opened, which left +15 mV with slow
   gate edges and a 4 um nfet and 8 um pfet, and from -1.3 to +7 mV with other sizes,
   because the two couplings cancel at one pump level only (empty bench, tt). The switch
   now sits in wells tied to the buffer's output, and its gates switch with sharp edges.

Restore timer
   With a 1 um discharge device the 0.3 ns empty pulse emptied the timer node only partly,
   so at ss a restore lasted 6.1 ns alone and 9.2 to 9.6 ns in the run of four windows. The
   discharge device is now 4 um wide. With a MIM timer capacitor the restore lasted 4.4 ns at
   ff and 8.9 ns at ss, close to the 9 ns by which it must end (empty bench, schematic), so
   the capacitor is now an nfet gate. The restore now lasts 4.3 ns at ff, 5.6 ns at tt and
   7.5 ns at ss.

Hold at mid-window
   hold now ties ctrl to vcal_mid (0.85 V) instead of the window's low end. At ss and -40 °C
   the hold switch, with its bulks at vss and vdd, was all but off there, and ctrl moved
   from 0.963 V to only 0.917 V in 200 ns (filter bench, schematic). The hold switch now sits
   in wells tied to vcal_mid and is 4 and 8 um wide.

SHARE width at ff, 105 °C and 1.71 V
   The restore joined up and dn in the quiet gate as a third stacked pfet. That delayed
   SHARE after the reset pulses, and the SHARE width fell to 0.769 ns against 0.8 ns at ff,
   105 °C and 1.71 V (filter bench, schematic). The three stacked pfets are now 4.5 um wide,
   which gives 0.816 ns there. At 5 um the transient at 0.85 V stopped at its first time
   point ("timestep too small") at that crossing.

Injection after the changes
   The buffer's input and the new junctions moved the injected charge to 0.297 fC at ff
   (filter bench, schematic). The ctrl-side pfet fine dummy went from 4.2 to 4.1 um, which
   gives 0.097 fC at tt, 0.249 fC at ss, 0.239 fC at ff, 0.269 fC at ss and -40 °C and
   0.276 fC at ff, 105 °C and 1.71 V.

Operating point with the pump's window detectors
   At 1.25 V the empty bench's operating point put ctrl at 2.26 V and the pump node at the
   rail. The deck now sets .nodeset on ctrl and the pump node at the preset, and the bench
   refuses a run in which hold has not brought both to the preset.

ctrl kickback sampled by SHARE
   The filter bench couples a kick onto ctrl across one SHARE, from before SHARE closes to
   after it opens, and compares that SHARE with a clean one. A 43.6 mV kick leaves Cp
   38.0 mV above ctrl at tt (37.0 mV at ss, 38.7 mV at ff, filter bench, schematic), so SHARE
   samples nearly the whole kick. The next SHARE shares it back, so a kick that changes from
   cycle to cycle moves ctrl by about a third of it for one reference period. The ctrl ripple
   target of 5 mV is therefore needed at the ring.

Mismatch samples
   The pump bench's 20 mismatch samples at tt give 0.77% to 3.27% of mismatch, with one
   sample over 2%. In that sample the replica amplifier's offset reaches 26 mV, and the
   worst level is 1.25 V at code 31, where the up source's output conductance is largest.
   The committed design gave 2.24% in its worst sample. The unit current ratio over
   temperature stays within 0.464 to 0.477, vcal_mid within 0.841 to 0.859 V, and the
   recovery within 6 to 26 ns.

Filter bench with the ring's control input, not adopted
   The filter and empty-window benches load ctrl with four starve gates and the mirror,
   while the model and loop benches hang the ring's four stage filters (about 1.6 pF behind
   5 kohm) on it. With those stages in place of the stand-ins, the share error read 0.70% at
   tt and 0.66% at ss (limit 0.5): current still flows into the stage filters when SHARE
   opens. The injection read 0.46 fC at tt as the bench reads it, because the bench takes
   ctrl 4 ns after SHARE before the stage filters settle; read as the charge added to Cp
   and Cc once they settle, 6 ns after, it was 0.00 to 0.24 fC at tt but 0.64 fC at ss. The
   hold check failed at ss. The empty-window rows held at tt (0.43 and 0.45 mV). The benches
   were put back to the stand-ins, and the case stays open (filter_bench_ring_load).

PFD and lock sampler
--------------------

The detector now also runs the calibration pulses, clears itself at each release and flags
an empty window, and a lock sampler next to it flags large compare errors for the lock
logic. Every figure below is from the schematic.

.. list-table:: Detector ports
   :header-rows: 1

   * - Port
     - Use
   * - x0, nat
     - Compared on their rising edges while the window is open, x0 only once refp_n has fallen
   * - refp_n
     - Sets the reference flag while sel is high
   * - sel
     - Opens the window, and its fall starts the release that clears both states
   * - cal_up, cal_dn
     - With loop_en low, a rising request gives one UP (DN) pulse from the next nat rise
       to the one after
   * - loop_en
     - Low holds the compare in reset and lets the requests through
   * - up, dn
     - To the pump switches and the lock sampler
   * - empty
     - Pulse when a window closes with DN set and no reference edge seen

Calibration pulses
   Each request passes two static flops clocked on nat rising (fb falling before the
   x0 compare), and the pulse runs while
   the first is set and the second still clear. With the clock stopped while the loop is
   on, the flops are held idle, so a power-up state never leaves UP or DN on. Three faults
   were met on the way. The first flop's slave node drove the second flop's master, and the
   two keepers held each other, so the flops stuck after one pulse. A buffer now feeds the
   second flop. The inverted clock came one inverter after the clock, so a high passed the
   slave about 95 ps later than a low and the pulse was 160 ps short at tt. The inverted
   clock now has its own path from fb, and the slave gate and output inverter were sized
   for equal edges. With the calibration pfet stack's middle node on the output, UP minus
   DN grew by 6% of the offset in the compare sweep, because that node charged with the
   output. The device that is on during a compare now sits at the rail.

Release and empty windows
   The states are held clear from a fixed delay after sel falls until sel rises again. The
   first version released them three gates after sel rose, and at a -200 ps offset fb fell
   before the states could set, which lost 28 ps of DN. The release now opens one gate after
   sel rises. The empty pulse lasts from sel falling until the release, and a latch that the
   UP clock discharges tells an empty window from a normal one.

Offset with the loop's own edges
   With refp_n from a copy of the edge mux's reference gate and fb from the last two ring
   stages with their band banks, UP came 49 ps wider than the inputs called for at
   400 MHz (fb falling in 375 ps, refp_n in 79 ps, tt), and 14 ps at 800 MHz. The clock
   stage's pfet only conducts well far below mid-rail, so the slow fb edge was seen late.
   A minimum inverter ahead of each input still left about 40 ps, because its delay grows
   with the input's fall time. The buffers are now strong inverters with a light load and a
   threshold above mid-rail, which meets the slow edge earlier and cancels most of that
   growth. The remaining offset does not follow the fall time in a straight line, so
   sizing trades the 400 MHz band against the 800 MHz band. A weaker nfet in the buffer
   gave 3.6 ps at 400 MHz but held the buffer's rise 430 ps late at 800 MHz, long enough
   for the window to open on a low buffer output and set DN falsely. The window therefore
   opens two gates after sel rises, which the bench also does 100 ps after fb rises.

Input stages on x0 and nat
   UP is now clocked by x0's rise and DN by nat's, each through the same inverter ahead of
   a three-high pfet stack. The middle device of UP's stack is gated by a reference flag
   that refp_n sets while sel is high and that clears while sel is low, so the release of
   an empty window, which lets x0 rise with no reference, never clocks UP. The flag is on
   well before x0 rises, and DN's stack has the same device held on. The inverters replace
   the raised-threshold buffers. A DC sweep at tt put D1's input threshold at 0.78 V (ctrl
   0.88 V) and a 2/1.5 um inverter's at 0.83 V, so the nfet is 3 um (0.78 V). The
   calibration clock now runs from nat's rise, and x0 carries a copy of its first
   inverter and that inverter's load.

   Three faults were met. With cck_b one gate from nat and cck two, the calibration pulse
   was 3.76% long at tt (PFD bench, tt), so cck_b again follows one gate behind cck. The
   loop-edge probe at first placed the reference before the window opened at 800 MHz, so
   the injected edge waited for sel and the compares ran 227 ps apart instead of near zero.
   The probe now starts from guesses of both source delays. The dn clock's load copy of
   the seen latch's discharge device had its drain at the rail, and the clean-edge offset
   at ss was -2.56 ps. With a full copy of the latch it is -2.05 ps (PFD bench, ss).

   The lock sampler's thresholds with the x0 compare are 35 and 45 ps at tt, 55 and 70 ps
   at ss and 30 and 35 ps at ff (lock bench, schematic), and every lock row is met.

   .. list-table:: PFD bench, schematic
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Offset with clean edges (ps)
        - -0.55
        - -2.05
        - -0.31
      * - Offset with loop edges, 400 and 800 MHz (ps)
        - -0.50, -1.30
        - -2.49, -5.36 (unmet)
        - -2.78, +0.22
      * - Offset with clean edges with the flag and clock stack changes, not kept (ps)
        - -0.53
        - -0.24
        - -0.45
      * - Offset with loop edges with those changes, not kept, 400 and 800 MHz (ps)
        - +0.16, -0.23
        - -0.49, -3.05 (unmet)
        - -2.98, +0.65
      * - Calibration width against the period, worst (%)
        - +0.08
        - +1.60
        - -0.99

   With the loop's own edges the offset beyond the clean-edge figure is -0.8 ps at tt,
   -3.3 ps at ss and +0.5 ps at ff at 800 MHz, and +0.1, -0.4 and -2.5 ps at 400 MHz. With
   the 1.5 um input nfet it was -2.3 and +1.2 ps at tt. At 800 MHz the injected x0 rise is
   the slower edge at every corner (20 to 80% in 249, 303 and 214 ps against nat's 222, 262
   and 188 ps at tt, ss and ff), and at 400 MHz the faster one, but the residue does not
   follow that difference with one sign, so its cause is not traced.

Reference flag at the up clock
   The loop-edge offset at ss was split by running the PFD bench's loop-edge deck with the
   detector's internal nodes probed (ss and tt, 800 and 400 MHz, schematic, the compare at
   zero offset). Each term is the x0 path's delay less the nat path's, both from
   half-supply crossings, so a positive term makes UP narrower.

   .. list-table:: Loop-edge offset by term, before the change (ps)
      :header-rows: 1

      * - Term
        - ss 800
        - ss 400
        - tt 800
        - tt 400
      * - Input stage, x0 to x0_b against nat to nat_b
        - +1.0
        - +0.6
        - -1.1
        - 0.0
      * - Clock stack, x0_b to up_ck against nat_b to dn_ck
        - +3.0
        - +1.7
        - +1.7
        - +0.3
      * - State and output, up_ck to UP against dn_ck to DN
        - +0.4
        - +0.5
        - +0.2
        - +0.1
      * - flag_n as x0 crosses half-supply (V)
        - 0.117
        - 0.115
        - 0.066
        - 0.064
      * - x0_b and nat_b fall, 20 to 80% (ps)
        - 51, 46
        - 50, 49
        - 41, 38
        - 40, 42
      * - Offset, mean of the three compares
        - -5.37
        - -2.47
        - -1.30
        - -0.50

   The reset loop ends the later pulse 1 to 3 ps late whichever input is later, so it moves
   the three compares' figures apart but adds little to their mean. The term that differs
   is the clock stack. flag_n falls about 115 ps before x0 crosses half-supply, but it
   carries the 4 um flag gate of UP's stack on a 0.84 um two-high set stack, and its tail
   still stands at 0.12 V at ss when x0 arrives. UP's stack is then weaker than DN's, whose
   flag device is held at ground, and the loss grows with the slower x0_b fall at 800 MHz.
   The input stage's own term follows the slope difference and changes sign with it, which
   is why the whole did not follow the slopes.

   The set stack is now 2.5 um, with refp_i unchanged, so refp_n's load is as before.
   flag_n then reads 0.022 V when x0 arrives at ss and 800 MHz, the clock-stack term falls
   to +1.7 ps there and to +0.4 ps at 400 MHz, and the probed deck's offset reads -3.51 and
   -0.58 ps (ss, schematic). The PFD bench at ss then reads -3.52 ps at 800 MHz and
   -0.62 ps at 400 MHz, still short of the row at 800 MHz, and the clean-edge offset moves
   from -2.05 to -0.31 ps, with every other PFD row met (PFD bench, ss, schematic). A set stack of 2.5 um with the refp_i inverter doubled brought
   flag_n to 0.015 V and the clock-stack term to +1.5 ps, but it moved x0's injected rise
   by the extra load on refp_n, so it was not kept. At ss and 800 MHz what is left of the
   clock-stack term follows x0_b's 5 ps slower fall, with the input stage's +1.0 ps.

   The timed device of each clock stack is now 2.5 um instead of 4 um, which lightens x0_b
   and nat_b. At ss and 800 MHz the input stages then fall in 48 and 43 ps, their term drops
   from +1.0 to +0.5 ps, the clock-stack term reads +1.6 ps and the probed deck gives
   -3.04 ps. The PFD bench at ss reads -3.05 ps at 800 MHz and -0.49 ps at 400 MHz, 0.05 ps
   short of the row, with a clean-edge offset of -0.24 ps, a reset loop of 175.3 to
   191.4 ps and every other PFD row met (PFD bench, ss, schematic). What is left at 800 MHz
   is x0's injected rise, 303.6 ps from 20 to 80% against nat's 261.9 ps, which the
   detector's stages carry through as a later UP clock.

   Every column ran with the final detector and edge mux. The reset loop reads 139.3 to
   153.2 ps at tt, 175.8 to 191.3 ps at ss and 108.7 to 118.7 ps at ff over the sweep, and
   the detector draws 212, 202 and 235 uW (PFD bench).

Lock sampler
   The sample clock starts at the first of UP and DN and runs through a short gate chain,
   and a cross-coupled pair keeps only the output that rose first. A chain of long-channel
   stages swallowed the 170 ps pulse of a small error, so the flags kept the previous
   compare. Near the threshold both outputs are still high when sampled, because the later
   one is not yet reset, and without the pair a late ring also raised early. refp_n is not
   used, because an early ring's DN is already reset when the reference edge arrives. A
   keeper with a 2 um channel took more than 1.5 ns to settle a sample taken at the
   threshold at ss. The threshold tracks the reset loop only in part, so the delay chain is
   trimmed by channel length and the ss and ff thresholds sit near the two ends of the
   30 to 80 ps range.

The table below was read with the refp_n and fb compare, before the input stages on x0 and
nat. Their figures are in the table above.

.. list-table:: PFD and lock benches, refp_n and fb compare, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff

   * - Reset loop, over the sweep (ps)
     - 139.5 to 152.5
     - 165.5 to 180.2
     - 108.4 to 118.2
   * - Offset with clean edges (ps)
     - -1.06
     - -0.87
     - -1.13
   * - Offset with loop edges, 400 and 800 MHz (ps)
     - +3.82, -1.11 (unmet)
     - -0.80, -2.13
     - +7.02, +1.74 (unmet)
   * - Calibration width against the period, worst (%)
     - +0.64
     - +2.50
     - -0.69
   * - Pulses a calibration request
     - 1
     - 1
     - 1
   * - DN cleared after the release (ns)
     - 1.16
     - 1.56
     - 0.87
   * - Empty pulse (ns)
     - 1.01
     - 1.37
     - 0.74
   * - Detector power, compare sweep (uW)
     - 168
     - 157
     - 182
   * - Lock thresholds, late and early (ps)
     - 45, 35
     - 80, 70
     - 35, 30

The loop-edge offset misses its 3 ps row at tt and ff on the 400 MHz band, where fb falls
in 230 to 290 ps against refp_n's 90 to 130 ps. These runs copy the reference gate as a
three-input NAND. The edge mux now drives refp_n through a copy of the last ring stage with
its band bank, so the two inputs will fall at similar rates, and the bench's copy of the
gate must follow that change before this row is judged again. The detector draws about three
times the 50 uW of the plan, mostly in the input buffers that switch with fb every ring
cycle and in the reset held between windows.

Ring and band banks
-------------------

Every figure in this section is from the ring bench on the schematic unless a scratch run is
named. The scratch runs used the ring bench's own decks with trial netlists.

The ring bench measures the drift margin itself. After the band curves at its own corner it
runs every band that is nearest at mid-window (0.85 V) to a target from 400 to 800 MHz, in
10 MHz steps, again at both window ends at -40 and 105 °C and at 1.71 and 1.89 V. A lock
point stays inside the window while the target lies between the band's window-end
frequencies at the drifted conditions, and ``drift_margin_pct`` is the least room left over
every target and condition. The band is chosen and locked at the bench's own conditions, so
at ss and ff the drift spans the whole box from one of its corners. The kickback is measured
with ctrl held through a switch for 20 ns and then left on the loop filter's Cc, whose
device line the bench reads from the loop filter netlist.

Supply drift
   The first delay stages ran about 21% faster from 1.71 to 1.89 V at every control and band
   (tt, 27 °C), and the bench gave a drift margin of -8.8% at tt: 740 MHz in band 3 left the
   window at -40 °C and 1.71 V. Each edge was set mostly by the supply-gated fixed legs and
   by the charge that the wide starve devices' drains share with the output, and little by
   the starved current, which is also why the upper half of the window tuned by only 15%.
   Smaller fixed legs, a low-Vt pmos mirror, doubled switches and smaller starve junctions
   each still left 16 to 26% of supply drift in scratch runs. No regulated supply is
   available inside the ring, so the tuning was widened instead. The pull-down now has two
   starve devices in parallel, a degenerated low-Vt device that conducts from the window's
   low end and an undegenerated regular-Vt device for the upper half, and the pull-up mirror
   uses low-Vt pmos devices so that its legs keep their headroom at 1.71 V. The supply drift
   is unchanged (the window ends move by -9.9 to +14.2% over the box at tt), but each band
   now tunes by at least 1.76 at tt, 1.78 at ss and 1.71 at ff, and the drift margin is
   11.8% at tt, 8.3% at ss and 7.0% at ff.

Kickback on ctrl
   With ctrl left on Cc (0.6 pF) the first stages put 58.9 mV peak to peak on ctrl at band
   15 and 1.25 V (tt). The degenerated starve device's source swings with every edge and
   couples through its gate capacitance. An undegenerated starve device alone cut this to
   4.8 mV in a scratch run (tt), and the degenerated device that the lower window needs
   brought it back to 12.3 mV (scratch, ss). Every stage now takes ctrl through its own 5 kΩ
   poly resistor and a 400 fF MIM capacitor (about 2.5 ns), and the ripple is 2.97 mV at tt,
   2.83 mV at ss and 3.11 mV at ff. Note that the loop sees each SHARE step at the starve
   gates after this lag, which the edge model must include. In a scratch run a 1.4 ns filter
   left 7.0 mV at ff.

Relative gain
   The relative gain g = (df/dV)/f varied 3.24 times across the window at tt (worst band)
   before this change. Every stage that starves its edges through a threshold device turns
   on over the lower part of the window and runs into its own switching speed near the top,
   so g peaks between 0.65 and 0.85 V. In scratch runs, mixes of low-Vt and regular-Vt
   starve devices, with and without degeneration, gave 3.4 to 50 (the regular-Vt device
   alone is flat below 0.65 V at -40 °C). The chosen mix gives 3.87 at tt, 4.28 at ss and
   4.82 at ff. In the band nearest 800 MHz at tt, g runs from 0.36 to 1.35 /V against 0.24
   to 0.78 /V before, so the pump trim for K = 0.30 is lower by up to about 1.7 times.
   Doubling the fixed legs took the ratio from 5.3 to 3.9 at tt and the drift margin at ff
   from 20.5% (scratch run) to 7.0%.

Band plan
   Each bank has a fixed 16 fF MIM capacitor, which shrinks the top band step and holds the
   top band near 1.65 GHz at ff, close to the first ring's 1.54 GHz, for the select counter.
   The range is 246 to 1205 MHz at tt, 168 to 893 MHz at ss and 370 to 1647 MHz at ff. The
   ring draws 1.21 mW at 800 MHz at tt (0.93 mW before) and 1.60 mW at ff.

Charge pump overlap and recovery
--------------------------------

Every figure in this section is from the schematic. Scratch runs used the pump bench's
own level and recovery decks, corner files and conditions (ss at 105 °C and 1.71 V, tt at
27 °C and 1.8 V, ff at -40 °C and 1.89 V).

Where the overlap charge goes
   Zero-volt probes in series with each steering switch split the overlap charge of the
   committed pump by switch (scratch, ss). At code 8 and 1.25 V the up switches put 1.35 fC
   on the pump node and the down switches took 2.07 fC, against 1.80 fC for 150 ps at
   12 uA. At code 31 and 0.85 V they moved 5.80 and 4.90 fC against 7.15 fC. Removing the
   drain junctions of the source legs from cu and cd left the worst level at 59 ps (single
   levels moved by up to 14 ps), while switches twice as wide took the code 8 figure from
   60 to 144 ps. At code 8 the net
   charge is therefore the switches' own channel charge, 0.4 to 0.7 fC a pulse, which does
   not scale with the trim code. At the rising edge the final drivers turn the dummy side
   off 13 ps before the pump side is fully on, and at the falling edge only 4 ps, so the
   source node floats at one edge and is held at the other, and the channel charge splits
   differently between the pump node and the source node at the two edges. At code 31 the
   net charge grows with the current and is positive from 0.85 to 1.05 V at every corner
   (about 20 ps). Only the pmos of each gate conducts there, and cu sits 170 mV above the
   pump node while cd sits 120 mV below it, so the up and down gates reach their thresholds
   at different points of the same edge.

Lone pulses in the level deck
   Each level of the level deck now ends with a lone 150 ps UP pulse and a lone 150 ps DN
   pulse, and the bench prints the charge of each as a width. A width outside 75 to 300 ps
   fails the bench, because a drive that swallows short pulses would otherwise read as no
   overlap charge. A variant with pre-drivers twice as wide did exactly that at ss and read
   0.002 fC at every level. The difference between the UP and DN widths at a level tracks
   the overlap figure (124 against 153 ps at code 8 and 1.25 V, ss).

Overlap attempts
   The table gives the worst overlap at ss from scratch level decks at codes 8 and 31, and
   the worst mismatch of those codes. The last two rows are the pump bench at codes 8, 16
   and 31.

   =====================================================  =========  ========  ====
   Change                                                 Overlap    Mismatch  Kept
   =====================================================  =========  ========  ====
   Committed pump (pump bench)                            60.1 ps    1.08%     
   Switches twice as wide                                 144 ps     1.04%     no
   Switches half as wide (1.5 and 2.5 um)                 29.6 ps    1.89%     no
   Half width, pmos switches 1.5 um, 50 fF on cd          16.4 ps    2.10%     no
   Half width, final drivers twice as wide                17.0 ps    1.93%     no
   Half width, final drivers 1.5 times as wide            23.0 ps    2.05%     no
   Half width, no capacitor on cd                         40.7 ps    1.06%     no
   Half width, separate skewed drivers for each side      44.8 ps    1.09%     no
   Half width, 25 fF on cd (pump bench)                   29.2 ps    1.18%     no
   Half width, pmos switches 1.5 um, 25 fF on cd          18.8 ps    1.56%     yes
   =====================================================  =========  ========  ====

   With twice as wide final drivers the 150 ps pulse reached the pmos gates only 86 ps wide,
   because the pre-drivers no longer swing fully at ss, so the figure was not a real gain.
   The separate drivers turn the pump side on before the dummy side turns off at both edges
   (make before break), with ratioed final inverters (4 and 0.42 um for the fast edge,
   1.0 and 2 um for the slow one). They bring code 31 to -7.9 to +1.0 ps at ss, but code 8
   to -44.8 ps at 1.25 V, and at tt the worst was 20.3 ps. With the 1.5 um pmos switches
   they gave code 31 within -1.4 to +3.9 ps at ss, but +11.8 ps at tt (1.05 V), and code 8
   reached -22.1 ps at ss and -19.1 ps at tt, so they were not kept. The pump bench with the kept
   change reads 18.8 ps at ss (code 8, 1.25 V), 15.3 ps at tt and 15.7 ps at ff (code 31,
   1.05 V). The worst mismatch is 1.56% at ss, 0.67% at tt and 0.82% at ff. The unit current
   with UP held on at 0.85 V fell by 2 to 3% with the narrower switches (3.12 uA at ss and
   -40 °C against 3.20 uA), which takes K at code 31 there from 0.317 to about 0.309.

   The mismatch row follows the switch width, because the net current of the 3 ns both-on
   pulse is still settling inside the bench's window at code 8. With half-width switches and
   50 fF on cd, the net current at 1.05 V was -0.32 uA from 1.0 to 1.9 ns and -0.13 uA from
   1.9 to 2.8 ns (scratch, ss). The source nodes settle through the switch resistance, so
   cd now carries 25 fF, which also let the pmos switches go down to 1.5 um.

   What remains needs switch charge that scales with I_cp. Steering pairs per trim bit,
   each sized for its bit's current, with drivers gated by the trim bit so that an unused
   bit's pump switch stays off, would give every code the code 31 figure. With the
   separate skewed drivers that figure is within 4 ps at ss but not at tt, so the drivers
   would need work as well. A larger unit current lowers
   the code 8 figure in proportion, but K at a given code rises with it, so Cp + Cc would
   have to grow by the same factor (1.81, 1.60 and 1.41 pF at ss, tt and ff for twice the
   current) to keep codes 8 to 31 at K = 0.30. Neither was built.

Middle tap speed
   At 10 uA the window detector's middle tap drove pump_sense slowly at ss. Eleven
   nanoseconds into the railing DN, pump_sense was at 0.48 V on its way to 0.80 V, and the
   amplifier pulled the dummy down to 0.75 V meanwhile (scratch recovery deck, ss). The
   string now carries 40 uA (each resistor a quarter as long), the dummy rests at 0.80 V,
   and the pump bench gives 46 ns at ss, 16 ns at tt and 6 ns at ff. The pump draws
   0.257 mW at tt, up from 0.212 mW. The rest of the ss figure is the dummy's climb from the
   tap (0.47 of vdd, 0.80 V at 1.71 V) to the 0.85 V that the bench returns the node to,
   at no more than I_up over 4 pF. With the node returned to vcal_mid (0.808 V) instead,
   the recovery was 26 ns, so the amplifier's wind-up while it follows the node down inside
   the window costs about as much again.

Replica amplifier input pair
   Mismatch sample 16 at tt reads 3.14% at code 31 and 1.25 V with half-width switches
   (scratch deck on that sample's model file). In the earlier 20-sample run its dummy sat
   13 mV below the node at 0.45 V and 22 to 26 mV below it at 1.25 V at every code. Both
   input pairs at 1 um long and 20 um wide gave 3.12%, so the pairs are not what sets this
   sample's offset. They were left as they were, because at 1 um they would add up to about
   200 fF of gate capacitance on pump_sense, which the pump node carries inside the window.
   The amplifier's other matched devices (the folded sources f1 and f2, the summing mirror
   and the down diode) were not yet sized against this sample.

   The pump bench with 20 mismatch samples at tt (kept design) gives 0.88 to 3.37%, with
   two samples over 2%. Sample 16 reads 3.37% at code 16 and 1.25 V, where its dummy sits
   25.8 mV below the node, and 1.77% at code 31. Sample 6 reads 2.02% at code 31 and
   0.45 V, against 1.98% before the switch change. Under mismatch the overlap figure runs
   from 13.7 to 86.2 ps, and the lone UP and DN widths of one sample differ by up to 83 ps
   (sample 6, code 8, 0.45 V), so the switch and driver devices need sizing for matching as
   well.

Phase-error budget
------------------

The detector compares nat's rise with the injected x0 rise, so in lock it holds that
difference at the offset where the pump's net charge over the compare is zero, the
zero-net-charge offset. The ring's own x0 edge would come nat's error against a free x0 rise
away from nat, so the static phase error is the zero-net-charge offset less the replica's
error, plus what SHARE leaves on ctrl each cycle. The mux's path skew between refp_n and fb
(-41.8, +41.9 and -45.9 ps at tt, ss and ff in the edge mux bench) no longer enters. Each
term of the budget has its own figure below, from the clean-clone CI run on commit 6eafa60
(schematics, nominal devices, one run a corner, the loop with a 20 ps largest time step). The budget adds magnitudes.

.. list-table:: Static phase error terms, schematics, nominal devices
   :header-rows: 1

   * - Term
     - Budget
     - tt
     - ss
     - ff
     - Bench and printed figure
   * - nat against x0's free rise, worst of the 400 and 800 MHz bands
     - 3 ps with the next row
     - -1.45 ps
     - -1.35 ps
     - -1.09 ps
     - edge mux bench, ``nat_error_ps``
   * - Injected x0 rise against the free rise at the detector's zero
     - in the 3 ps above
     - -1.28 ps
     - -0.35 ps
     - -1.01 ps
     - edge mux bench, ``mux_skew_ps``
   * - refp_n high before fb rises
     - 0 ps while at least 100 ps
     - 160 ps, so 0
     - 213 ps, so 0
     - 121 ps, so 0
     - edge mux bench, ``refp_lead_ps``
   * - Pump overlap charge and mismatch, 150 ps overlap, code 16, mid-window
     - 4 ps
     - 2.84 ps
     - 8.98 ps
     - -2.51 ps
     - pump bench, ``pulse_charge_ps``
   * - Detector offset with the loop's x0 and nat edges, worst band
     - 2 ps
     - -1.39 ps
     - -5.39 ps
     - -2.77 ps
     - PFD bench, ``offset_loop_ps``
   * - SHARE injection, as time
     - 2 ps with the ripple
     - 3.2 ps
     - 13.3 ps
     - 4.7 ps
     - filter bench, ``injected_fc`` (0.093, 0.222 and 0.232 fC), over the pump bench's ``i_cp_ua`` at code 16
   * - ctrl ripple on Cc
     - in the 2 ps above
     - 4.46 mV
     - 4.16 mV
     - 4.75 mV
     - ring bench, ``ctrl_ripple_mv``
   * - Sum of the magnitudes in ps
     - 11 ps
     - 10.2 ps
     - 29.4 ps
     - 12.1 ps
     - the rows above
   * - Mux, detector and pump together, trim 16, mid-window
     - 11 ps
     - -8.99 ps
     - +2.65 ps
     - -13.98 ps
     - offset bench, ``phase_ps``
   * - Closed transistor loop
     - 25 ps
     - 8.44 ps
     - 9.22 ps
     - 3.53 ps
     - loop bench, ``phase_error_ps``

SHARE injection is turned into time as (Cp + Cc) / Cc times the charge over I_cp, with the
filter bench's Cp and Cc (387 and 810 fF at tt). That is the pump charge that cancels a net
injection, so it is an upper bound. A charge that only moves between Cp and Cc is undone at
the next SHARE and costs no phase. At ss the budget's sum is 29.4 ps while the loop rests at
9.22 ps, so the terms do not simply add there, and the SHARE term is the furthest over its
budget. The offset bench runs at trim 16 with ctrl at mid-window, while the loop runs at
trims 23, 31 and 13 at its lock point, so its row and the loop's differ most at ff, where
the trim is furthest from 16. The largest terms left are the pump's overlap charge and the
SHARE injection at ss, and both come with the pump's rework (design review P3).

Mismatch offset bench
~~~~~~~~~~~~~~~~~~~~~

The offset bench (``benches/offset.py``) runs the ring with its edge mux, the PFD with the
lock sampler, the pump at trim 16, the loop filter and the bias, wired as in ``mdll``. The
ring sits in the band nearest 800 MHz with ctrl at mid-window (0.85 V), as the band search
leaves it, so x0 and nat come from the real edge mux and refp_n from the real reference gate.
The ring's ctrl is held from a source through 1 kohm on 0.6 pF rather than taken from the
filter, because the ring's kickback otherwise reaches Cp through the share switch wells and
reads as pump charge. The sequencer's closure starts the ring, and the run pauses before the
first compare to measure the sample's ring period in the restart frame. Up to four reference
frames then follow, laid on that period, each N = 8 ring periods long plus a centre shift and
a shift of +54, +18, -18 or -54 ps. The pump node's change from 0.3 ns before each reference edge to
50 ps before the SHARE drive moves is that compare's net charge, and the zero-net-charge
offset is interpolated between the two compares on either side of zero charge. The run ends
after the third compare when the compares so far hold the zero. A run whose steps all have
one sign is repeated with the frames moved by the offsets it found.

.. list-table:: Offset bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_ps``
     - zero-net-charge offset, nat's rise less the injected x0 rise, as the detector compares them
   * - ``replica_ps``
     - nat's rise less x0's rise in the ring's free cycles, median over the run
   * - ``phase_ps``
     - ``offset_ps`` less ``replica_ps``, the ring's own x0 edge against the injected one
   * - ``gain_uv_per_ps``
     - pump node step per ps of offset at the zero
   * - ``band``, ``ring_mhz``, ``ring_ctrl_v``
     - the ring's band, frequency and mean ctrl in the frames
   * - ``runs``, ``period_runs``, ``cpu_s``
     - compare runs, period runs and their ngspice CPU time

Run the nominal case with ``signoff sim signoff/capstrobe.toml offset --corner ss
--samples 0``, and the mismatch case with ``--samples 20``. Row ``offset_nominal``
(stretch) holds the nominal offset to the budget's pump and detector terms, 7 ps in all.
Row ``offset_mismatch`` holds the sigma of 20 samples at tt, ss and ff to 3.7 ps, so that
3 sigma fits in the 11 ps between the budget's worst sum and the 25 ps phase error. signoff
judges a sampled row by its samples alone, so the row carries the spread rather than each
sample's distance from the nominal, and the closed loop's phase error must be taken
together with it (phase error plus 3 sigma).

.. list-table:: Offset bench, nominal devices, schematics, band nearest 800 MHz at mid-window
   :header-rows: 1

   * - Corner
     - Band and ring
     - ``offset_ps``
     - ``replica_ps``
     - ``phase_ps``
     - ``cpu_s``
   * - tt
     - 2, 746.3 MHz
     - -10.6
     - -1.6
     - -9.0
     - 26
   * - ss
     - 0, 834.0 MHz
     - +2.1
     - -0.6
     - +2.6
     - 20
   * - ff
     - 4, 769.0 MHz
     - -15.5
     - -1.5
     - -14.0
     - 26

These are ``signoff sim`` runs with ``--samples 0`` on the circuits with the natural-edge
replica and the x0 compare, one run a corner, after the changes under Offset bench time
step and Offset bench in one session. ``phase_ps`` at tt is within 0.4 ps of the
closed loop's phase error on the same detector (8.25 ps, loop bench, tt). The zero-net-charge
offset is mostly the pump's overlap charge (15 to 19 ps in the pump bench), and
``offset_nominal`` misses at tt and ff.

In the clean-clone CI run on commit 295b6d8 the samples give a sigma of 11.1 ps at tt (18
samples), 13.9 ps at ss (19) and 9.6 ps at ff (20), so ``offset_mismatch`` is not met. Three
samples gave no figure there (seed 11 and seed 1 at tt, seed 6 at ss). Their cause and the
figures they give now are under Offset bench operating point. On this state every sample
gives a figure, and the sigma is 11.4 ps at tt, 13.5 ps at ss and 9.1 ps at ff (see Offset
bench in one session).

Before the x0 compare the bench compared refp_n's fall with fb's, and the nominal phase
was -42.4, -61.9 and -35.5 ps at tt, ss and ff, most of it the mux's path skew. Its samples
then failed in two ways. Some read pump steps of +107 to +143 mV whatever the offset, with
ctrl and the pump node at 0.19 V, and others stopped at their first time point in the
filter's ``xd_hold_nwell`` diode. Both came from a false operating point of the bias
string, whose poly resistor models let vcal_mid start at 5.2 V (seed 2 at ss), and a
``.nodeset`` on the string's taps removed it (see CI time). The band table was also stale,
so samples and the nominal run could settle in different bands.

Closed loop
-----------

The loop bench now starts from closure. At the operating point win_rst holds the window latch
clear with the ring nodes kicked off the free ring's balance point, close then stops the ring
in its window, and the first reference edge restarts it. Only ctrl, the pump node and the ring
nodes, which are nets of the top level, carry an ``.ic``. The reference steps 200 ps late at
cycle 40.

Model start failing at every corner
   The loop bench is the model bench's script carried on, but the model's block runs failed at
   every corner on the final circuits (the sequencer against the model did not lock at N = 8
   at tt, the detector and pump run read a falling up step at ss, and the window run could not
   place band 6 at ff). The bench then starts from a state measured directly: the band nearest
   800 MHz at mid-window from the ring's curves, the trim for K = 0.30 from a pump step through
   SHARE, and a preset half a pump pulse fast. It prints ``model_start`` as 0 and no
   ``settle_error_pct``, so the model's agreement row fails and is listed.

Operating point error read as a failed run
   The first runs of the new loop deck stopped after the whole transient, because a poly
   resistor of the filter overflowed in dynamic gmin stepping and ngspice printed its recovery
   by true gmin stepping eight lines after the error. The runner now accepts a recovery up to
   twelve lines after the error, still only a failed step followed by a completed one.

Phase error at tt
   The loop bench at tt (schematic, direct start in band 2 with trim 12) locks with all 100
   windows injected and a final compare error of -6.9 ps, and gives a static phase error of
   50.3 ps and a spur of -27.5 dBc. Read period by period over the last frames, the period
   that ends on the injected edge is 1287.1 ps against 1243.3 to 1243.8 ps for the others,
   and the one after it 1251.4 ps. refp_n's fall reaches x0 in 220.7 ps against 185.8 ps for
   fb's fall, a 35 ps mux skew where the edge mux bench reads 9.4 ps in its lock case. The
   detector's new input buffers load refp_n, which the edge mux bench does not model. The
   fitted loop gain after the step is 0.10 (0.288 set), because the error after the step
   decays in two parts: most of the step is taken in one cycle, and the rest falls by about
   1.2 ps a cycle. ctrl spans 896 to 932 mV in the locked tail.

No lock at ss
   At ss (direct start in band 0, trim 31, K 0.233 set) the ring in the loop runs at 1287 ps,
   3.6% slower than the free-running curve that set the preset (the detector, counter and
   buffer load the ring nodes more than the ring bench's stubs; the model bench's window runs
   read 1.042 at tt and 1.038 at ff for the same ratio). The reference therefore rises before
   the window opens, and the level-sensitive reference gate pulls refp_n low as the window
   opens, about 10.36 ns after the last one, not at the reference edge. The detector then
   compares the window's opening with fb's fall and reads a steady UP lead of about 25 ps
   (UP 203 ps wide against DN 177 ps) whatever the true error, so ctrl climbs by only about
   0.7 mV a cycle. Every 15 cycles or so the ring slips a whole frame, DN stays high for
   10.6 ns, the empty-window restore runs, and ctrl falls back by about 13 mV. The fix is a
   preset that accounts for the loop's own loads, so that the first compares find the ring
   early, where the compare is linear; the sequencer's own preset counts ring cycles with
   those loads in place. The direct start now aims its preset fast by the model bench's
   load factor of 1.05. In the loop bench (schematic) the loop then locks at ss with all 100
   windows injected, and tt and ff give the same figures as before (50.3 and 23.2 ps).

Phase error at ss
   With that preset the loop at ss settles with a final compare error of -25.9 ps, and the
   static phase error is 116.9 ps with a spur of -20.4 dBc. The period that ends on the
   injected edge is 1339.9 ps against 1235.3 to 1235.7 ps, and the one after it 1246.9 ps.
   refp_n's fall reaches x0 in 276.9 ps against 199.1 ps for fb's fall, a 78 ps mux skew,
   and the compare offset adds 26 ps. Before the step the error falls only about 1 ps a
   cycle from -69 ps, so the first 40 cycles do not settle, and after the step the error is
   back within 1 ps of its final value in three cycles, too few for the recurrence fit.

Model and loop at the crossings
   The model bench and the loop bench ran once with ``signoff sim`` at the two crossings,
   ss at 1.71 V and -40 °C and ff at 1.71 V and 105 °C, on the schematics of commit 02470bd
   (``make crossings`` for those two benches). Both benches ran side by side with other
   work on the 8 cores.

   .. list-table:: Loop bench at the crossings, schematic, N = 8
      :header-rows: 1

      * - Figure
        - ss, 1.71 V, -40 °C
        - ff, 1.71 V, 105 °C
      * - Start
        - direct, band 0, trim 23, K 0.228, preset 0.900 V
        - direct, band 3, trim 31, K 0.184, preset 0.878 V
      * - ``locked``, windows injected
        - 1, 100 of 100
        - 1, 100 of 100
      * - ``final_error_ps``
        - -25.6
        - -1.6
      * - ``phase_error_ps``
        - 77.9
        - 49.4
      * - ``spur_dbc``
        - -23.9
        - -27.8
      * - ``power_mw``, ``clk_duty_pct``
        - 3.24, 49.5
        - 3.90, 51.3
      * - ``settle_error_pct``
        - none, the recurrence explains 75% of the error changes after the step (90% needed)
        - none, no model start
      * - ``bench_cpu_s``
        - 2527
        - 2461

   The loop starts from closure at both crossings, so the start that failed at ff, 105 °C
   and 1.71 V in the first loop now runs. At both crossings the model's start failed
   (the sequencer did not lock at N = 8 against the model) and the bench started from the
   measured ring and pump. The phase error and spur miss as at the corners, for the same
   cause (the mux's path skew, see the edge mux section). At ss and -40 °C the loop rests
   26 ps off, and after the step the error overshoots to +20 ps and falls back over about
   15 cycles, which the recurrence fit does not take.

   The model bench fails at both crossings, as found at the review of the second loop. At
   ss and -40 °C the lock-sampler thresholds fit to no finite value, the sequencer sets
   cal_fail at N = 8 (band 0, trim 16), and at N = 4 to 7 the reference step shows in only
   3 compare errors, so no bandwidth is read. At ff, 1.71 V and 105 °C the sampler's
   thresholds fit to 0 ps, the pump's overlap to -52.6 ps and its down/up ratio to 0.866,
   and no N locks within 40 µs (band 8 and trim 16 when the run stops). Both runs then
   passed the bench's 20-minute limit in the drift runs and printed no figure. These
   failures stand in ``signoff/pending`` as ``crossing_model`` and ``crossing_loop``.

Model compare on x0 and nat
   The model bench now builds its parameters with the x0 and nat compare, so the model
   reads nat's rise less the injected x0 rise, the error that the pump run sets and the
   loop bench reads. At tt the window run gives 215.3 ps from refp_n's fall to x0's rise
   and 206.0 ps from fb's fall to x0's free rise, so the model's compare moves by only
   -9.3 ps. On the model bench's parameters at tt, the step response at N = 8 (band 2,
   trim 23) fits K 0.180 with either compare.

   The loop bench at tt (schematic, model start in band 2 with trim 23 and a 0.911 V
   preset) locks with all 100 windows injected and gives a phase error of 8.64 ps, a spur
   of -42.4 dBc and a settle_error_pct of 51.4%. The transistor loop settles with K 0.332
   and tau 23.6 ns, and the model with K 0.180 and tau 48.7 ns. The loop deck at ff
   (-40 °C, band 4, trim 13) ran past the bench's 40-minute ngspice time-out and gave no
   figure.

   The two loops take the step alike (the first compares after it read +35.5 ps in the
   transistors and +28.6 ps in the model) and then part. The ring's own gain is not the
   cause. Its free periods in the loop run (cycles 38 to 49, ctrl 904.6 to 908.5 mV) give
   0.93 /V, against 1.03 /V on the model's curve at 0.906 V. The detector is not the cause
   either, because UP less DN follows the compare error within 1 ps (29.4 ps of width for
   29.0 ps). The difference is in the ctrl step per ps. From one compare to the next the
   transistor loop moves ctrl by 31 to 33 mV/ns of error at 20 to 30 ps (22 to 48 mV/ns
   over the five compares after the step), while the pump run's compare-step table gives
   12.0 mV/ns at code 16 over ±300 ps and about 16 mV/ns at 30 ps scaled to trim 23. The
   pump run holds ctrl at 0.832 V and the loop sits at 0.909 V, and the cause of the
   factor of about two is not traced. The trim aims at K 0.23 to 0.30, so the model lies
   below that and the transistors above it.

Model agreement at tt and ss
   The figures below are read from the waveforms of the clean-clone CI run on 295b6d8
   (loop bench and model bench, tt and ss, schematic) and from two runs of the model
   bench's detector and pump deck at tt. Those two runs drove the deck outside signoff with
   the loop's own compare sequence at code 23 (-213, 35, 29, 19, 12, 6 and 2 ps, then
   single and repeated ±25 ps compares between zero-error ones), once at 0.909 V and once
   at 0.832 V. ctrl in the loop carries about 1 mV of ripple from the running ring, so each
   loop figure is taken against the settled window 35 at the same instants after the
   reference edge, and the settled ctrl step is read 8 ns after it.

   .. list-table:: Terms of one compare at tt, transistor loop against the model
      :header-rows: 1

      * - Term
        - Transistor loop (trim 23, 0.905 to 0.909 V)
        - Model (pump run at code 16, 0.832 V, scaled to trim 23)
      * - UP less DN against the compare error
        - +13.2 and -10.3 ps of width for +21.7 ps (window 23)
        - +15.4 and -9.5 ps for +25 ps, -4.9 and +22.2 ps for -25 ps
      * - Pump node before SHARE
        - 0.23 to 0.25 mV/ps at 29 to 35 ps
        - not recorded
      * - Settled ctrl step
        - 31.0, 28.2, 38.0 and 42.8 mV/ns in windows 22 to 25 (30.9 to 7.9 ps above the settled error)
        - 17.6 mV/ns from 0 to +25 ps, 23.3 mV/ns from -25 to 0 ps
      * - Frame change per mV of ctrl
        - 9.65 ps for 1.00 mV (window 22 to 23), 0.93 /V of ring gain
        - 1.03 /V on the model's curve at 0.906 V
      * - Injected x0 rise against its settled delay
        - +9.3 ps in the step's window, +1.4 ps at 28.9 ps of error
        - fixed at ref_x0_delay

   The term that differs is the settled ctrl step per ps of compare error. The detector's
   widths and the ring's gain agree within 10%, and the injected x0 rise moves too little
   at tt to matter. The pump and filter's step is not straight in the compare error. In
   the two runs at code 23 it falls from +25 ps to zero error at 16.0 mV/ns and from zero
   to -25 ps at 28.6 mV/ns (0.909 V) and 30.6 mV/ns (0.832 V). A zero-error compare moves
   ctrl by +0.51 mV at 0.909 V and +0.27 mV at 0.832 V, so the net step is zero near
   -18 ps and -9 ps. The loop's sequence gave steps of 0.59, 1.01, 0.82, 0.72, 0.68 and
   0.42 mV at 0.909 V, which lie 16 to 17 mV/ns above the zero-error step at 12 to 29 ps.
   The model reads its
   step from the code-16 table on the UP side of its own zero (13.9 mV/ns, 17.6 mV/ns at
   trim 23), which gives its K of 0.181. The transistor loop balances at -2.5 ps, and after
   the step it moves ctrl at 28 to 43 mV/ns, near the steep segment of the runs above
   rather than their UP side. For the same charge the loop's compare error therefore sits
   6 to 15 ps above the bench's, and the cause of that offset is not traced. The model is
   left as it is until that offset is found, because a step table shifted to the loop's
   balance would fit the model to the loop's result.

   At ss the recurrence explains 81% of the error changes because the injected x0 rise
   moves with the ring's phase. After the step the errors read 9.4, 18.5, 19.3, 17.9, 14.5
   and 9.9 ps. Over the same windows the injected x0 rise comes 4.9, 12.6, 14.9, 13.2, 9.9
   and 6.4 ps after its settled delay (358.8 ps from the reference edge), 0.65 to 0.77 ps
   per ps of error against 0.05 at tt. fb's fall is then late by 35 to 38 ps where the
   detector reads 18 to 19 ps, and each late injection carries part of the error into the
   next frame. The error rises for two windows after the step, which the two-term
   recurrence cannot follow. The same windows show the steeper step at small errors as at
   tt, since the error falls by 0.83, 0.72, 0.62 and 0.61 of itself a window as it shrinks.

CI time
-------

``.ci/run`` installs the package, runs the tests and then ``signoff run
signoff/capstrobe.toml``, which runs every bench at tt, ss and ff on one core a run, the
sampled rows' seeds with them, and then the row of each planted fault at every corner. The
whole must finish within 40 minutes on 8 cores. The figures below are the CPU of one
``signoff sim -j 1`` command at tt (user and system time of the command, its bench and its
ngspice runs), except where a figure is marked as the span of the run's files, which is
close to its CPU because every run had a core of its own. The runs before the changes are
on the state before them (``before``), the others on this state (``after``), all on
schematics.

.. list-table:: Bench CPU at tt
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Before
     - After
     - Budget
   * - ring
     - nominal
     - 461 s (56 drift points), before the settled start
     - 236 s (26 drift points), see Lock and ring bench time
     - 4 min
   * - counter
     - nominal
     - 161 s, file span
     - unchanged
     - 2 min
   * - lock
     - nominal
     - 176 s
     - 108 s, see Lock and ring bench time
     - 2 min
   * - pump
     - nominal and 2 samples
     - 231 s, 77 s a run
     - 627 s for the nominal run and 20 samples, 61 s nominal and 25 to 31 s a sample
     - 60 s a run
   * - filter
     - nominal
     - 150 s
     - unchanged
     - 2 min
   * - empty
     - nominal
     - 211 s
     - unchanged (225 s on the shared machine), see Empty-window bench step
     - 3 min
   * - buffer
     - 2 samples
     - 81 s, 40 s a sample (ss 40 s, ff 36 s)
     - 48 s, 24 s a sample (ss 23 s, ff 23 s)
     - 20 s a sample
   * - offset
     - nominal and 2 samples
     - 799 s: nominal 355 s in 4 runs, samples 216 and 217 s in 2 runs each
     - ``cpu_s`` 26 s nominal against 41 s for the state before, run beside it, and 20 to
       70 s over the 20 samples, 29 s on average (see Offset bench in one session)
     - 40 s a sample
   * - logic
     - no corners
     - 50 s
     - unchanged
     - 2 min
   * - loop
     - nominal
     - 1471 s (``bench_cpu_s``), of which the closed loop 1113 s (``loop_cpu_s``), 60 cycles,
       clean-clone run
     - 720 s, of which the closed loop 491 s, 50 cycles, KLU (ss 844 and 590 s, ff 938 and
       577 s); 1018 and 775 s on this state with Sparse (see Loop bench solver)
     - 15 min
   * - model
     - nominal, with the drift case
     - 628 s, in a run beside the after run
     - 560 s (see Model bench warm-up, window end and scout step)
     - 8 min
   * - edge mux
     - nominal
     - 349 s, of which 8 start runs 95 s and 2 lock tries 63 s
     - 259 s, 4 start runs and 1 lock try (ss 285 s, ff 331 s), on a more loaded machine
     - 5 min
   * - PFD
     - nominal
     - 248 s, of which the clean-edge sweep 131 s
     - 147 s, the sweep 72 s (ss 131 s, ff 174 s), on a more loaded machine
     - 3 min

The edge mux and PFD rows are explained under Edge mux and PFD bench time. The model bench's row is its own
``ngspice_cpu_s``, the CPU of its ngspice and cocotb runs, at the 27, -40 and 105 C sets
of its drift case. Note that
the machine was shared while these ran: the same 13 ns offset deck took 16 s of CPU at one
time and 20 to 24 s at another, so figures within about a quarter of each other are not
told apart. With four compares the offset runs hold 27% fewer time points than with six.

Clean-clone run
   The clean-clone run of ``.ci/run`` on commit 295b6d8 (8 cores) spent 2821 s in the spec
   rows and 1957 s in the three planted faults, 4791 s in all. The loop bench locked in its 60-cycle run at every corner
   (``loop_runs`` 1), so the 100-cycle rerun did not run, and it took 1471, 1486 and 1666 s of
   CPU at tt, ss and ff (``bench_cpu_s``). The model bench now takes its drift runs at each
   temperature, and the bandwidth fault reruns it at every corner after the spec rows, so the
   faults add about as long again as the model bench takes.

Loop run length
   The loop bench first ran 100 reference cycles with the step at cycle 40 and judged the
   last 30, and then 60 cycles with the step at cycle 20 and lock, phase error and spur
   judged over the last 15. At tt the 60-cycle run gave a phase error of 42.44 ps against
   42.41 ps and moved settle_error_pct from 6.4% to 8.0% (loop bench, tt, schematic, before
   the x0 and nat compare). A run that ends unlocked is run again at 100 cycles with the step
   at cycle 40, and the bench prints ``loop_runs``. That fallback is kept.

   The run is now 50 cycles with the step still at cycle 20. In the compare errors of the
   clean-clone run (loop bench, tt, ss and ff, schematic, 60 cycles) closure comes to within
   2 ps of the final mean in 5, 20 and 19 cycles at tt, ss and ff, and the step in 8, 10 and
   13 cycles. At ss the first compare after the restart reads -143 ps and the error falls by
   about a fifth a cycle, so an earlier step would land on the closure's tail at ss and ff. The 30
   cycles after the step hold ff's 13, the 15-cycle tail and two spare. The same waveforms,
   judged by the bench's own figures as if cut after 45 cycles, read ``locked`` 0 at ff,
   because the tail still holds the step's slow part (final error 2.98 ps), and cut after 48
   they lock.

   The settle fit takes the 30 compares from the step on and a settled mean of the last 7.
   The step shows (above 3% of its largest deviation) in 6 error changes at tt, 8 at ss and
   7 at ff, as in the 60-cycle run, so the fit keeps the same points and only its settled
   mean moves.

   The maximum time step stays at 20 ps. The first 26 cycles of the clean-clone tt deck were
   run in ngspice alone with 40 and 60 ps. They took 439 and 424 s of CPU, and the free ring
   before closure ran at 1259.1 and 1263.5 ps a period against 1253.3 ps, so its edges
   stood 453 and 813 ps from the 20 ps run's at closure. After the step the locked x0 edges
   were still up to 5.4 and 22 ps away and the clk edges up to 11 and 17 ps, far above the
   1 ps that a coarser step would have to hold. Note that the 20 ps step was not compared
   with a finer one.

   .. list-table:: Loop bench before (60 cycles) and after (50 cycles), schematic, N = 8
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - ``locked``
        - 1
        - 1
        - 1
        - 1
        - 1
        - 1
      * - ``phase_error_ps``
        - 8.97
        - 9.11
        - 9.04
        - 9.22
        - 3.76
        - 3.74
      * - ``spur_dbc``
        - -42.1
        - -42.0
        - -43.3
        - -43.1
        - -49.1
        - -49.2
      * - ``power_mw``
        - 4.318
        - 4.319
        - 3.449
        - 3.450
        - 5.119
        - 5.119
      * - ``k_transistor``, ``k_model``
        - 0.334, 0.181
        - 0.325, 0.182
        - none
        - none
        - 0.308, 0.300
        - 0.308, 0.300
      * - ``settle_error_pct``
        - 51.7
        - 49.8
        - none, 81% explained
        - none, 81% explained
        - 4.96
        - 4.92
      * - ``loop_cpu_s``
        - 1113
        - 1135
        - 1038
        - not run
        - 1246
        - 1208
      * - ``bench_cpu_s``
        - 1471
        - 1534
        - 1486
        - not run
        - 1666
        - 1724

   The before columns are the clean-clone run of ``.ci/run`` on commit 295b6d8. The tt and
   ff after columns are one ``signoff sim -j 1`` run each of this state. The ss after column
   is not a run of its own. It is the clean-clone run's ss waveform cut after 50 cycles and
   judged by the bench's figures and transistor fit, which gives the 50-cycle run's figures
   only as far as the shorter deck reproduces the first 50 cycles of the longer one. At tt
   the 50 compare errors of the 50-cycle run equal the clean-clone run's first 50 exactly,
   and its figures equal those of the cut waveform.
   The 50-cycle run at tt took 1135 s of closed-loop CPU against 1113 s for the 60-cycle run,
   although it simulates 623 ns against 704 ns. The machine was shared while both ran, and the
   saving of about an eighth that the simulated time gives does not show in the figure. The
   bench does not fit 15 minutes a corner.

Offset bench band choice
   The offset bench's band table dated from before the band bank was widened. At tt it
   began in band 1 with frames of 1222 ps where the ring now runs 1116 ps in band 1 and
   1332 ps in band 2, and its band rule stepped back into a band that it had already found
   further from 800 MHz. The nominal run therefore took four runs and ended in band 1
   (-10.7% from 800 MHz), while seeds 1 and 2 took two runs each and ended in band 2 (+5.8%
   and +6.1%), so the sampled spread mixed two bands (offset bench, tt, schematic, before).
   The table now holds the band, period and centre that this state's nominal runs found,
   a band steps only towards one not yet found further, and the step threshold is half the
   band step of 19% that the ring bench reads near 800 MHz. The nominal tt offset moves
   from -7.2 ps (band 1) to -10.6 ps (band 2, the nearest).

Offset bench frames
   A sample's ring runs at its own period, and at tt seed 1 ran 0.7% faster than the
   nominal ring, which moved every compare by 77 ps and left the compares on one side of
   zero charge, so the run was repeated on a new centre. Each band's period now comes from
   a short run of the same deck that stops before the first compare (about 16 s at tt),
   and the frames are laid on it. That period reads 2.1 ps longer at tt, 3.3 ps at ss and
   0.8 ps at ff than the full run's median, because it holds only the warm-up frame's
   periods, and the table's centres include that. With the compares placed about the
   zero, four shifts of 54, 18, -18 and -54 ps replace six from 90 to -90 ps, at the same
   36 ps spacing. At ss the compare saturates near +30 ps (late_ring_blind), so the ss centre
   puts the nominal zero at the middle shift. The zero is interpolated between the two
   compares either side of it, and the charge curve bends at zero offset, so the figure
   depends on where the compares fall: the tt nominal reads -10.6 ps with six shifts and
   -12.2 ps with four, and seed 2 -1.5 to -3.3 ps over the runs above.

Offset bench operating point
   At ss seed 2 every pump step read -1.28 mV whatever the offset, and the bench stopped
   (offset bench, ss, schematic). The transient's initial solution held vcal_mid at 5.21 V,
   ctrl at 3.91 V and the bias string's lower tap at -182 V on a 1.71 V supply, a spurious
   solution of the string's poly resistors. A ``.nodeset`` now starts the string's taps at
   their own division, and the same sample then starts with vcal_mid at 0.814 V and gives
   an offset of +13.6 ps. The earlier failed samples at tt (seeds 1, 6, 7, 8, 10, 11 and 13,
   with ctrl at 0.19 V, a time step too small in the hold well diode on vcal_mid, or a run
   past its limit) all give a figure now, in one run each: seeds 1 to 13 at tt read -54.5
   to +10.8 ps, a sigma of 16.4 ps (offset bench, tt, schematic, 13 samples).

   The nodeset did not hold in every sample. In the clean-clone CI run seed 1 at tt passed
   the 10-minute limit in its period run, and its operating point (an op-only run of that
   deck) puts vcal_mid at 5.52 V, the string's upper tap at 208 V, ctrl at 4.10 V and the
   pump node at 3.31 V, the same spurious solution. Seed 11 at tt read a pump step of +1.0
   to +1.1 mV at every compare, and its waves show ctrl at -0.99 V and the pump node at
   -0.93 V from time zero. UP and DN still pulse at each compare, but the pump cannot move
   a node held below ground by its junctions. The taps are now held with ``.ic`` through
   the operating point and released at time zero. The string's own division differs from
   the nominal one by its resistors' mismatch, and vcal_mid relaxes towards it with the
   string's time constant of about 60 ns, which only moves ctrl's start at release. With
   this change and those under Offset bench time step, seed 1 at tt reads -0.87 ps, seed 11
   -9.61 ps and seed 6 at ss +0.66 ps (offset bench, schematic). Seed 6 at ss gave a figure
   already with the time step changes and the nodeset, so its earlier false start is not
   read from its waves.

Offset bench time step
   A nominal run at tt took 95 s (``cpu_s``). The operating point took 6.5 s of each of
   the two runs, the period run about 10 s more and the compare run 73 s over 3685 time
   points, about 20 ms a point with 4.3 Newton iterations a point. Raising the cap from 20
   to 50 ps cut only 7% of the points, because the truncation error set the step. With
   ``trtol`` 25 in place of 7 the compare run took 49 s, and most steps then sit at the 20 ps
   cap. A 40 ps cap with it took 34 s but moved the ring period from 1339.4 to 1344.4 ps, so
   the cap stays. The warm-up frame before the first compare is gone as well, and the first
   compare follows the restart frame. It then reads about 24 ps later than its shift at tt,
   which leaves it still below the compare after it.

   .. list-table:: Offset bench before and after, nominal devices, schematic
      :header-rows: 1

      * - Corner
        - ``offset_ps`` before
        - ``offset_ps`` after
        - ``cpu_s`` before
        - ``cpu_s`` after
      * - tt
        - -11.01
        - -10.55
        - 95
        - 56
      * - ss
        - +3.90
        - +2.07
        - 76
        - 59
      * - ff
        - -15.8 (clean-clone CI run)
        - -15.55
        - not run
        - 75

   The tt and ff figures move by 0.5 and 0.3 ps. At ss the figure moves by 1.8 ps. A run
   at ss with ``trtol`` 25 and the warm-up frame kept reads +2.57 ps, so 1.3 ps of the move
   comes from the looser truncation and 0.5 ps from the first compare's new history, and
   the ss figure carries a numerical error of about that size. Seed 2 at tt moves further,
   from -23.57 ps (102 s) to -25.86 ps (66 s). Its charge curve reads about 0.37 mV higher
   at the same offset after the changes, about 2.7 ps at its slope, and no run with the
   warm-up frame kept was made for it, so that move is not split between the two changes.
   Seed 1 at tt gave no figure before. The samples take 56 to 66 s (tt seeds 1, 2 and 11,
   ss seed 6), still over the 40 s budget. The two operating points
   of a sample solve the same circuit at time zero, so handing the period run's solution to
   the compare run would save about 6 s more, and it is not built.

Buffer bench search
   The buffer bench found ctrl by false position between mid-window and the window end on
   the target's side, and a sample took 13 search runs at tt. It now takes secant steps from
   mid-window, the first from a relative ring gain of 1.3 /V, and sizes the final run by the
   frequency that the search measured with a 5% margin instead of 30%. A sample now takes 9
   search runs, and seeds 1 and 2 at tt give the same bands and duties within 0.01% (buffer
   bench, tt, schematic, before and after).

Pump and ring benches
   A pump sample is judged on ``mismatch_pct`` alone, so a sampled run now stops after the
   three level runs. The pump node capacitance run fed no row and is gone. Every figure of
   the nominal pump run and the two samples is unchanged. The ring bench ran the drift at
   every used band, both window ends and all four other conditions of the box. It now runs
   the outermost used bands at every condition, and when both bind each window end at the
   same condition (at tt, -40 C and 1.89 V for the low end, -40 C and 1.71 V for the high
   end), the inner bands only there. Every figure of the ring bench reads the same at tt.

Planted faults
   The pump fault, whose 8-unit and 16-unit legs swap their trim bits, was caught by the
   model bench's bandwidth_max row, and in the clean-clone CI run on 295b6d8 only at ff
   (bw_max 16.0 MHz; 8.60 MHz at tt and 4.73 MHz at ss), after a rerun of the whole model
   bench at every corner that took 895 to 1061 s of CPU. The pump bench now prints
   ``trim_law_pct``, the largest departure of I_cp over the code from its value at code 16,
   at codes 8 and 31 over the control window, and the row pump_trim_law holds it within
   10%, because the calibration scales K by that law. It reads 2.54% at tt, 1.70% at ss and
   4.23% at ff (pump bench, schematic, clean-clone CI run on 295b6d8 for tt and ss, a
   ``signoff sim`` run for ff), and 299% at tt under the fault, so the fault is aimed at
   that row and costs a pump run of about a minute a corner.

Buffer bench run length
   A buffer sample took 40 s of CPU at tt and ss and 36 s at ff, about 24 s of it in the two
   final runs of 32 cycles (buffer bench, seeds 1 and 2, schematic, before). Read cycle by
   cycle, the output duty settles within 0.01% by the sixth cycle at tt and 0.04% at ss, so
   the final run now measures 4 cycles after the 6 it skips. The band 0 and band 8 runs are
   sized so that neither is repeated, a neighbour band that the line through bands 0 and 8
   puts clearly further from the target is not run, the ctrl steps run 1.1 times the guessed
   length, and each run saves only the nodes it reads. A sample now takes 24 s at tt, 23 s
   at ss and 23 s at ff (buffer bench, seeds 1 and 2, schematic, after, on a machine loaded
   to about 6 of 8 cores). Two search cycles instead of three read the ss ring at 800 MHz
   0.5% fast, because its period grows 1.9% over the first six cycles, so three are kept.
   Every band is unchanged, and every duty moves by 0.016% or less:

   .. list-table:: Buffer duty before and after (%)
      :header-rows: 1

      * - Run
        - 400 MHz
        - 800 MHz
      * - tt nominal
        - 50.206, 50.204
        - 50.725, 50.721
      * - tt seed 1
        - 50.448, 50.447
        - 50.987, 50.982
      * - tt seed 2
        - 50.179, 50.178
        - 50.648, 50.645
      * - ss seed 1
        - 50.904, 50.901
        - 51.825, 51.810
      * - ff seed 1
        - 50.289, 50.289
        - 50.800, 50.798

Model bench runs
   Each of the model bench's ngspice runs steps at a fixed largest step for its whole
   length, so its time follows its simulated length. The ring runs step at a fiftieth of the
   shortest period that any of their points may have (60 to 87 time points a nanosecond at
   tt), the window run at a fiftieth of its ring period (3411 points over 80.4 ns) and the
   detector and pump run at 50 ps (15,315 points over 572 ns, 57 reference cycles). The
   window and pump runs are the larger circuits and took two thirds of the bench. The table
   gives each run at tt, before as the span of its deck and log files and after as the CPU
   that the bench now logs for each run (model bench, tt, schematic).

   .. list-table:: Model bench runs at tt
      :header-rows: 1

      * - Run
        - Before
        - After
      * - scouts, 27 C
        - 11.7 s (band 0)
        - 9.2 s (band 0) and 2.9 s (band 15)
      * - ring at mid-window, 16 bands
        - 36.8 s, and 18.4 s for bands 12 to 15 again
        - 21.2 s, no point again
      * - curves of bands 2, 3, 5 and 7
        - 77.8 s
        - 46.9 s
      * - curve of band 4, which the lock runs added
        - 15.2 s
        - 14.0 s
      * - window, 27, -40 and 105 C
        - 59.4, 78.3 and 63.4 s
        - 67.3, 85.8 and 85.5 s, the same decks
      * - detector and pump, 27, -40 and 105 C
        - 135.1, 196.7 and 144.1 s
        - 174.0, 185.4 and 204.2 s, the same decks
      * - scouts and curves of bands 2 and 7, -40 C
        - 12.9 and 44.7 s, and 14.4 s for 2 points again
        - 8.7, 3.3 and 32.9 s, no point again
      * - scouts and curves of bands 2 and 7, 105 C
        - 9.1 and 43.7 s, and 7.1 s for 1 point again
        - 11.6, 3.4 and 33.7 s, no point again

   The ring runs were sized from band 0 alone against the nominal curves, whose period grows
   by 0.39 of band 0's per band code, where the ring's grows by 0.24 at tt (885 ps in band 0
   and 4115 ps in band 15 at mid-window). Bands 12 to 15 therefore fell outside their spans
   and were run again over spans twice as wide, and so were two points at -40 C and one at
   105 C. A second scout now measures band 15 at mid-window, sized from band 0, and the
   guesses grow linearly with the code between the two, so a span is now 1.2 times its guess
   either way at mid-window (1.3 before), widening by 0.8 of that per volt away from it. A
   band change settles within one ring cycle, while after a ctrl change the period takes
   about ten cycles to come within 0.1% (2011 ps falling to 1717 ps in band 2 at 0.65 V).
   A segment after a band change therefore waits one span instead of 1.5, a segment after a
   ctrl change or the start waits as before, and every segment measures four spans instead
   of six, at least three cycles. The window and pump runs wrote ``close`` and ``up``, which
   nothing read, and no longer do.

   The ring runs now take 188 s at tt against 292 s, but the bench took 1035 s of CPU
   against 1012 s, because the unchanged window and pump decks took 13 to 42% longer on the
   shared machine. Every fitted figure at 27 C reads as before except overlap_ps (12.04
   against 12.0), and at -40 and 105 C only skew_ps (12.89 against 13.08 and 28.61
   against 28.32 ps) and set_delay_ps move. The bandwidths move by under 1.3%: 4.32, 4.07,
   3.61, 4.96 and 3.28 MHz at N = 4 to 8 against 4.32, 4.07, 3.56, 4.95 and 3.26 MHz (N = 6
   now trims to 21 against 20), and the drift case gives 2.66 to 10.51 MHz against 2.63 to
   10.52 MHz (model bench, tt, schematic, before and after). The bench stays over its
   8 minutes, because the window and pump runs at the three temperatures are two thirds of
   it and were not shortened. ss and ff were not run after the change.

Pump run step tried at 200 ps
   A largest step of 200 ps in the detector and pump run left 9010 time points against
   15,315 but took 150.5 s of CPU against 135.1 s, and it moved the pump's figures at 27 C:
   the overlap from 12.0 to 20.1 ps, dn_ratio from 1.076 to 1.113, the late sampler
   threshold from 35 to 55 ps and the calibration gains from 1.109 and 1.092 to 1.133 and
   1.063. The fitted K at N = 8 fell from 0.180 to 0.126 and the bandwidth from 3.26 to
   2.20 MHz (model bench, tt, schematic, stopped in the drift case). The run keeps its 50 ps
   step. Why the run with fewer points took as long was not traced.

Estimate for the whole run
   Taking each bench's tt figure for all three corners, the untimed benches at the
   architecture's figures (edge mux 7 min, PFD 4 min, model 11 min a corner), the offset
   bench at the 13-sample run's 92 s a sample, the loop at ss at 1338 s for the short run
   plus about 1530 s for the 100-cycle run (scaled from the short run by simulated time),
   and 20 pump samples at tt and 20 buffer and offset samples at every corner, the spec rows
   need about 22,500 s of CPU, against about 33,400 s before. On 8 cores that is about 47
   minutes, about as long as the ss loop bench's 48 minutes on one core. The faults keep
   their benches (logic_watchdog_domain the logic bench, lock_sampler_late_input the lock
   bench at 199 s a corner, pump_trim_legs_swapped the model bench, whose bandwidth rows it
   moves) and took 1107 s in the last whole run, so ``.ci/run`` would take about 65
   minutes, which does not meet the 40 minutes. The offset bench is 5,800 s of it, more
   than twice its budget, and a preset that starts the ss loop near lock would save the
   second loop run.

Detector stack changes in the loop
   The wider reference-flag set stack and the narrower timed clock devices brought the
   detector's loop-edge offset at ss from -5.36 to -3.05 ps (PFD bench, ss, schematic). With
   them, the loop at ss read a phase error of 11.26 ps against 9.04 ps before, so the 10 ps
   stretch row missed, with a spur of -41.5 dBc and lock at every window (loop bench, ss,
   schematic, 50 cycles, signoff sim outside CI). The model bench read bw_min 2.22 MHz at tt
   against 3.28 MHz and bw_max 9.80 MHz at ss against 8.95 MHz (model bench, tt and ss,
   schematic, signoff sim outside CI), and no run was made at ff. The lock sampler's rows
   stayed met (thresholds 35 and 45 ps at tt, 60 and 70 ps at ss, 30 and 35 ps at ff) and the
   edge mux's rows at ss were unchanged. A smaller detector offset raising the phase error
   means another term of the budget moved with it, which is not traced, so the detector is
   kept as it was until the loop's terms are measured with the change.

Pump mismatch samples
   A mismatch sample is judged on ``mismatch_pct`` alone, which reads the up and net
   currents of the both-on and single UP pulses of each level. The level deck also ran the
   overlap and the two lone pulses in every 1 us slot, so a sample now runs a current deck
   whose slots keep the same settling and pulse times and end 20 ns after the UP pulse
   (0.523 us a slot). Seeds 1 to 5 at tt gave the same worst mismatch at every code to five
   digits with both decks, run side by side in one bench (pump bench, tt, schematic). The 20
   samples read 0.88 to 3.37%, with seeds 16 (3.37%) and 6 (2.02%) over 2% as before. The
   nominal run and 20 samples took 627 s of CPU against about 1210 s, a sample 25 to 31 s of
   wall time against 57 s (``signoff sim -j 1``, tt, on a machine loaded to about 9 of 8
   cores).

Offset bench in one session
   An offset run was two ngspice runs, a period run that stopped before the first arm and a
   compare run from time zero on the measured period, so each run expanded the netlist,
   solved its operating point and simulated the closure and restart frame twice. A run is
   now one ngspice session in pipe mode. The transient pauses 0.025 ring periods ahead of the
   guessed first arm, the bench measures the period in the restart frame as before, and the
   reference and arm sources are altered to frames laid on that period before the transient
   resumes. Only the probed nodes are saved. The run pauses again 2.5 ns after the third
   compare and ends there when the three compares hold the zero. Otherwise it goes on to the
   fourth. The zero is interpolated between the two compares either side of it, and the fourth
   compare's offset lies beyond the third's (by 14 to 35 ps in the nominal runs before), so
   once the zero lies between earlier compares the fourth cannot move it. A ring that is
   more than about 4 ps faster than the band's guessed period has its first arm before the
   pause, and its compares then start again from time zero in the same session. A sample
   whose compares miss the zero is run again on a new centre, as before.

   .. list-table:: Offset bench before and after one session, nominal devices, schematic
      :header-rows: 1

      * - Corner
        - ``offset_ps`` before
        - ``offset_ps`` after
        - ``replica_ps`` before
        - ``replica_ps`` after
        - ``cpu_s`` before
        - ``cpu_s`` after
      * - tt
        - -10.5501
        - -10.5515
        - -1.539
        - -1.561
        - 40.8
        - 25.8
      * - ss
        - +2.0655
        - +2.0597
        - -0.600
        - -0.588
        - 38.2
        - 19.8
      * - ff
        - -15.553
        - -15.487
        - -1.508
        - -1.506
        - 54.4
        - 26.1

   Each column is one ``signoff sim -j 1`` run with ``--samples 0`` (offset bench, schematic).
   The before runs are of the state before this change. At tt the two states ran side by side
   with a load of about 9 on 8 cores. At ss and ff each before run had beside it a run of the
   session pausing 0.3 periods ahead of the arm, which took 19.3 and 36.2 s, and the after runs
   of ss and ff ran side by side. The command's own user and system time is about 1 s
   more than ``cpu_s``, the bench's own Python.

   The session moves the figure by 0.001, 0.006 and 0.066 ps at tt, ss and ff. The pause and
   the guessed first arm, which ngspice keeps as a breakpoint after the arm source is altered,
   add two time points before the first compare. That moves the first compare by up to 0.29 ps
   (ff, -53.28 against -52.99 ps) and the second by 0.07 ps. Where the frames fall moves the
   figure further. With the pause 0.3 periods ahead the ring's last rise in the restart frame at
   ff, 48 ps ahead of the guessed arm, fell out of the period, which read 1301.2 ps against
   1301.1 ps, and the offset read -15.07 ps (offset bench, ff, schematic, signoff sim). A tt
   run with the band table's period raised by 20 ps took its compares from time zero, laid
   the frames on 1341.2 ps against 1341.3 ps and read -11.08 ps (offset bench, tt, schematic,
   signoff sim). The figure therefore moves about 0.5 ps for 0.1 ps of frame period (0.8 ps at
   the compares), which is its noise against the frames' placement, and the pause stays
   0.025 periods ahead so that every nominal run measures the period over the same rises as before.
   ``replica_ps`` moves by up to 0.02 ps and ``ring_mhz`` by up to 0.35 MHz, because a run
   that ends at the third compare takes both over three frames instead of four.

   Every nominal run and every sample ended at its third compare. A nominal run now takes 20
   to 26 s, a sample that takes its compares from time zero about 8 s more, and a sample that
   is run again on a new centre 54 to 70 s. The 60 samples took 30.2 s each on average (19.6
   to 70.3 s of ``cpu_s``), against the budget of 40 s a run, and the 21 runs of a corner took
   394 to 532 s of wall time on 2 cores.

   The 20 samples of each corner were run on this state with ``signoff sim -j 2
   signoff/capstrobe.toml offset --corner tt`` (and ss and ff), outside CI, on schematics.
   Every sample gave a figure. Six samples (tt seeds 5 and 13, ss seeds 2, 5, 13 and 20) had
   every compare of their first run on one side of zero charge and were run again on a new
   centre. Five (tt seed 14, ss seeds 2, 14 and 17, ff seed 14) had a ring faster than the
   band's guess and took their compares from time zero.

   .. list-table:: Offset bench samples, ``offset_ps``, schematic
      :header-rows: 1

      * - Seed
        - tt
        - ss
        - ff
      * - 1
        - -0.36
        - +16.34
        - -11.56
      * - 2
        - -25.91
        - -19.15 (2 runs, from zero)
        - -30.22
      * - 3
        - -22.78
        - -15.15
        - -26.34
      * - 4
        - -8.42
        - +4.51
        - -18.24
      * - 5
        - -34.00 (2 runs)
        - -22.96 (2 runs)
        - -31.44
      * - 6
        - -16.43
        - +0.65
        - -24.92
      * - 7
        - -3.28
        - +10.36
        - -5.69
      * - 8
        - -11.88
        - -4.87
        - -12.89
      * - 9
        - -22.05
        - -9.72
        - -26.49
      * - 10
        - -14.30
        - -3.47
        - -20.35
      * - 11
        - -9.61
        - +0.26
        - -19.75
      * - 12
        - -7.42
        - +5.95
        - -18.33
      * - 13
        - -38.68 (2 runs)
        - -31.82 (2 runs)
        - -41.15
      * - 14
        - -19.20 (from zero)
        - -6.84 (from zero)
        - -19.15 (from zero)
      * - 15
        - -15.81
        - -4.54
        - -17.01
      * - 16
        - -1.36
        - +10.72
        - -7.50
      * - 17
        - -21.78
        - -9.92 (from zero)
        - -32.62
      * - 18
        - -9.93
        - -4.85
        - -16.18
      * - 19
        - -3.45
        - +16.11
        - -13.12
      * - 20
        - -36.02
        - -25.70 (2 runs)
        - -29.35
      * - sigma
        - 11.40
        - 13.53
        - 9.10
      * - mean
        - -16.13
        - -4.71
        - -21.12
      * - ``replica_ps`` sigma
        - 2.57
        - 2.71
        - 2.15
      * - ``replica_ps`` mean
        - -2.21
        - -1.31
        - -2.03
      * - ``cpu_s`` mean
        - 28.78
        - 33.63
        - 28.24

   ``offset_mismatch`` reads the worst corner's sigma, 13.53 ps at ss, against 3.7 ps. The
   means lie 5.6, 6.8 and 5.6 ps below the nominal figures at tt, ss and ff. ``replica_ps``,
   nat's rise less x0's in the free cycles, has a sigma of 2.57, 2.71 and 2.15 ps, so the
   replica's own mismatch is a small part of the spread.

   Both goals take the worst corner of each row. With the loop's phase error at 9.22 ps (ss,
   the worst of the 50-cycle figures under Loop run length) and its spur at -43.1 dBc (ss),
   ``phase_error_mismatch_ps`` reads 9.22 + 3 x 13.53 = 49.8 ps against 25 ps, and
   ``spur_mismatch_ratio`` reads 0.0070 + 800 MHz x 3 x 13.53 ps = 0.0395 against 0.0178.
   The phase error goal would need a sigma below 5.3 ps and the spur goal one below 4.5 ps.
   These are computed from the figures above and were not read from a ``signoff run``.

Model agreement from settling times
   The model_agreement row compares the settling time after the loop bench's 200 ps
   reference step. It was read from the dominant root of the recurrence fitted to each
   compare sequence, which gives a figure only where the recurrence explains 90% of the
   error changes. At ss neither sequence gave one: the transistor loop's fit explained 81%,
   and the model's step showed above 3% of its size in only two compares. Both sequences are
   now read the same way, as the time from the largest deviation until the error stays within
   2% of the step about its settled value (the mean of the last quarter), interpolated on the
   logarithm of the deviation, which gives ln 50 time constants for an exponential. The model
   runs 30 reference cycles past the transistor run, so a slower model still settles inside
   its own run. The recurrence's K, a and time constant are still printed where they fit.

   .. list-table:: Settling within 2% after the step (loop bench, schematic, 50 cycles, signoff sim outside CI)
      :header-rows: 1

      * - Corner
        - Transistors
        - Model
        - ``settle_error_pct``
        - Recurrence fits, transistors and model
      * - tt
        - 58.1 ns
        - 113.8 ns
        - 48.9
        - K 0.338 and 0.182, tau 23.0 and 48.2 ns (49.8% from the time constants)
      * - ss
        - 83.4 ns
        - 14.9 ns
        - 459
        - none (81% explained, and a step in two compares)
      * - ff
        - 69.5 ns
        - 72.6 ns
        - 4.3
        - K 0.342 and 0.302, tau 21.6 and 26.4 ns

   At tt the transistor loop settles twice as fast as the model, as the fitted K said. At ss
   it settles 5.6 times slower. Read window by window there, the step's compare (-200.3 ps)
   moves ctrl by -2.78 mV, 13.9 mV/ns, and the next compares read +9.4, +18.5 and +19.3 ps
   before they fall by about a third a cycle to the settled -2.4 ps, while ctrl climbs 0.56,
   0.41, 0.42 and 0.39 mV for errors of 18.5, 19.3, 17.9 and 14.5 ps, 21 to 30 mV/ns. The
   model's ctrl step at trim 31 is 10.9 mV/ns (``slope_16_mv_per_ns`` 5.607 at code 16), and
   its compares after the step come within 10.5 and 2.1 ps of its settled value in the first
   two cycles. In the settled tail the transistor loop's ctrl still falls about 0.03 mV a
   cycle while its compare error stays at -2.4 to -2.6 ps. The transistor loop therefore has
   a slower mode after a large compare than the model holds, with a ctrl step per ps that is
   larger for small errors than for the step, as at tt. Its cause is not traced.

Edge mux and PFD bench time
---------------------------

Both benches were timed by ``signoff sim -j 1 ... --samples 0`` on the schematic, before
and after the changes below. The machine was shared. Its load on 8 cores was 1 to 10 while
the edge mux bench ran before and 5 to 11 in the runs after, so you should read the time
points of the ngspice runs beside the CPU. The split by run is the span from each deck to
its log. The rows' figures are those of the same runs.

Edge mux start runs and lock case
   Each band in use is now run once in the band-curve run, at 0.65, 0.9 and 1.15 V, where
   every case had run its band at 0.65 and 1.15 V, so each band twice. The first start run
   takes its control from a polynomial in frequency through the three points, because the
   ring's gain varies too much over the window for a straight line between two. The second
   scales that curve by the first run's period against the curve's at the same control,
   which is mostly the counter's load, and later runs take secant steps as before. The
   scale found at 400 MHz is the first guess at 800 MHz. At tt this takes two start runs in
   each band, against four.

   Each start run now ends n + 4 periods after the counter's release instead of n + 10,
   because the first window opens 5.9 periods after the release at N = 4 and 7.8 at N = 8
   (tt). ngspice takes the same time points up to the earlier stop, so the free period
   and the first window's edge do not change. The top band's free run is now part of the
   band-end run with its own length and step, and its period did not change
   (refp_lead_top_ps 160.369 ps before and after at tt).

   The lock case starts from guesses by corner for the reference's advance on fb's fall
   and for the locked frame less eight free periods (77 and 13 ps at tt, 132 and 12 ps at
   ss, 55 and 21 ps at ff), read from the tries of the runs below. It used 80 ps and 0 ps
   at every corner. Other corners take the tt guesses, and a miss only costs another try.
   Each try ends one ring period after its last frame, without the two reference periods
   of run-on, because the lock case gives no stretch or run-on figure. Those are judged in
   the capture cases at the same band and control.

   A coarser step was tried and not kept. With 40 steps a cycle instead of 60, the 400 and
   800 MHz late cases (decks of the run before, tt, ngspice alone) took a third less
   time, but nat_error_ps at 400 MHz moved from -1.405 to -1.134 ps, the zero skew from
   -2.131 to -1.595 ps and the stretch from 1.385 to 1.395 ns.

   .. list-table:: Edge mux bench at tt, by run (schematic, signoff sim)

Model bench warm-up, window end and scout step
   The detector and pump run now warms up for 4 reference cycles instead of 14. The
   operating point already holds the pump's 4 pF dummy at 0.8307 V against 0.8319 V on the
   pump node, and the replica loop's vbn moves from 0.7239 V to 0.7258 V in the first cycle
   and stays at 0.7254 V from the third (detector and pump deck of the model bench, tt,
   27 C, run in ngspice outside signoff with the dummy and vbn written out). The dummy does
   not start from 0 V, as the earlier comment said. The run keeps its 50 ps largest step and
   every compare and calibration cycle, so it holds 47 cycles instead of 57 and 12,644 time
   points instead of 15,315 at 27 C.

   The window run now ends once ``sel`` has fallen on the close timeout. An ngspice stop
   condition ends the transient at the first point that is at least 5 ns after ``close``
   rises again with ``sel`` below a tenth of vdd, so the 20 ns that followed the timeout
   before are no longer run (3033 time points against 3411 at 27 C). The close timeout reads
   7.1 to 11.6 ns over the corners and temperatures, so ``sel`` is still high 5 ns after
   ``close`` rises.

   The scout on band 0 now spans 0.5 to 2.5 ns instead of 0.25 to 2.5 ns, so it steps at
   9.1 ps against 4.5 ps (2851 time points against 5685). Band 0 at mid-window runs at about
   885 ps at tt, which leaves about 97 steps a cycle.

   .. list-table:: Model bench CPU by run at tt (s, ngspice CPU as the bench logs it)
      :header-rows: 1

      * - Runs
        - Before
        - After
      * - Band ends, top band and band curves (free ring, no counter)
        - 35 s, 25,021 points
        - 31 s, 22,156 points
      * - Start runs
        - 95 s, 8 runs
        - 34 s, 4 runs, 2,916 points
      * - Capture cases
        - 104 s, 11,219 points
        - 111 s, 11,208 points
      * - Lock case
        - 63 s, 2 tries, 7,156 points
        - 25 s, 1 try, 2,679 points
      * - Power-up, closure and timeout cases
        - 51 s, 5,954 points
        - 58 s, 5,947 points
      * - Whole command, CPU
        - 349 s
        - 259 s

   At ss the bench took 285 s with three start runs and one lock try, and at ff 331 s with
   four start runs and one lock try. Earlier runs of this state with the tt guesses in the
   lock case took 280 s at ss (three tries) and 304 s at ff (two tries). The same runs
   took up to a fifth longer in the later set, with the same time points, so the CPU
   figures carry that much of the machine's load. By time points the bench has changed
   more plainly. The runs with the counter in place cost about 9.5 ms a point and the
   free-ring runs about 1.4 ms in the run before, and at that rate the bench would take
   about 247 s at tt, 241 s at ss and 248 s at ff (22,753, 22,062 and 22,790 points with
   the counter, 22,156 to 22,158 without).

   .. list-table:: Edge mux bench CPU by corner (schematic, signoff sim)
      :header-rows: 1

      * - Corner
        - Start runs
        - Lock tries
        - CPU
      * - tt, before
        - 8
        - 2
        - 349 s
      * - tt
        - 4
        - 1
        - 259 s
      * - ss
        - 3
        - 1
        - 285 s
      * - ff
        - 4
        - 1
        - 331 s

   The 5-minute budget is met at tt and ss and missed at ff by 31 s in these runs, and the
   4 minutes aimed at are missed at every corner. At ff the second start run at 400 MHz
   still misses by 0.27%, because the start run's period moves 1.37 times faster with the
   control than the free-run curve says (1.28 times at tt), so a third run is needed.

   The 800 MHz point at tt settled at 0.9064 V (1.2509 ns) against 0.9088 V (1.2479 ns)
   before, both within the bench's 0.2% of 1.25 ns, and the 400 MHz point at 0.8904 V in
   both (2.4983 against 2.4980 ns). That moved the figures as below. Before figures at ss
   and ff are those of the replica runs under Edge mux (Natural-edge replica and the x0
   compare, Replica loads).

   .. list-table:: Edge mux bench figures, schematic, signoff sim

Lock and ring bench time
------------------------

Lock bench time step
   The lock bench capped its step at 5 ps over the whole 390 ns deck, and almost every one
   of its 82,883 time points sat on that cap, so the quiet stretches between the ring edges
   cost as much as the compares. The cap is now 20 ps, and the truncation error test is
   tightened instead (``trtol`` 3 against ngspice's default of 7), which keeps the steps
   fine on the edges around each compare. The tt deck now holds 35,180 points.

   Each setting below was run on the tt deck in ngspice alone, with UP, DN, the sample clock
   (``ck``) and the flops' inputs (``late_d``, ``early_d``) written out. The table gives the
   largest move of any of their mid-rail crossings near the 36 judged compares against the
   5 ps run. With ``trtol`` 1 at the 20 ps cap the crossings stay within 0.41 ps of the 5 ps
   run. Taken as the reference instead, that run puts the chosen setting within 0.94 ps
   (``ck``'s fall) and the 5 ps run within 0.41 ps, both small beside the sweep's 5 ps
   grid. Every one of the 144 flag reads was the same in every run of the table.

   .. list-table:: Lock deck at tt, ngspice alone (CPU on a shared machine)
      :header-rows: 1

      * - Setting
        - Time points
        - CPU
        - UP and DN
        - ``ck`` rise
        - ``late_d`` and ``early_d``
      * - 5 ps cap, ``trtol`` 7 (before)
        - 82,883
        - 152 s
        - reference
        - reference
        - reference
      * - 10 ps cap, ``trtol`` 7
        - 45,375
        - 104 s
        - 0.28 ps
        - 1.21 ps
        - 0.82 ps
      * - 20 ps cap, ``trtol`` 7
        - 29,460
        - 73 s
        - 0.54 ps
        - 2.27 ps
        - 1.99 ps
      * - 20 ps cap, ``trtol`` 1
        - 45,372
        - 110 s
        - 0.14 ps
        - 0.15 ps
        - 0.41 ps
      * - 20 ps cap, ``trtol`` 1, ``reltol`` 1e-3
        - 27,610
        - 62 s
        - 0.68 ps
        - 2.74 ps
        - 2.12 ps
      * - 20 ps cap, ``trtol`` 3 (after)
        - 35,180
        - 82 s
        - 0.22 ps
        - 0.56 ps
        - 0.79 ps

   The flag outputs themselves move more where a flop resolves slowly: at -35 ps, the early
   threshold at tt, ``early`` crossed mid-rail 8.8 ps away from the 5 ps run's crossing with
   the chosen setting, still long before the first read 1.5 ns after the compare.

   .. list-table:: Lock bench before and after, schematic, signoff sim
      :header-rows: 1

      * - Corner
        - Thresholds before
        - Thresholds after
        - Other rows after
        - CPU before
        - CPU after
      * - tt
        - 35 and 45 ps
        - 35 and 45 ps, every flag as before
        - met
        - 176 s
        - 108 s
      * - ss
        - 55 and 70 ps (earlier run, see lock_threshold_margin)
        - 55 and 70 ps
        - met
        - not run
        - 97 s
      * - ff
        - 30 and 35 ps (earlier run)
        - 30 and 35 ps
        - met
        - not run
        - 122 s

   With the planted fault lock_sampler_late_input applied to a copy of this state, the lock
   bench at tt reads threshold_max_ps 125 (the late flag never sets, so the sweep's 120 ps
   plus 5), and lock_threshold_max fails as the fault expects (112 s of CPU).

Ring bench settled start
   Every ring run started from 0 V and was measured after 20 ns, so that the stages'
   control filters (about 2.5 ns) had settled, and that start was 38% of the bench's 320,000
   time points at tt. The ring bench's runs now start ctrl and each stage's filter node
   (``cgate``) at the point's control voltage with ``.ic`` and are measured after 6 ns. The
   start value is a deck parameter, and a new value needs a ``reset``, which parses the deck
   again (about 0.5 s), so each deck runs its points in control order with one reset for
   each control. The ripple runs keep the 20 ns hold, because once ctrl is released onto Cc
   (0.6 pF) it shares charge with the four filters (1.6 pF), and a run released at 6 ns
   moved the ripple runs' frequencies by up to 0.95% (band 15 at 0.85 V, 241.1 against
   243.4 MHz). The loop, counter and other benches that call ``band_curves`` keep the 20 ns
   start, so their results do not change.

   Read cycle by cycle, neither start is fully settled where it is measured. From 0 V, band 0
   at 0.85 V runs 886.5 ps a period at 20 ns and falls to 886.0 ps by 35 ns. From the settled
   start it runs 885.4 ps at 6 ns and rises to 885.95 ps by 20 ns. The two starts therefore
   differ by up to about 0.03% in frequency, and the gain ratio, which divides frequency
   steps of a few percent, moves by 0.2%.

Ring bench drift rows
   The inner bands of the drift runs ran only at the binding conditions when both outer
   bands agreed on them, and at all four conditions otherwise. On this state bands 2 and 8
   at tt disagree on the high end's binding condition, because band 8 reads 478 MHz at both
   -40 C and 105 C at 1.71 V, so the bench ran 56 drift points. The inner bands now run at
   every condition that binds either outer band at that end, here -40 C and 1.89 V for the
   low end and -40 C and 1.71 V for the high end, and the bench runs 26 points. In the
   56-point run every inner band bound at those same conditions, so drift_margin_pct takes
   the same runs. drift_up_pct and drift_down_pct, which are not judged, now take the
   largest ratio over fewer runs.

   .. list-table:: Ring bench before and after, schematic, signoff sim
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss after
        - ff after
      * - injected_min, injected_max, runts
        - 1, 1, 0
        - 1, 1, 0
        - 1, 1, 0
        - 1, 1, 0
      * - runs_on
        - 1
        - 1
        - 0 (unmet, as before)
        - 1
      * - stretch_max_ns
        - 1.3846
        - 1.3841
        - 1.717 (1.72 before, unmet)
        - 1.117 (1.12 before)
      * - mux_skew_ps
        - -1.278
        - -1.280
        - -0.349 (-0.32 before)
        - -1.007 (-0.98 before)
      * - nat_400_ps
        - -1.445
        - -1.447
        - -1.351 (-1.34 before)
        - -1.094 (-1.15 before)
      * - nat_800_ps
        - -1.075
        - -1.079
        - +0.417 (+0.39 before)
        - -0.980 (-0.98 before)
      * - path_skew_ps
        - -41.74
        - -41.79
        - +41.86 (+41.8 before)
        - -45.86 (-46.3 before)
      * - shortest_pulse_ps
        - 475.7
        - 475.9
        - 585.7
        - 387.9
      * - refp_lead_ps
        - 160.37
        - 160.37
        - 212.88
        - 120.95
      * - refp_lead_early_ps
        - 274.60
        - 274.47
        - 304.93
        - 185.33
      * - close_timeout_ns
        - 10.9088
        - 10.9086
        - 12.757
        - 9.0855
      * - power_up_ok, close_restart_ok, close_runs_free
        - 1, 1, 1
        - 1, 1, 1
        - 1, 1, 1
        - 1, 1, 1

PFD time step
   The PFD bench's largest time step is now 10 ps, where it was 5 ps, in the clean-edge
   sweep and in the loop-edge probe and compare runs. With reltol at 1e-4 the truncation
   error sets the step on most edges, and the largest step held the quiet spans between
   them. The decks of the run before (tt) were also run in ngspice alone with other steps.

   .. list-table:: PFD decks at tt by largest step (schematic)
      :header-rows: 1

      * - Figure
        - 2.5 ps
        - 5 ps, before
        - 10 ps, after
        - 20 ps
      * - Clean-edge sweep, time points
        - 107,053
        - 55,282
        - 30,260
        - 19,558
      * - reset_ps
        - 153.12
        - 153.17
        - 153.37
        - 153.46
      * - reset_min_ps
        - 139.3
        - 139.3
        - 139.6
        - 139.5
      * - offset_ps
        - -0.56
        - -0.55
        - -0.54
        - -0.52
      * - UP less DN at +2 and -2 ps (ps)
        - +1.39, -2.47
        - +1.38, -2.47
        - +1.13, -2.17
        - +1.45, -2.44
      * - Largest change of UP less DN from 2.5 ps, any offset (ps)
        - 0
        - 0.1
        - 0.3
        - 0.4
      * - Calibration width, clean edges (%)
        - +0.083
        - +0.079
        - +0.062
        - +0.060
      * - Loop-edge offset, 400 and 800 MHz (ps)
        - -0.49, -1.29
        - -0.50, -1.30
        - -0.53, -1.39
        - -0.44 at 400 MHz
      * - Loop-edge compare run at 400 MHz, time points
        - 30,459
        - 15,464
        - 8,051
        - 4,996

   The 10 ps column's loop-edge offsets come from the bench after the change, whose probe
   also runs at 10 ps. The 10 ps step moves UP less DN by up to 0.3 ps at single offsets,
   against 0.1 ps for 5 ps, and the rows' figures at tt by at most 0.3 ps (reset_min_ps),
   0.01 ps (offset_ps) and 0.09 ps (offset_loop_ps). The dead zone stays at 0, because the
   tracking limit there is 2 ps. Note that ngspice prints a measured time to seven digits,
   so the slots after 100 ns carry 0.1 ps from the printing alone.

   .. list-table:: PFD bench at tt, by run (schematic, signoff sim)
      :header-rows: 1

      * - Runs
        - Before
        - After
      * - Clean-edge sweep
        - 131 s, 55,282 points
        - 72 s, 30,260 points
      * - Loop edges at 400 MHz, probe and compare
        - 73 s, 18,058 points
        - 41 s, 9,415 points
      * - Loop edges at 800 MHz, probe and compare
        - 43 s, 10,300 points
        - 33 s, 5,614 points
      * - Whole command, CPU
        - 248 s
        - 147 s

   After the change the bench took 131 s at ss and 174 s at ff (load about 8), so the
   3-minute budget is met at every corner and the 2.5 minutes aimed at are missed at ff by
   24 s. Before figures at ss and ff are those under PFD and lock sampler.

   .. list-table:: PFD bench figures, schematic, signoff sim
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss after
        - ff after
      * - reset_ps
        - 153.17
        - 153.37
        - 191.55
        - 118.70
      * - reset_min_ps, reset_max_ps
        - 139.3, 153.17
        - 139.6, 153.37
        - 176.1, 191.55
        - 108.9, 118.70
      * - dead_zone_ps, stray_pulses
        - 0, 0
        - 0, 0
        - 0, 0
        - 0, 0
      * - offset_ps
        - -0.55
        - -0.54
        - -2.06 (-2.05 before)
        - -0.30 (-0.31 before)
      * - offset_loop_ps, 400 and 800 MHz
        - -0.50, -1.30
        - -0.53, -1.39
        - -2.46, -5.39 (-2.49, -5.36 before, unmet)
        - -2.77, +0.15 (-2.78, +0.22 before)
      * - cal_width_error_pct
        - +0.079
        - +0.062
        - +1.59 (+1.60 before)
        - -1.01 (-0.99 before)
      * - cal_pulses_min, cal_pulses_max, cal_stray
        - 1, 1, 0
        - 1, 1, 0
        - 1, 1, 0
        - 1, 1, 0
      * - release_clear_ns
        - 1.1622
        - 1.1623
        - 1.5578
        - 0.8725
      * - empty_width_ns, empty_stray
        - 1.0118, 0
        - 1.0118, 0
        - 1.3738, 0
        - 0.7464, 0

   The detector's power read 212.49 and 212.61 uW at tt before and after, 201.69 uW at ss
   and 235.26 uW at ff.

Detector flag at the clock stack's rail
---------------------------------------

The third attempt at the detector's loop-edge offset put UP's reference-flag device at the
rail end of UP's clock stack, with the window device between it and the timed x0_b device.
DN's stack took the same order, its held-on device at the rail. The wider flag set stack
(2.5 um) and the 2.5 um timed devices of the earlier attempt were kept with it. The attempt
meets pfd_offset_loop at every corner, but with it the loop at ss misses the 10 ps stretch
row and the model's bandwidth at tt falls from 3.28 to 2.00 MHz. The detector in the tree
is therefore the one before the attempt, and the figures below record the attempt.

Why the loop and the model moved
   The loop holds the compare where the pump's net charge is zero, so the detector's offset
   adds to the other terms of the phase-error budget. At ss the others add up positive.
   The pump's overlap charge alone reads +8.98 ps, and mux, detector and pump together read
   +4.48 ps in the offset bench, so the detector's -5.36 ps cancels part of the rest. A
   detector offset moved towards zero therefore raises the loop's phase error by about as
   much. The first attempt moved the offset by +2.31 ps and the phase error by +2.22 ps
   (9.04 to 11.26 ps), and this one moved them by +2.67 and +2.29 ps (9.04 to 11.33 ps).
   The stretch row at ss is met today only because the detector's error cancels part of
   the pump's, so the detector offset can only be cut after the pump's overlap charge and
   SHARE injection (design review P3).

   The model bench's detector and pump run drives refp_n 150 ps before x0 rises, while its
   window run measures 215 ps from the reference to x0 (``ref_x0_ps``, tt). With only
   150 ps the flag is further from settled when x0 rises than it is in the loop. A scratch deck
   with the pump run's edges (the detector with the PFD bench's output loads, tt, schematic,
   outside signoff) gives UP less DN at zero error as follows.

   .. list-table:: UP less DN at zero error with the pump run's edges, tt (ps)
      :header-rows: 1

      * - Detector
        - refp_n 150 ps ahead
        - refp_n 215 ps ahead
      * - in the tree
        - -3.75 (flag_n 0.129 V)
        - -1.09 (0.050 V)
      * - first attempt
        - -1.17 (0.028 V)
        - -0.61 (0.011 V)
      * - third attempt
        - -1.02 (0.025 V)
        - -0.56 (0.011 V)

   A change of about 2.7 ps there moved the pump run's ctrl steps at the small errors far
   more. At -25 ps the step went from -0.454 to -0.192 mV (first attempt) and -0.118 mV
   (third), and at +45 ps from 0.489 to 0.757 mV, up to 28 ps at the run's 12 mV/ns. The
   one-sided fits through those steps set ``dn_ratio`` and ``overlap_ps``, and the model's
   loop gain falls with them. At N = 4 to 6 the trims stay at 19, 20 and 21 and K still
   falls (0.228 to 0.175 at N = 4), so the change enters through the pump figures and not
   through the sequencer's trim. Which mechanism of the pump turns a few ps of detector
   timing into these steps was not separated. The overlap charge of switches that turn on
   at different points of the same edge (pump_overlap) is the likely one.

   .. list-table:: Model bench at tt, 27 C figures and bandwidths
      :header-rows: 1

      * - Figure
        - Detector in the tree
        - First attempt
        - Third attempt
      * - ``overlap_ps``
        - 12.04
        - 28.8
        - 30.93
      * - ``dn_ratio``
        - 1.076
        - 1.150
        - 1.167
      * - ``slope_16_mv_per_ns``
        - 11.78
        - 12.20
        - 12.32
      * - ``pfd_reset_ps``
        - 149.0
        - 146.3
        - 146.3
      * - ``cal_up_gain``, ``cal_dn_gain``
        - 1.109, 1.092
        - 1.077, 0.988
        - 1.066, 0.964
      * - Trim and K at N = 8
        - 23, 0.181
        - 22, 0.127
        - 22, 0.115
      * - ``bw_min_mhz``, ``bw_max_mhz``
        - 3.28, 4.96
        - 2.22, 4.50
        - 2.00, 3.96
      * - ``bw_drift_min_mhz``, ``bw_drift_max_mhz``
        - 2.66, 10.51
        - 2.47, 6.36
        - 1.83, 6.78
      * - CPU, user and system
        - 674 s
        - 746 s
        - 735 s

   The three columns are model bench runs at tt on schematics with ``signoff sim``
   outside CI, made on the same state but for the detector.

Offset by term at ss
   Each term is the x0 path's delay less the nat path's, from half-supply crossings and
   averaged over the three compares at -20, 0 and +20 ps, so a positive term makes UP
   narrower. The deck is the PFD bench's loop-edge deck with the detector's internal nodes
   measured, on ss models and schematics, run outside signoff. The grounded-flag column
   ties UP's flag gate to ground. It is a bound and not a circuit, because UP would then
   clock in an empty window.

   .. list-table:: Loop-edge offset by term at ss (ps)
      :header-rows: 1

      * - Term
        - 800 MHz, in the tree
        - 800 MHz, third attempt
        - 800 MHz, flag gate grounded
        - 400 MHz, in the tree
        - 400 MHz, third attempt
      * - Input stage, x0 to x0_b against nat to nat_b
        - +1.01
        - +0.51
        - +0.79
        - +0.59
        - +0.45
      * - Clock stack, x0_b to up_ck against nat_b to dn_ck
        - +3.06
        - +1.50
        - +1.30
        - +1.78
        - +0.38
      * - State and output, up_ck to UP against dn_ck to DN
        - +0.47
        - +0.19
        - +0.08
        - +0.40
        - +0.08
      * - flag_n as x0 crosses half-supply (V)
        - 0.117
        - 0.021
        - 0.056, not connected
        - 0.115
        - 0.021
      * - up_ck_f against dn_ck_f as x0 crosses half-supply (V)
        - 1.666, 1.705
        - 1.692, 1.702
        - 1.704, 1.705
        - not read
        - 1.694, 1.706
      * - Offset, mean of the three compares
        - -5.38
        - -2.70
        - -2.58
        - -2.47
        - -0.24

   The clock-stack term has two parts. One is flag_n's tail, which the wider set stack
   brings from 0.117 to 0.021 V. The other is the charge of the stack's inner nodes, which
   in UP's stack only begins once the flag device turns on, about 125 ps before x0 rises,
   while DN's charged as the window opened. With the flag device at the rail, up_ck_f
   stands 10 mV below dn_ck_f when x0 arrives, against 39 mV with the flag device in the
   middle. What is left at 800 MHz is x0's slower injected rise (303.6 ps from 20 to 80%
   against nat's 261.9 ps), which the stages carry through as a later UP clock. With the
   flag gate grounded the offset still reads -2.58 ps.

   These changes were tried in the same deck at ss and 800 MHz and dropped.

   .. list-table:: Other flag arrangements, ss, 800 MHz
      :header-rows: 1

      * - Arrangement
        - Offset (ps)
        - Why it was dropped
      * - flag device held on and a 2 um (1 um) pull-down on up_ck gated by flag_n
        - -4.66 (-3.33)
        - the pull-down's gate falls about 120 ps before x0 and couples up_ck, which
          floats inside the window, down to about -0.13 V, so UP's clock starts later
      * - the same pull-down driven from flag_n through two inverters, 1 um (2 um)
        - -5.53 (-8.09)
        - the same coupling
      * - flag_n and sel_n combined in a NOR and inverter ahead of the rail device
        - -16.2
        - the gate's output fell only 50 ps before x0_b, with the stack's inner nodes
          still charging
      * - keeper sense inverter with a 1.26 um pfet, or the flag's keeper pfet at 2 um
        - -5.89, -5.52
        - flag_n's tail is set by the set stack and the flag gate's load, not by the keeper

PFD and loop figures of the attempt
   .. list-table:: PFD bench with the third attempt, schematic
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Offset with loop edges, 400 and 800 MHz (ps)
        - +0.37, +0.03
        - -0.24, -2.69
        - -2.74, +0.85
      * - Offset with loop edges in the tree, 400 and 800 MHz (ps)
        - -0.50, -1.30
        - -2.49, -5.36
        - -2.78, +0.22
      * - Offset with clean edges (ps)
        - -0.56
        - -0.66
        - -0.43
      * - Reset loop, over the sweep (ps)
        - 139.3 to 153.1
        - 175.3 to 191.4
        - 108.6 to 118.7
      * - Calibration width against the period, worst (%)
        - +0.08
        - +1.60
        - -0.99
      * - Detector power, compare sweep (uW)
        - 207
        - 197
        - 229
      * - CPU, user and system (s)
        - 224
        - 216
        - 252

   Every other PFD row was met at each corner. These are PFD bench runs with ``signoff
   sim`` outside CI, one a corner. The loop-edge figures in the tree come from the PFD
   table above at tt and ff and from a run of the tree at ss today (-2.49 and -5.36 ps,
   221 s of CPU), so the bench's CPU is unchanged by the attempt. The lock bench at ss
   with the attempt gave thresholds of 60 and 70 ps and met every row (177 s). The loop
   bench at ss locked with every window injected and gave a phase error of 11.33 ps, a spur
   of -41.3 dBc and a final compare error of -4.42 ps, and the recurrence explained 77% of
   the error changes, so no settle figure (1077 s of CPU, 848 s of it the closed loop; loop
   bench, ss, schematic, ``signoff sim`` outside CI). The 9.04 ps of the tree at ss is
   from the clean-clone CI run and was not run again. The model bench at ss and ff and
   the loop bench at tt and ff were not run with the attempt.

        - ss before
        - ss after
        - ff after
      * - ``f_low_mhz``
        - 162.918
        - 162.904
        - 111.307
        - 111.297
        - 245.094
      * - ``f_high_mhz``
        - 1378.35
        - 1378.43
        - 1040.98
        - 1041.16
        - 1850.01
      * - ``overlap_min_pct``
        - 63.8406
        - 63.8461
        - 63.8022
        - 63.8182
        - 64.7323
      * - ``tuning_min``
        - 1.70397
        - 1.70418
        - 1.71705
        - 1.71778
        - 1.66896
      * - ``drift_margin_pct``
        - 11.4177
        - 11.4190
        - 3.17096
        - 3.17080
        - 7.23814
      * - ``search_bracket_margin_pct``
        - 34.3606
        - 34.3872
        - -0.157353
        - -0.106431
        - 3.28901
      * - ``ctrl_ripple_mv``
        - 4.45598
        - 4.45598
        - 4.15823
        - 4.15823
        - 4.74636
      * - ``gain_ratio``
        - 3.98602
        - 3.99467
        - 4.34847
        - 4.36304
        - 5.01944
      * - ``drift_points``
        - 56
        - 26
        - 20
        - 20
        - 26
      * - time points (stop time over step, every run)
        - 319,956
        - 183,631
        - not counted
        - not counted
        - 192,937
      * - CPU
        - 461 s
        - 236 s
        - 383 s
        - 234 s
        - 298 s

   The before runs are of the state before these changes, made on the same machine within
   an hour of the after runs, with about 6 to 8 of its 8 cores busy. No ff run was made
   before the change. At ss the outer bands agreed on their binding conditions, so the drift
   rows are the same 20 points and the time saved there is the settled start alone.

   search_bracket_margin_pct at ss moves from -0.157% to -0.106%, because band 0 at vcal_mid
   reads 839.11 MHz against 838.68 MHz. Read cycle by cycle, the run from 0 V measures from
   1192.6 ps falling to 1191.9 ps, and the settled run from 1191.4 ps rising to 1191.8 ps,
   so the settled period lies near 1191.85 ps and the margin near -0.13%, with the two starts
   erring by about 0.02% either side of it. The row still fails at ss and stays listed.
   The ff run took 298 s against 236 s at tt for 5% more time points, on the same loaded
   machine, so the bench meets its 4 minutes at tt and ss but not at ff.

Empty-window bench step
   The same change was tried on the empty-window bench, a 20 ps cap with ``trtol`` 3 in
   place of its 10 ps cap. Its figures moved by 0.1% or less (ctrl_move_one_mv 0.88526
   against 0.88651, restore_error_mv 3.0178 against 3.0175), but the bench took 238 s of CPU
   against 225 s (empty bench, tt, schematic, signoff sim, one run each on the shared
   machine), so its steps are not held by the cap and the change was not kept. The empty and
   counter benches are unchanged, and at 225 s (this run) and 161 s (the table's figure)
   they stay over their 3 and 2 minutes.

      * - ring, every run at the three temperatures
        - 138.1
        - 135.6
      * - window, 27, -40 and 105 C
        - 51.2, 44.0 and 41.5
        - 45.4, 43.3 and 43.9
      * - detector and pump, 27, -40 and 105 C
        - 107.9, 118.3 and 95.0
        - 85.1, 96.9 and 75.5
      * - ``ngspice_cpu_s`` (ngspice and cocotb)
        - 628
        - 560

   Both columns come from ``signoff sim -j 1`` runs of the model bench at tt on schematics,
   one on the state before and one on this state, which ran at the same time on the shared
   machine. The same state before had read 669 s in a run made 40 minutes earlier, so only
   figures taken side by side are compared. The window runs hold 11% fewer time points, but
   about 10 s of each goes to reading and expanding the netlist, and their CPU moved by less
   than the spread of the shared machine.

   .. list-table:: Model bench figures at tt, before and after (same runs)
      :header-rows: 1

      * - Figure
        - 27 C
        - -40 C
        - 105 C
      * - ``overlap_ps``
        - 12.04, 11.64
        - 16.99, 21.27
        - -21.24, -20.96
      * - ``dn_ratio``
        - 1.076, 1.076
        - 1.044, 1.055
        - 1.072, 1.073
      * - ``slope_16_mv_per_ns``
        - 11.78, 11.77
        - 17.75, 17.72
        - 7.652, 7.659
      * - cal_up and cal_dn gains
        - 1.109 and 1.092, 1.110 and 1.093
        - 1.059 and 1.027, 1.059 and 1.021
        - 1.158 and 1.123, 1.157 and 1.124
      * - ``skew_ps``
        - 19.83, 19.83
        - 12.89, 12.68
        - 28.61, 28.40
      * - ``close_timeout_ns``
        - 9.349, 9.351
        - 9.772, 9.773
        - 8.868, 8.869

   The load ratio, reset width, SHARE delay, vcal_mid and the sampler thresholds (35 and
   35 ps at 27 C, 55 and 55 ps at -40 C, 35 and 17.5 ps at 105 C) read as before to the
   digits logged. The window runs' other figures at -40 and 105 C move in their last digit
   with the window runs' ctrl (release 1.376 against 1.377 ns at -40 C, set delay 198.1
   against 198.0 ps and ref_x0 213.5 against 213.6 ps at 105 C). ``lock_time`` stays
   10.54 us. The bandwidths at N = 4 to 8 read 4.31, 4.06, 3.59, 4.88 and 3.27 MHz against
   4.32, 4.07, 3.61, 4.96 and 3.28 MHz, so ``bw_min`` is 3.27 against 3.28 MHz and ``bw_max``
   4.88 against 4.96 MHz. The drift case gives 2.68 to 10.73 MHz against 2.66 to 10.51 MHz (K at N = 4 and -40 C 0.451
   against 0.444, and at N = 8 and 105 C 0.153 against 0.151).

   The numerical noise of the pump figures was read from the same 27 C deck with a 45 ps
   largest step instead of 50 ps (ngspice outside signoff). That run moved ``overlap_ps`` from
   12.04 to 9.43 ps, ``dn_ratio`` from 1.076 to 1.068, the slope at code 16 from 11.78 to
   11.87 mV/ns, bit 1's slope from 0.259 to 0.288 mV/ns and the cal_dn gain from 1.092 to
   1.073. The changes at 27 C lie well inside that. At N = 7 the sequencer now trims to 22
   against 23, because the trim search reads the calibration gains, and that step of one code
   takes ``bw_max`` from 4.96 to 4.88 MHz.

   At -40 C the shorter warm-up also moves the operating point. Every zero-error warm-up
   compare raises ctrl by about
   0.37 mV at -40 C (0.125 mV at 27 C), so with 10 fewer of them the read compares run about
   3.7 mV lower, nearer the level the run is set to. The zero-error and 150 ps steps differ
   by about 0.05 mV, which moves ``overlap_ps`` by 4.3 ps and ``dn_ratio`` by 0.011, and the
   drift bandwidths at -40 C by 1.3 to 2.1% (10.73 against 10.51 MHz at N = 4). The same
   -40 C deck of the state before with a 45 ps step moved far more: ``dn_ratio`` to 0.982,
   ``overlap_ps`` to 14.10 ps, the slope at code 16 to 17.42 mV/ns and the cal_dn gain to
   1.112 (ngspice outside signoff), so the move is no larger than the numerical noise
   there.

   The skews at -40 and 105 C moved by 0.21 ps because the coarser scout step moved band 0's
   period by 0.06%. That resized every ring run's span and step (16.69 against 16.68 ps at
   mid-window), and the window runs' ctrl moved by 0.1 mV (0.9458 against 0.9457 V at
   -40 C).

   Two further cuts were tried and not kept:

   * The -40 and 105 C pump runs without the calibration pulses and their recovery cycles
     (49 cycles instead of 57), since only the sequencer's trim search reads the gains and
     the drift case takes its trim from 27 C. Bit 1's pair then no longer followed the
     recovery from the down pulse, and its slope at -40 C read 0.60 against 0.38 mV/ns. The
     drift bandwidths at -40 C read 10.86 and 9.72 MHz at N = 4 and 8 against 10.73 and
     9.60 MHz with the pulses (model bench, tt, schematic, signoff sim stopped after the
     -40 C set), so the pulses stay.
   * A 250 ps largest step between compares, with two 2.8 GHz sines in quadrature on a
     separate pair of 1 pF capacitors switched on from 1 ns before to 3.5 ns after each
     reference edge, which holds the step near 45 ps there. The 27 C run held 12,970 time
     points but took 126 s against 107.5 s for the 50 ps run earlier on the same machine,
     and its figures moved about as far as with the 45 ps step (``overlap_ps`` 13.28, slope
     at code 16 11.90 mV/ns; ngspice outside signoff).

   At ss (1.71 V, 105 C) the bench took 657 s against 766 s for the state before, and at ff
   (1.89 V, -40 C) 802 s against 1021 s (model bench, ss and ff, schematic, signoff sim
   outside CI). Neither pair ran side by side, and the ff run of the state before met a more
   loaded machine (its window runs took 85 to 87 s against 50 to 54 s), so these pairs hold
   the change in load as well. The ss bandwidths at N = 4 to 8 read 8.80, 8.85, 9.02, 7.21
   and 8.31 MHz against 8.74, 8.80, 8.97, 7.21 and 8.29 MHz. At ff they read 5.67, 6.63,
   6.24, 5.16 and 5.96 MHz against 5.70, 6.67, 6.28, 5.19 and 5.99 MHz with the same trims,
   and the drift case gives 3.71 to 11.75 MHz against 3.70 to 11.84 MHz. The ff pump figures
   move by no more than at tt (``overlap_ps`` -12.69 against -13.13 ps at -40 C, ``dn_ratio``
   1.060 against 1.057 at 27 C), and the sampler thresholds read as before.

   The ss drift case moved. With the trim made at 27 C the sequencer now sets code 15 at
   N = 4 against 16 before, and the drift bandwidths fall to 4.94 and 5.35 MHz at -40 and
   105 C against 7.51 and 6.82 MHz (K 0.256 against 0.356 at -40 C). The ss pump at 27 C
   reads ``dn_ratio`` 0.770 against 0.794 and a cal_dn gain of 2.056 against 2.010, and the
   trim search reads the calibration gains. The same ss deck at 27 C with 14 warm-up
   cycles, at this state's level of 0.8295 V against 0.8294 V before, read 0.802 and 1.988
   (ngspice outside signoff), so a level 0.1 mV higher moves the gain by 1.1% and the
   shorter warm-up by 3.4%. Codes 1 to 8 together give 0.82 of code 16's slope at ss and
   27 C, so the search at N = 4 sits at the major carry, where a small change in the gains
   moves K by a quarter. In both states the sequencer set cal_fail at N = 8 with the trim
   made at 27 C, so the ss drift case holds the two N = 4 cases only.

   The bench still takes more than its 8 minutes at tt. The pump runs are 258 s, the window
   runs 133 s and the ring runs 136 s of it.

KLU in the offset and edge mux decks
   ngspice's KLU solver in place of Sparse 1.3 gave the same figures to every printed digit
   in the offset bench's nominal runs at tt, ss and ff and in the edge mux bench at tt, ss and
   ff, and took 20 to 35% less CPU in the offset runs (23.2 against 35.6 s at tt, 28.5
   against 35.8 s at ss, 36.3 against 51.3 s at ff, each pair run side by side) and 6 to 14%
   less in the edge mux bench (267 against 311 s at tt; schematic, signoff sim outside CI).
   The pump bench's level decks and a buffer sample took the same time with either solver,
   because their circuits are small, so they keep Sparse.

Loop bench solver
~~~~~~~~~~~~~~~~~

The loop deck now solves with KLU (``.options klu``) in place of Sparse 1.3, which ngspice-45
uses unless a deck asks for KLU. Almost every time point of the loop run sits at the 20 ps
cap (51 to 53 points a nanosecond at tt before and after closure), so the run's CPU follows
the cost of a point, and KLU makes each point cheaper. The solver changes no model and no
tolerance, and the time step is still set by the cap. On the first 163.5 ns of the tt deck
(six cycles after closure, outside signoff) both solvers took the same 8437 time points, the
compare errors agreed within 0.01 ps, and the run took 140 s of CPU against 228 s.

The bench also reads the band, trim and preset from the N = 8 record of its settled lock run,
where it ran the same lock case a second time before. The model's parameters and the lock
run are the same, so the state is the same (band 2, trim 23, 0.91102 V at tt, band 0, trim 31,
0.82097 V at ss, band 4, trim 13, 0.89402 V at ff in every run below).

The runs below are one ``signoff sim -j 1`` run each (loop bench, schematic, 50 cycles, step
at cycle 20). The before runs are the state of the branch before the change, the after runs
this state, and each pair ran on the shared machine at different times.

.. list-table:: Loop bench before (Sparse) and after (KLU), schematic, N = 8
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``final_error_ps``
     - -1.97
     - -2.02
     - -2.44
     - -2.44
     - 2.46
     - 2.73
   * - ``phase_error_ps``
     - 8.374
     - 8.421
     - 9.224
     - 9.224
     - 3.513
     - 3.177
   * - ``spur_dbc``
     - -42.61
     - -42.56
     - -43.07
     - -43.07
     - -49.75
     - -50.28
   * - ``power_mw``
     - 4.318
     - 4.318
     - 3.450
     - 3.450
     - 5.119
     - 5.119
   * - ``k_transistor``, ``k_model``
     - 0.338, 0.182
     - 0.338, 0.182
     - none
     - none
     - 0.342, 0.302
     - 0.350, 0.302
   * - ``settle_error_pct``
     - 52.07
     - 51.99
     - none, 81% explained
     - none, 81% explained
     - 18.14
     - 20.75
   * - ``loop_cpu_s``
     - 775
     - 491
     - 724
     - 590
     - 996
     - 577
   * - ``bench_cpu_s``
     - 1018
     - 720
     - 952
     - 844
     - 1335
     - 938

At ss every compare error of the two runs agrees within 0.0001 ps, so every figure is the same.
At tt the compare errors agree exactly up to window 9. From window 10 on they differ by up to
0.15 ps before the step and up to 0.74 ps in the locked windows after it. The time axes of the
two tt runs part at 83.8 ns, still in the free settling, where one step of the run falls
differently by round-off. In the locked tail the before run's compare errors scatter from
-2.35 to -1.61 ps about their mean (-2.02 to -1.93 ps after), so the new differences are of the
size of the run's own cycle-to-cycle scatter at the 20 ps cap. The phase error moves by
0.05 ps, the spur by 0.04 dB and settle_error_pct by 0.07 points, which you should read as the
numerical error of the run.

At ff the compare errors agree within 0.01 ps up to window 13 and then differ by up to 0.41 ps
before the step and up to 1.14 ps in the 20 windows after it, against a scatter of 2.01 to
4.18 ps over the before run's locked tail. The settle fit takes its K from the six to eight
error changes in which the step shows, so a difference of 1 ps there moves K from 0.342 to
0.350, the transistors' tau from 21.6 to 20.9 ns and settle_error_pct from 18.14% to 20.75%,
across the row's 20%. The model's side (K 0.302, tau 26.4 ns) is the same in both runs. The
row is therefore met at ff with Sparse and missed with KLU on the same circuit, so you should
not read the ff figure as a margin on either side of the limit (see also Finer time step).

Finer time step
   The solvers' differences are small against the 20 ps cap's own error. The KLU decks of the
   tt and ff runs above were run again in ngspice alone with a 10 ps cap (about 61,000 time
   points against 31,400, 1130 and 1175 s of CPU, outside signoff) and judged by the bench's
   own figures and transistor fit against the same model.

   .. list-table:: Closed loop at 20 and 10 ps, KLU, schematic, N = 8
      :header-rows: 1

      * - Figure
        - tt, 20 ps
        - tt, 10 ps
        - ff, 20 ps
        - ff, 10 ps
      * - ``final_error_ps``
        - -2.02
        - -6.82
        - 2.73
        - 1.79
      * - ``phase_error_ps``
        - 8.42
        - 13.31
        - 3.18
        - 4.09
      * - ``spur_dbc``
        - -42.56
        - -39.13
        - -50.28
        - -49.27
      * - ``k_transistor``
        - 0.338
        - 0.289
        - 0.350
        - 0.338
      * - ``settle_error_pct``
        - 51.99
        - 41.13
        - 20.75
        - 15.69

   The first compares after the restart read 11 to 12 ps lower with the finer step at both
   corners, and at tt every later compare reads 1 to 8 ps lower. At tt the phase error at
   10 ps is above the 10 ps of phase_error_stretch, which the bench at 20 ps meets. The run at 20 ps is
   therefore not converged in its step, and the loop's figures carry an error of several ps
   from it. No run at 5 ps was made, so the 10 ps figures are not known to be converged either.
   The bench keeps its 20 ps cap, because a 10 ps cap doubles the closed loop's CPU.

The closed loop took 37% less CPU at tt, 19% less at ss and 42% less at ff. The machine's load
changed between runs. The bench's unchanged ring, window and pump runs took 238 s in the ss
KLU run against 210 s in the Sparse run, and 344 s against 318 s at ff. The bench now takes
720, 844 and 938 s at tt, ss and ff, so tt and ss are within the 15 minutes and ff is 38 s
over it. The ring, window and pump runs that the bench takes from
the model bench still use Sparse, about 225 s of ngspice CPU at tt. Those decks are the model
bench's own and were not changed here.

Shorter free settling tried
   A run of the loop deck at ss (KLU, 20 ns of free settling in place of 100 ns, six cycles,
   outside signoff) read the first compares after the restart as -119.2, -131.9, -114.2,
   -98.8 and -84.7 ps against -143.2, -148.7, -125.0, -106.6 and -90.1 ps. ctrl and the pump
   node, averaged over 5 ns, are flat within 0.02 mV from 15 ns on at tt and ss, and the
   pump's dummy within 0.05 mV from 16 ns at ss. The free ring's period is not. It falls from
   1233.8 ps (10 to 15 ns) to 1229.9 ps (95 to 100 ns) at ss and from 1254.4 to 1252.7 ps at
   tt, still falling at closure (loop bench waveforms, tt and ss, schematic). Over the same
   time the far plates of band 0's switched capacitors, whose switches are off, charge from
   0.26 V at 5 ns to 0.44 V at 60 ns at ss (loop deck, ss, 100 ns of free settling, outside
   signoff), as the ring's period falls. The off switches' drain junctions then see a
   larger reverse bias and load the ring less, which would explain the fall, but this was
   not tested further. The 100 ns stays, because a shorter settling changes the ring the
   loop closes on. An ``.ic`` on those plates would not help either, because they have not
   settled at 100 ns, so no level copies the present start.

Clean-clone run on 6eafa60
   The clean-clone run of ``.ci/run`` on commit 6eafa60 (8 cores) took 1835 s: 1635 s for
   the spec rows, 189 s for the planted faults and the rest for the install and the tests.
   signoff hands its runs to the cores in the order of the rows, and the spec rows' runs
   summed to 12,997 s over their 1635 s span, so the cores were busy for all but about 0.6%
   of it. The loop runs were the longest, and they start with the first rows. The table gives
   each bench's runs in that run as the span of each run's files, which is its CPU within the
   load of a full machine (about a quarter more than the ``signoff sim`` figures above).

   .. list-table:: Bench time in the clean-clone run on 6eafa60
      :header-rows: 1

      * - Bench
        - Runs
        - Sum of runs
        - Longest run
      * - loop
        - 3
        - 3121 s
        - 1108 s (ff)
      * - model
        - 3
        - 2346 s
        - 817 s
      * - buffer
        - 60
        - 1333 s
        - 31 s
      * - offset
        - 63
        - 1292 s
        - 40 s
      * - ring
        - 3
        - 986 s
        - 356 s
      * - edge mux
        - 3
        - 845 s
        - 292 s
      * - pump
        - 23
        - 768 s
        - 56 s
      * - empty
        - 3
        - 571 s
        - 205 s
      * - PFD
        - 3
        - 493 s
        - 171 s
      * - counter
        - 3
        - 480 s
        - 178 s
      * - filter
        - 3
        - 379 s
        - 131 s
      * - lock
        - 3
        - 313 s
        - 114 s
      * - logic
        - 1
        - 69 s
        - 69 s

   Each planted fault reruns its row's bench in a copy of the project, on two cores, after
   the spec rows. In the same run they took:

   .. list-table:: Planted faults in the clean-clone run on 6eafa60
      :header-rows: 1

      * - Fault
        - Bench and row
        - Runs
      * - logic_watchdog_domain
        - logic bench, ``logic_bench``
        - 45 s, no corners
      * - lock_sampler_late_input
        - lock sampler bench, ``lock_threshold_max``
        - 100, 83 and 105 s at tt, ss and ff
      * - pump_trim_legs_swapped
        - pump bench nominal, ``pump_trim_law``
        - 57, 56 and 55 s at tt, ss and ff

   The lock fault's three runs on two cores set the faults' 189 s. All three faults were
   caught.

Replica spread under mismatch
   The offset bench prints ``replica_ps``, nat's rise less x0's rise in the ring's free
   cycles, in every sample. A stretch row, offset_replica_mismatch, now prints its sigma over
   the 20 samples at each corner against 1 ps, a third of the replica row's 3 ps. It reads
   2.57, 2.71 and 2.15 ps at tt, ss and ff (offset bench, schematic, ``signoff sim`` of all
   samples after the clean-clone run on 6eafa60, whose offset_mismatch sigmas of 11.40, 13.53
   and 9.10 ps it repeats). The replica's spread is about a fifth of the zero-net-charge
   offset's, so most of offset_mismatch lies in the detector and the pump.

