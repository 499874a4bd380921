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
