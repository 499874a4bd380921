Design notes
============

capstrobe's loop trims a five-stage current-starved ring whose edge multiplexer replaces one
ring edge a frame with the reference edge. The detector compares the injected x0 rise with the
rise of ``nat``, a replica of the mux's output stage, and a sample-reset filter passes the
pump's charge to ctrl once a reference cycle. These notes give each design failure with its
cause, its fix and the run that shows it, then the phase-error budget and the CI time. A run is
named by its bench, its corner and its netlists. Every run is on schematics with estimated wire
loads, since no layout is extracted yet. "Scratch" marks a run of a bench's own deck with a
trial netlist, outside signoff.

Loop bring-up
-------------

The loop was first closed with every block replaced by a behavioural stand-in, and the blocks
were then swapped for their transistor netlists. The stand-ins are bench files only and never
appear in the signed-off decks. The loop bench prints ``behavioural_blocks``, and a project row
holds it at zero. The failures that the swaps exposed are the first notes below.

Failures and fixes
------------------

Stand-in ring timing quantised
   With a 20 ps largest step the stand-in loop limit-cycled by 50 to 100 ps, because the
   stand-in stages are step functions whose edges the step control never sees. The stand-in
   deck runs at 2 ps. The transistor loop's step is under Time-step convergence.

Ring started before the reference
   The edge mux's release timer is level sensitive, so at time zero its operating point had
   already timed out and the ring ran at once. The loop bench now starts from closure, with
   the ring stopped in its window by ``close`` (Closed loop).

Restart edge left UP set
   The restart edge has no ring edge to pair with, so the detector latched UP for a whole
   frame. ``loop_en`` and the counter's ``rst_n`` are held low until the restart edge has
   passed, as the sequencer does at closure.

Counter reset released on the restart edge at ss
   At ss (N = 8, band 0, trim 31) the first compare read -1399 ps against the model's +148 ps,
   because ``rst_n``, released 0.7 ns after the reference edge, reached the flops as their clock
   rose and the first window opened after the sixth ring edge instead of the seventh (loop
   bench, ss, schematic). A flop on the inverted clock now retimes the release to the first clock
   fall after ``rst_n`` rises, and a scratch deck of the counter at ss, 105 C and 1.71 V counted
   right for releases from 0.5 ns before to 0.35 ns after the restart edge. The flops' clear
   comes straight from the reset, because a clear from the retiming flop's slave node left two
   Gray samples mid-rail after a reset at ff. The counter bench counts without an error at tt,
   ss and ff (1.55, 1.17 and 2.08 GHz).

Window opening late in fb's high half at ss
   The window opens only once fb is high, and at ss sel followed fb's rise by 0.40 ns with fb
   falling 0.19 ns later, so the reference, already high, was injected as the window opened and
   the blind compare slowed the ring until windows ran empty (loop bench, ss, schematic). Of
   three set-path sizings run first, the two that locked ss failed the edge mux bench's tt
   closure-timeout case, and the third left ss unlocked. The kept change adds to the last a keep
   stack of 2.5 um nfets, so that a set pulse cut short by fb falling still latches. Every edge
   mux row met before is met, the tt closure timeout reads 10.9 ns, and the ss release stretch
   grows from 1.59 to 1.67 ns.

Blind start at ss, cleared
   With the quarter-step preset margin and the model's set delay the transistor ring at ss
   still started 289 ps late and its first 27 windows opened with the reference high, because
   the model's load ratio came from a window run in band 1 at 1.045 V while the loop runs band
   0 near 0.80 V (Edge model, Window run in another band than the loop's). With the window run
   in band 0 the load ratio reads 1.057, the preset is 0.818 V and the model puts the first
   compare at -183.9 ps. The transistor ring then runs at 1232 to 1233 ps, about 1.2% slower
   than the model's 1218 ps, but every one of the 100 windows opens before its reference
   (loop bench, ss, schematic). The 1.2% stays open as model_window_open.

Preset from the free-running curve
   A preset from the ring bench's free-running curve put 800 MHz at 0.881 V at tt where the
   loop settled near 0.845 V, so the first compare read about -360 ps instead of about
   -190 ps. The ring in the loop runs about 2% faster at the same ctrl, with injection and its
   real loads, so the edge model is fitted to the ring as it runs in the loop.

Block design
------------

These notes come from the first cuts of each block, in its own bench at tt, ss and ff.

Ring
   The first stages were far too slow for 10 fF wire loads, so their widths were raised
   about four times. The low-Vt starve device barely conducted below 0.6 V and the relative
   gain peaked 34 times across the window, so it was made wide with a poly degeneration
   resistor and a smaller fixed leg. pbias ran out of headroom at the window top until the
   diode was widened and the pmos starve device set at 16 to 1. The ctrl-to-pbias mirror is
   low-Vt to track the starve device, with one leg inside each delay stage.

Edge mux
   An early reference injected a low pulse on x0 too short to cross the ring, so fb never fell
   and sel never reset. The release timer now also runs while x0 is high with sel set. The
   reference path pulled x0 up through one pfet against the fb path's two-high stack, which
   made the injected edge 124 ps early at 400 MHz, so the reference path has a matching stack
   gated by the latch.

Select counter
   The first netlist failed at 1.3 GHz at tt, and N = 5 glitched at ff through an XOR of
   next-state bits. The terminal count is registered one cycle ahead and the next Gray state
   is computed directly from the binary index.

PFD
   A detector of NAND flops had a 340 ps reset loop at tt, so it has a three-stage loop on
   lightly loaded nodes. A latched clock gate removed up to 38 ps of offset at ss from a UP
   state still falling when a short refp_n pulse ended. The output NANDs are driven from the
   state node, because a late output still rising at reset gave 15% gain error. The set and
   clear paths share one foot device that only the reset opens, because a late state still
   pulling down while it was cleared gave -5 ps at ±100 ps offsets. The arm keeper is 2 um long,
   because a stronger one held the arm node at 0.4 V at ff, and the clock-gate pmos is 4 um,
   because at 3 um a 100 ps refp_n pulse failed at ss and -40 °C. The kit's poly resistors
   showed no usable temperature coefficient in ngspice, so the reset loop's corner spread (1.67
   from ss to ff) was met by centring low-ratio stages.

Clock buffer
   A balanced chain read 45.1% duty at tt, because ring node x2 rises more slowly than it
   falls and sits at 44 to 47%. The first stage has a weak pull-up and the second a weak
   pull-down, which delay the falling path by 66 to 78 ps, and the output pmos is three times
   the nmos. Small first stages gave a mismatch sigma of 0.45 to 0.55%, so they were scaled up
   1.5 times (sigma 0.25 to 0.32%). In one ss sample the window latch powered up set and the
   ring never started, so the buffer bench starts the free ring with win_rst held high. A stop
   time of 51.9428 ns ended in "timestep too small", so stop times are rounded up to 0.1 ns.

Charge pump and bias
   The held pump source rang under trap integration and gave a false 6 fC, so the pump decks
   use ``xmu=0.45``. The first start-up leg could not tell the zero-current state from the
   running one at ss and -40 °C, so it compares a copy of the bias current against a poly
   resistor. The replica loop needs 16 uA tails and a 4 pF dummy to keep mismatch samples
   within 2%.

Loop filter
   Dummies that switched with the share switch split its charge between Cp and Cc by a few ps
   of skew, which left 0.5 to 1.2 fC at the window ends. A fine switch that opens after the
   main one, with its own late dummies, brings it to 0.09 to 0.18 fC. At ss and -40 °C the
   regular-Vt share switch barely conducted at mid-window (about 40 uS near 0.95 V) and left
   27.6% of a step unshared, so every share switch, fine switch and dummy sits in a well tied
   to the pump node, and the share pair is 18 and 36 um wide (about 1 mS there). The ctrl-side
   dummies first sat in ctrl-tied wells and injected 3.96 fC, so they moved into the pump
   wells too. The share delay reached 2.35 ns at ss and -40 °C with a resistor and MIM timer,
   so its capacitor is an nfet gate, which gives 1.13 to 1.90 ns over the corners and
   crossings.

Logic
-----

The logic bench runs the RTL in Icarus against the edge model at its nominal figures, so no
corner or netlist applies to the figures of this section unless a note names the model bench.

Ring-cycle count
   Counting only clk_div's rising edges, which trail the ring by the counter's delay, read the
   gain counts at N = 8 as 2156 and 2226 against the model's 2109 and 2195, a tie between two
   multiples of 16. Both clk_div edges are counted, and the gain count reads 86 against 86.0.

Reference lost during closure
   The counter is held in reset from the CLOSE edge to the restart edge, so with the reference
   stopped in between clk_div stopped too and the watchdog never set ref_lost. A guard on pclk
   lets the counter reset go after 64 bus cycles, and ref_lost is set 1.4 us into the stop. The
   guard needs pclk to run.

First frames after closure
   The counter's first frame after its reset is N + 2 cycles long at N = 4 and 5 and N + 1 at
   N = 6 and 7, so a compare on 4 cycles after the restart read -1.16 ns at N = 5 and -1.04 ns
   at N = 7. loop_en waits 8 cycles, and the first errors are 272, -245, -74, -115 and 6 ps at
   N = 4 to 8. A detector for a ring count of exactly N fired at N = 7 before any window had
   injected, because a free ring within 2% of its target also counts N cycles a period.

One missing reference edge
   At N = 8 the ring does not take the reference back after one missing edge. Six windows in
   a row were empty, lock cleared after four flagged cycles and the sequence restarted, and the
   loop locked again 11 us after the edge without ref_lost. The cause is the release delay
   (Edge model, Reference already high when the window opens), and the case stays open as
   missing_edge_relock.

Locked pin after the reference returns
   The lock flag cleared only once the restart left TRACK, two reference edges after the
   acknowledge that lets ref_lost fall, so the pin read the stale lock for a clk_div cycle: with
   the reference returned 2.5 to 7.5 ns off its grid the row lock_after_loss read 24.48 ns
   (logic bench). The flag now clears on the acknowledging edge and ref_lost waits for it to
   cross; the row reads 0 ns.

Counter reset at the restart edge
   The counter reset ends on the restart edge's clock-to-output delay. In the logic bench at
   N = 8 a delay of 0.05 ns lost the first window and 1.5 ns the first four, yet both locked
   at the same time as 0.4 and 1.0 ns, because the compare starts 8 cycles after the restart.
   The model's counter now runs from the first x0 fall after ``rst_n`` rises, as the circuit does
   (Failures and fixes, Counter reset released on the restart edge at ss).

Preset toward the fast side
   The preset took the pulse count nearest the frequency error, so it left the ring up to half
   a step late as often as early, and a ring later than the window's lead over fb (about 0.3 ns
   at ss) is compared blind. The trim block takes the nearest count that reaches the error plus
   a quarter step when speeding up, or stays under the error less a quarter step when slowing
   down, so the ring is left a quarter to one and a quarter steps fast. At N = 4 a step is about
   5.7% at the calibrated K of 0.23, about 575 ps of compare error, so the widest lead of about
   720 ps stays inside the edge mux bench's 0.8 ns late-reference case. Against the fitted model
   the first compares at N = 4 read -597 ps at tt, -23 ps at ss and -160 ps at ff, and the
   latest over N = 4 to 8 is +72 ps (N = 7 at ss; model bench, schematic). The logic bench's
   preset_direction case reads leads of 1.05 and 0.55 steps and first compares of -274 and
   -155 ps with the reference 1.5% fast and 3% slow, and all 15 cases pass. A first version gave
   a ring already fast by less than a quarter step the 15 pulses meant for a ring too slow to
   reach, which at ff (N = 7, band 6) drove ctrl to 0.33 V and the first compare to +3.9 ns
   (model bench, ff, schematic). Such a ring now takes no pulse.

Pump and bias
-------------

Every figure in this section is from the pump bench or a scratch run of its decks, on the
schematic.

Unit current with a temperature coefficient
   The beta multiplier gave 3.93 to 4.05 uA a unit at tt, ss and ff, nearly flat with
   temperature, while the ring's relative gain at the 800 MHz lock point rises from 0.29 to
   0.63 /V at ss (0.41 to 0.67 at tt, 0.55 to 0.66 at ff, ring bench band curves at -40 and
   105 C). The bias is now a threshold reference, a weak-inversion nfet's gate voltage across
   a poly resistor in series with a triode nfet. It gives 3.89, 2.76 and 1.82 uA at -40, 27
   and 105 C at tt (ratio 0.468) and 3.20, 2.31 and 1.56 uA at ss (ratio 0.487). The output is
   scaled to 0.7 so that codes 8 to 31 reach K = 0.30 at every corner and temperature, with
   Cp + Cc of 906, 802 and 705 fF at ss, tt and ff. At a fixed code K moves by +6% from -40 to
   105 C at ss and by -24% at tt, but by -47% at ff, where the ring's gain rises only 1.2
   times (pump_trim_drift).

Triode gate on the loop node
   With the triode nfet's gate on n1 its resistance fell with the loop's own current, and the
   reference had a second operating point (0.28 uA a unit in the transient at tt). The gate
   sits on vdd.

Reference start-up relaxing
   With 50 fF on n1 the reference relaxed through the start-up leg after the supply ramp at tt
   and at ff and 105 C, swinging between 0.6 and 42 uA, because the weak-inversion nfet puts
   about 3 pF on vx. A 1.25 pF capacitor on n1 makes n1 the dominant pole, and the bias starts
   at tt, ss and ff at -40, 27 and 105 C.

Recovery from a railed pump node
   After an 11 ns DN pulse of an early window in the loop bench at tt the pump node sat at 0 V,
   and for about 100 ns each 386 ps UP pulse moved ctrl by about 1 mV instead of about 12 mV. An
   ideal clamp on the replica amplifier's pump input left the recovery at 56 ns (scratch, tt),
   and a diode feed four times larger gave 46 ns. The pump now has a window detector (taps at
   0.22 and 0.78 of vdd), and outside the window the amplifier's input is switched to a tap at
   the window middle, so the dummy rests where hold brings the node back. The detector raises
   the idle pump's load on its node from 38 to 55 fF at tt. At ss the recovery read 56 ns,
   because the amplifier winds vbn up while it follows the node for about 3.5 ns before the
   detector trips. Switching the input to the dummy instead gave 46 ns at ss and 26 ns at ff,
   and a 1.5 times larger amplifier current made the replica loop ring at ss (scratch). The
   present figures are under Charge pump overlap and recovery, Middle tap speed.

Window detector taps
   With the taps on short xhigh_po segments, 2 of 13 mismatch samples at tt held the replica
   input at -0.93 V after the operating point, the resistor model's voltage term overflowing in
   gmin stepping. The string is high_po, whose model has no voltage term.

Overlap charge
   At tt, code 31 and 1.05 V a 150 ps overlap put 19.7 fC through the up switches and 17.2 fC
   through the down switches, against 17.8 fC for 150 ps, so the pulses acted 15 ps longer and
   6 ps shorter than their inputs (scratch). The charge stored on cu near the gate drives'
   crossing goes to whichever side turns on next. The first attempt at the overlap row is
   recorded under Charge pump overlap and recovery, Overlap attempts.

Replica loop ringing at ss and -40 C
   At the ss and -40 C crossing the replica loop rings after a railed node with a period of
   about 40 ns, so the pump bench fails there. A poly resistor of about 2.8 kohm in series with
   the dummy capacitor damped it (36 ns, scratch) but left the net current drifting by about 3%
   of I_cp at tt, so it was not adopted. This stays open as pump_ss_cold.

Select counter Gray count
   Four Gray flops and a parity flop step once every ring cycle, so one bit changes at each
   edge, the wrap from 1000 to 0000 included. With these five flops clocked two inverters
   after ckp, the counter bench found 138 wrong Gray values at ss and 181 at ff, because the
   release fell inside the later group's clock edge. Every flop takes the same two phases, and
   xck2 went from 2.5/1.25 um to 3.5/1.75 um. A chain with ckp two stages and ckn three stages
   after clk gained only 7 ps and drew 13% more power, so it was not kept (counter bench,
   schematic).

Counter bench clock
   The bench took its clock from the corner's name (1.75 GHz at ff), so at ff, 105 °C and
   1.71 V it ran above the ring's top. It now clocks the counter at 1.1 times the free ring's
   rate in band 0 at 1.25 V at its own conditions. At that crossing the ring tops out at
   1305 MHz and the counter counts without an error at 1435 MHz (counter bench, schematic).

Counter at the wider band plan
   With the ring topping out at 1912 MHz at ff, the bench clocks the counter at 2.10 GHz there,
   and it counted 37 errors (25 at tt and 39 at ss). arm fell 215 ps after the clock edge
   against 190 ps allowed, and at setting 5 index flop b0 settled 317 ps after the edge. The
   index flops drive their outputs through inverters, and arm falls two gates after the clock
   through a stop gate enabled once a frame. The bench gives no error at tt, ss and ff, with arm
   falling 191, 251 and 145 ps after the edge (counter bench, schematic).

Clock buffer at 400 MHz
   The duty is judged at 400 and 800 MHz in the band nearest each at mid-window, with 20
   mismatch samples a corner (buffer bench, schematic). At 400 MHz x2 sits at 45.5 to 46.7% and
   the output at 49.4 to 50.5%, against 49.7 to 51.6% at 800 MHz, so the buffer was left as it
   was. With the start from win_rst and the ring with split starve devices, two samples read
   50.2 to 50.8% at tt and 50.6 to 51.6% at ss, because x2 sits about 1% higher.

Edge model
----------

The model bench fits the edge model to ngspice runs of the schematics at its own corner, then
runs the RTL sequencer against it. A figure names its corner, and a figure from the model's
nominal figures (the logic bench's set) says so.

Reference already high when the window opens
   With one reference edge missing at N = 8, the release lets the ring run on 1.2 ns late,
   more than half a ring period at 800 MHz, so the next reference is already high when the
   window opens. The latch's set term then holds sel against the release, and UP stays high
   until the reference falls. In the model at its nominal figures that compare reads 5.0 ns
   and ctrl steps by about 0.24 V. The release delay must stay under half a ring period at the
   top band, or a reference already high as the window opens must not raise UP. The case stays
   open (missing_edge_relock).

Operating point of the detector and pump run
   A poly resistor's expression in the filter overflowed in gmin stepping and ngspice's
   transient operating point left ctrl near the rail, so the pump slopes came out negative.
   ``rshunt`` of 1 Tohm gives every node a path to ground (model bench, tt, schematic).

Ring period taken before the mirror settled
   The window run took the period from the first 8 ns after an all-zero start (1263 ps against
   1181 ps) and read a mux skew of -245 ps (model bench, tt, schematic). The period comes from
   the middle of each injected frame, the curve points run in order of ctrl and wait 8 ns after
   each step, and a curve whose period does not fall with ctrl fails the bench. Each frame is
   taken from its injected edge to the eighth fb fall after it, because with the reference
   period 5% off the loop's loads only the closure's frame had injected.

Compare charge against compare error
   The model takes the pump's ctrl step per compare as a table of 13 errors from -300 to
   300 ps at code 16. With an earlier pump netlist the table crossed zero 29 to 41 ps from the
   reference at tt, so the lock sampler flagged the settled loop and N = 7 never held lock. With
   earlier netlists of the pump and detector one calibration pulse moved ctrl by 0.37 to 0.42
   (up) of what the compare slope predicts at tt, and the bandwidth after trim came out 13 to
   22 MHz (model bench, tt, schematic, in both cases). Both came from the run itself (Fine
   switch lag in a false operating point, Pump run start-up, Calibration pulse after a trim
   change). The model carries the measured calibration ratio for each direction.

Band search at the corners
   At ff the slowest band at mid-window lay above 400 and 500 MHz, so the search set cal_fail
   at N = 4 and 5, and at ss the fastest band ran 705 MHz, so N = 7 and 8 failed the same way
   (model bench, schematic). The bands spanned 2.67 times where about 3.7 is needed. The bank's
   fixed load went from about 16 to 4 fF, its switches from 0.8 to 0.6 um a unit and its unit
   capacitor from about 10 to 17 fF, each side sized so that the bits are binary with the
   capacitor's edge term counted. The ring bench's search_bracket_margin row then read 39.1% at
   tt, 3.2% at ss and 2.5% at ff, and the top of band 0 at 1.25 V rose at ff from 1637 to
   1912 MHz (ring bench, schematic). The present figures are under Ring and band banks.

Ring's control input in the detector and pump run
   Each delay stage filters ctrl through about 5 kohm into 400 fF, so 1.6 pF sits behind the
   resistors against Cc's 0.6 pF. Without that load the model gave K = 0.494 where the
   transistor loop gave 0.163 at tt (loop bench, tt, schematic). The pump run and the loop
   bench's pump step hang four stopped delay stages on ctrl, and the compare slope at code 16
   falls from 34.9 to 11.7 mV/ns at tt (18.1 to 6.3 at ss, 60 to 20 at ff). The filter and
   empty-window benches still load ctrl with the starve gates alone (filter_bench_ring_load).

Fine switch lag in a false operating point
   The operating point put the filter's lag_ramp at -1.05e9 V, because the xhigh_po body
   resistance carries a voltage term that turns negative above about 150 V (model bench, tt,
   schematic). The fine switch then opened with the share switch and the compare steps
   scattered by about 2 mV. R4 and R5 are high_po, and Cp sits within 0.3 mV of ctrl after a
   SHARE. R4 is about 50 kohm, which gives an injection of 0.093, 0.222 and 0.232 fC at tt, ss
   and ff and a 0.96 mV empty-window move at ss (filter and empty-window benches, schematic).

Pump run start-up
   The compares at 150 and 300 ps fell while the replica loop was still bringing the 4 pF
   dummy to the pump node, and each shared the dummy's offset of up to 49 mV onto Cp. That gave
   a down to up slope ratio of 0.32 at tt and 0.07 at ss. With 14 warm-up cycles at zero error
   the ratio read 0.99 at tt, 1.08 at ss and 1.04 at ff. The warm-up is now 4 cycles (CI time,
   Model bench time).

Calibration pulse after a trim change
   A calibration pulse one reference cycle after a change of trim code delivered about half
   the predicted charge (0.52 up at tt), because a leg switched on shares its gate charge with
   the bias line. The pump run gives each new code three cycles before it is measured, and the
   down pulse waits five cycles after the up pulse, because the replica loop holds the down
   current low for about 10 ns after a large step. The ratios read 1.005 (up) and 1.085 (down)
   at tt, 1.04 and 1.01 at ss, and 1.02 and 1.21 at ff.

Ring curves between measured points
   Straight segments between five control points stepped the gain at mid-window, and at N = 8
   the bandwidth came out 22 MHz (model bench, tt, schematic). The curves have seven points,
   two of them 0.1 V either side of mid-window, joined by a monotone cubic, and the same case
   gives 12.2 MHz.

Calibrated gain against the loop's gain
   The loop's K from the step response was 1.3 times the gain count's at tt for N = 4 to 7 and
   1.65 times at N = 8 (model bench, schematic), because a compare moves ctrl by 45 mV/ns within
   65 ps at tt but by 35 mV/ns over 300 ps, the calibration pulse sees the larger-signal figure,
   and it lifts ctrl 44 to 102 mV above mid-window. The logic aims at a calibrated K of 0.23.

Bandwidth at ss, not met
   The bandwidth after trim was tried three times against the 4 to 10 MHz rows (model bench,
   schematic).

   1. K = 0.30 as the target with the pump run as it was: no N at tt gave a step response that
      the recurrence explains.
   2. The pump run repaired, a target of 0.21 and codes from 4: 4.3 to 7.7 MHz at tt, 6.8 to
      7.2 MHz at ss and 5.6 to 7.0 MHz at ff, with N = 7 and 8 at ss and N = 4 and 5 at ff not
      locking, because the search could not bracket them.
   3. The wider band bank, the ring's control input in the pump run and a target of 0.23: every
      N locks at every corner in 10.3 to 11.1 us, with 4.95 to 6.73 MHz at tt and 6.36 to
      7.64 MHz at ff, but 3.06 to 4.94 MHz at ss.

   At ss the lock points of N = 5 and 6 sit 65 to 85 mV above vcal_mid, where the ring's gain
   is about a quarter lower than where the gain pulse measures it, and at N = 7 and 8 the trim
   stops at code 31. A flatter ring gain, or a gain pulse taken at the lock point, is what the
   rows need. The present figures stand in bandwidth_min.

Bandwidth over temperature, not met
   Earlier attempts were a flat beta-multiplier current and the threshold reference that the
   pump has now (Pump and bias). With a trim made at 27 C the bandwidth at tt read 6.29 and
   5.14 MHz at -40 C but 2.42 and 1.66 MHz at 105 C for N = 4 and 8 (model bench, tt,
   schematic). From 27 to 105 C the pump's compare slope falls 1.5 times by the bias's design,
   and the rest of the drop, about 1.6 to 1.75 times, comes with the ring's gain and the
   compare's small-signal charge at the hot lock point. With every temperature taken from its
   own runs, the tt range is 3.00 to 6.39 MHz and ff gives its first figures, 5.63 to
   13.14 MHz. At -40 C the pump's compare slope at code 16 reads 20.1 mV/ns against 14.5 mV/ns
   at 27 C, so codes 18 and 22 give K = 0.50 and 0.52. The present figures stand in
   bandwidth_drift_min and bandwidth_drift_max.

Window opening in the model
   The model opened the window at fb's rise. The window run reads the set delay from fb's rise
   to sel's rise (192 ps at tt, 285 ps at ss and 152 ps at ff), refp_n's fall to the injected x0
   rise (227, 281 and 186 ps) and fb's fall to x0's free rise (193, 221 and 169 ps) (model
   bench, schematic). The model's latch raises sel the set delay after arm and fb are both high,
   and with ``compare_edges`` set to ``x0/nat`` it compares the injected x0 rise with the
   replica's rise. The loop bench still reads its preset back as if the compare were fb's fall
   less refp_n's, which leaves out -9.3 ps at tt (compare_edges).

Window run in another band than the loop's
   At ss the window run took band 1 at 1.045 V, the band nearest 800 MHz on the free curves,
   while the search, which counts with the loop's loads, picks band 0 near 0.80 V, so the
   model's first compare of -68.5 ps met a ring 289 ps late (loop bench, ss, schematic). The
   window run takes the band that the search picks at the largest N.

Lock sampler under its smallest tried error
   At ff the drift case's 27 C lock runs never locked, because the sampler's fitted thresholds
   of 0 ps flagged every compare (model bench, ff, schematic). The pump run's sampler had
   flagged 25 ps, the smallest error tried, and the fit left out the zero-error compares. The
   fit counts those as clear and the run tries 10 ps as well, so the threshold reads 17.5 ps
   there and both lock runs lock. Every drift temperature takes its own window and pump runs.

Small compares in the compare-step table
   The 10 ps cycles in the compare-step table put a false kink near zero (steps of -0.14 and
   +0.32 mV at code 16 around -0.23 mV at zero error), the model's loop settled on it at about
   4 ps, and N = 6 to 8 fitted the recurrence to 88 to 89% only (model bench, tt, schematic).
   Without them the fit is 99.9%. The table leaves out errors under 20 ps other than zero.

Edge mux
--------

Every figure in this section is from the edge mux bench on the schematic unless a scratch deck
is named. "Old stages" marks figures from before the delay stages gained their ctrl filter.

Capture cases in the bands in use
   The bench ran the ring at (10 ns + offset) / N, so the 800 MHz case with the reference
   0.8 ns late needed 870 MHz, beyond band 0 at ss. The ring now runs at 10 ns / N in the bands
   used for 400 and 800 MHz, and the reference period is 10 ns less the offset. Every capture
   case injects once a window with no runt at tt, ss, ff and ss at -40 °C.

Latch reset and closure hold
   The window latch has a reset (``win_rst``) and a closure input (``close``), which acts like
   ``arm`` until the ring has stopped and stops the release timer. The first refp_n fall, or a
   timeout of about one reference period, ends the hold. With a poly resistor and nmos gate
   capacitor the timeout followed the resistor corner (11.5 ns at tt, 15.3 ns at ss and 8.7 ns
   at ff, scratch, old stages), so the timeout ramp uses the release timer's sensing, a pmos
   gate capacitor and a trip point near the nfet threshold.

refp_n released from x0
   refp_n rises from reset_n, one gate after x0 has risen with fb low. With the wider band bank
   the top band at ff runs at 1912 MHz, refp_n's lead fell to 76.7 ps, and x0's injected pulse
   peaked at 1.683 V, under 90% of the rail, so the closure restart counted a runt. The reset
   gate's nmos is low-Vt and 3.5 um, and the pmos that carries x0 to the rail once refp_n is
   high is 6 um. refp_n's lead over fb reads 159.5 ps at tt, 212.7 ps at ss and 119.4 ps at ff, and x0 peaks
   at 1.761 V at ff. An early reference holds refp_n low until fb has fallen, and its shorter
   lead is printed apart (``refp_lead_early_ps``).

Release stretch, not met at ss
   The ring runs on with a stretched cycle of 1.72 ns at ss against 1.5 ns allowed, 1.38 ns at
   tt and 1.12 ns at ff (mux_stretch and mux_runs_on). The late-reference case needs the
   release at ff at least about 1.06 ns after fb falls at 400 MHz, while the stretch limit
   holds it to about 1.65 ns at ss, and a scratch deck of the timer alone gave a ratio of 1.45
   from ss to ff with xhigh and high poly alike. Three changes were tried:

   * a 4.8 um release resistor (old stages): 1.467 ns at ss, but at ff the first window of the
     800 MHz late case took no injection (release 18 ps after the reference edge);
   * a weaker sensing pmos: the ss to ff ratio did not move;
   * faster release gates: 1.512 ns at ss, but at ff the first window of the 400 MHz late case
     took no injection (release 36 ps after the reference edge).

   The stretch grew from 1.59 to 1.67 ns with the stronger keep stack (Failures and fixes) and
   to 1.72 ns with the natural-edge replica's load.

Mux skew before the x0 compare
   The delay from refp_n to x0 less the delay from fb followed fb's band-dependent fall, 0.21 ps
   a ps (scratch, tt, 0.85 V, old stages). The bench read -35.4 and +16.1 ps at tt, -14.3 and
   +43.4 ps at ss and -51.2 and +5.3 ps at ff in the 400 and 800 MHz bands. A three-inversion
   output stage, a skewed single stage and a replica reference edge were tried and none held
   5 ps. In lock during the loop's bring-up x0 rose 124.5 ps after the sharp refp_n (38 ps fall)
   and 192 ps after the loaded fb (130 ps fall), and that skew appeared as static phase error. The
   detector now compares x0 with the natural-edge replica, and the mux's path skew
   (``path_skew_ps``) no longer enters the phase error.

Replica reference edge, not adopted
   refp_n from a copy of the last stage's starved pull-down and band bank held the skew within
   -4.6 to +5.8 ps at tt, ss and ff, but in the closed loop at ss an injection near cycle 80 gave
   a runt on x0 and the loop lost lock, and at tt the static phase error rose from 9.5 to 14 to
   17 ps. At ss the window opens about 270 ps before fb falls and the replica needs about 360 ps
   from the window's opening to refp_n's midpoint, so a reference timed for lock arrives before
   the window opens and refp_n falls when sel rises, whatever the reference does. This is the
   likely cause of the runt and the early clear.

Natural-edge replica and the x0 compare
   The detector compares the two x0 edges that injection chooses between. The injected edge
   is x0's own rise, taken only after refp_n has fallen in the window. The ring's own edge is
   ``nat``, a copy of the output stage with fb on its inputs, refp_n held high and sel low,
   with its own reset gate and keep device, so it finishes its rise as x0 does in a free cycle.
   Its loads are copies of x0's: the start gate and the reset gate's other inputs, D1's input
   pair and the counter's clock inverter with its next stage, all held at the rails, and the
   same wires. No copy of the injection path is kept, because x0's injected rise is finished by
   reset_n and xpk, which a tied-off copy cannot reproduce. The bench reads nat against x0's
   free rise (``nat_error_ps``) and, in the 800 MHz lock case, the injected rise against the
   free one at the detector's zero (``mux_skew_ps``). The figures of the clean-clone CI run on
   6eafa60 are in the phase-error budget.

Replica loads
   With D1's input nfet copied at its full 4.32 um, nat came late in every free cycle, by up to
   +3.1 ps at ss. The real device's drain is high while x0 rises. A 3.6 um dummy moved the
   error in a scratch deck of the free ring at 800 MHz to +0.3 ps at ss (tt -0.9 ps), and was
   kept.

Closed loop with the x0 compare
   With the x0 compare the loop bench's static phase error fell from 42.4 and 78.1 ps at tt and
   ss to 8.25 and 8.44 ps, and the spurs from -29.0 and -23.8 dBc to -42.8 and -43.7 dBc. The
   compare settles at -1.5 to -2 ps at tt and +1.3 ps at ss while the edge mux bench reads the
   injected rise within 1.3 ps of the free one, so most of the 8 ps left is not explained by
   the mux or the detector at mid-rail and is not traced. The transistor loop settles with K
   0.337 against the model's 0.183 at tt (loop bench, schematic). The ss run had the
   detector's 1.5 um input nfet and the 4.32 um D1 dummy on nat, and the tt run the final
   circuits.

Loop filter, empty windows
--------------------------

After an empty window the filter restores Cp from a buffered copy of ctrl for 4.3 to 7.5 ns and
opens no SHARE, and the restore holds the quiet gate low until Cp is back at ctrl. The empty
bench runs the filter with the pump and bias at trim code 8 and ctrl preset to 0.45, 0.85 and
1.25 V. It drives one empty window followed 0.2 ns later by a late reference edge, then four
empty windows of a free ring, each after three normal compares. Each move is taken less the
mean drift of one normal compare (up to 1.6 mV, the pump's overlap charge).

=================================================  =====  =====  =====
Empty bench, code 8, schematic                     tt     ss     ff
=================================================  =====  =====  =====
ctrl move across one empty window (mV)             0.79   1.06   1.23
ctrl move across four empty windows (mV)           0.87   0.99   1.09
Cp minus ctrl before the next compare (mV)         3.03   3.54   2.35
Restore length (ns)                                5.64   7.48   4.28
ctrl excursion during the window (mV)              5.3    3.2    10.3
=================================================  =====  =====  =====

At ss and -40 °C the moves are 0.95 and 0.86 mV, and at ff, 105 °C and 1.71 V they are 1.76
and 1.73 mV with 5.2 mV left on Cp at the window's low end, the least margin found. The 2 mV
limit is about a sixteenth of what one empty window moved ctrl before the restore (about
32 mV). During the window's DN pulse ctrl follows the pump node by about 9%, through the
junctions of the ctrl-side switch devices in the pump wells, and comes back as Cp is restored.

Restore buffer offset
   A follower of two five-transistor stages followed ctrl with -31 mV at 1.25 V at tt, because
   the kit's pfet threshold of about 1 V leaves its p pair no headroom above about 0.5 V. The
   buffer is a folded cascode with a native nfet pair (nfet_03v3_nvt), within 3.1 mV from 0.45
   to 1.25 V at tt, ss, ff and ss at -40 °C (DC sweep, scratch). The filter draws 92 to 154 uA,
   most of it in the buffer (0.23 mW at tt).

Restore too slow
   A 16 um native pair at a 40 uA tail settled Cp with a time constant near 4 ns and left 24 mV
   as the restore ended (empty bench, tt). The pair is 48 um at 0.5 um with a 60 uA tail, and
   the sources and cascodes stay saturated at 1.25 V on a 1.71 V supply, where the pair first
   went into triode at ss and the offset reached -7.5 mV.

Restore switch charge
   With the restore switch in the pump wells each gate's well charge went to Cp as the switch
   opened, which left +15 mV with slow gate edges and a 4 um nfet and 8 um pfet, and from
   -1.3 to +7 mV with other sizes (empty bench, tt). The switch sits in wells tied to the
   buffer's output, with sharp gate edges.

Restore timer
   With a 1 um discharge device a restore lasted 9.2 to 9.6 ns in the run of four windows at
   ss, and with a MIM timer capacitor 8.9 ns at ss, close to the 9 ns by which it must end. The
   discharge device is 4 um and the capacitor an nfet gate.

Hold at mid-window
   hold ties ctrl to vcal_mid (0.85 V). At ss and -40 °C the hold switch with its bulks at vss
   and vdd was all but off there, and ctrl moved from 0.963 V to only 0.917 V in 200 ns (filter
   bench, schematic). The hold switch sits in wells tied to vcal_mid and is 4 and 8 um wide.

SHARE width at ff, 105 °C and 1.71 V
   The restore joined up and dn in the quiet gate as a third stacked pfet, which narrowed SHARE
   to 0.769 ns against 0.8 ns there (filter bench, schematic). The three stacked pfets are
   4.5 um wide, which gives 0.816 ns. At 5 um the transient at 0.85 V stopped at its first time
   point at that crossing.

Injection after the changes
   The ctrl-side pfet fine dummy went from 4.2 to 4.1 um, which gives 0.097 fC at tt, 0.249 fC
   at ss, 0.239 fC at ff, 0.269 fC at ss and -40 °C and 0.276 fC at ff, 105 °C and 1.71 V
   (filter bench, schematic).

Operating point with the pump's window detectors
   At 1.25 V the empty bench's operating point put ctrl at 2.26 V and the pump node at the rail.
   The deck sets .nodeset on ctrl and the pump node at the preset and refuses a run in which
   hold has not brought both to it.

ctrl kickback sampled by SHARE
   A 43.6 mV kick coupled onto ctrl across one SHARE leaves Cp 38.0 mV above ctrl at tt
   (37.0 mV at ss, 38.7 mV at ff, filter bench, schematic), so SHARE samples nearly the whole
   kick, and a kick that changes from cycle to cycle moves ctrl by about a third of it for one
   reference period. The ctrl ripple target of 5 mV is therefore needed at the ring.

Filter bench with the ring's control input, not adopted
   With the ring's four stage filters on ctrl in place of the starve gates, the share error
   read 0.70% at tt and 0.66% at ss (limit 0.5), because current still flows into the stage
   filters when SHARE opens. The injection read 0.46 fC at tt as the bench reads it, 4 ns after
   SHARE, and 0.00 to 0.24 fC at tt but 0.64 fC at ss read 6 ns after, once the filters settle.
   The hold check failed at ss. The benches keep the stand-ins, and the case stays open
   (filter_bench_ring_load).

PFD and lock sampler
--------------------

The detector compares x0 with nat, runs the calibration pulses, clears itself at each release
and flags an empty window. A lock sampler beside it flags large compare errors for the lock
logic. Every figure below is from the schematic.

==============  ==============================================================================
Port            Use
==============  ==============================================================================
x0, nat         Compared on their rising edges while the window is open, x0 only once refp_n
                has fallen
refp_n          Sets the reference flag while sel is high
sel             Opens the window, and its fall starts the release that clears both states
cal_up, cal_dn  With loop_en low, a rising request gives one UP (DN) pulse from the next nat
                rise to the one after
loop_en         Low holds the compare in reset and lets the requests through
up, dn          To the pump switches and the lock sampler
empty           Pulse when a window closes with DN set and no reference edge seen
==============  ==============================================================================

Each input passes the same inverter ahead of a three-high pfet clock stack. The middle device
of UP's stack is gated by a reference flag that refp_n sets while sel is high, so the release of
an empty window, which lets x0 rise with no reference, never clocks UP. DN's stack has the same
device held on. The figures below are from the PFD bench with a 10 ps largest step (signoff sim,
one run a corner).

=========================================  ==============  ==============  ==============
PFD bench, schematic, 10 ps step           tt              ss              ff
=========================================  ==============  ==============  ==============
``reset_min_ps``, ``reset_max_ps``         139.6, 153.37   176.1, 191.55   108.9, 118.70
``offset_ps``, clean edges                 -0.54           -2.06           -0.30
``offset_loop_ps``, 400 and 800 MHz        -0.53, -1.39    -2.46, -5.39    -2.77, +0.15
``cal_width_error_pct``                    +0.062          +1.59           -1.01
``release_clear_ns``                       1.1623          1.5578          0.8725
``empty_width_ns``                         1.0118          1.3738          0.7464
Detector power (uW)                        212.61          201.69          235.26
=========================================  ==============  ==============  ==============

The dead zone reads 0 and every calibration request gives one pulse at every corner. At ss
``offset_loop_ps`` misses its 3 ps row at 800 MHz (pfd_offset_loop). With a 5 ps step the same
bench read -2.49 and -5.36 ps there. The detector draws 201.69 to 235.26 uW against about
50 uW in the plan, mostly in input stages that switch with x0 and nat every ring cycle and in
the reset held between windows (pfd_power).

Calibration pulses
   Each request passes two static flops clocked on nat's rise, and the pulse runs while the
   first is set and the second still clear. Keepers that held each other made the flops stick
   after one pulse, so a buffer feeds the second flop. An inverted clock one inverter after the
   clock made the pulse 160 ps short at tt, and cck_b one gate from nat with cck two made it
   3.76% long (PFD bench, tt), so cck_b follows one gate behind cck. With the calibration stack's
   middle node on the output, UP minus DN grew by 6% of the offset, so the device that is on
   during a compare sits at the rail.

Release and empty windows
   The states are held clear from a fixed delay after sel falls until sel rises again. A
   release three gates after sel rose lost 28 ps of DN at a -200 ps offset, so it opens one
   gate after sel rises. The empty pulse lasts from sel falling until the release, and a latch
   that the UP clock discharges tells an empty window from a normal one.

Input stages and their loads
   Raised-threshold input buffers turned fb's slow, band-dependent fall into offset, and a
   weaker buffer nfet that gave 3.6 ps at 400 MHz held its rise 430 ps late at 800 MHz, so
   the window could open on a low buffer output. With the x0 and nat compare the inputs are
   plain inverters, with the nfet at 3 um to match D1's input threshold of 0.78 V (DC sweep, tt,
   ctrl 0.88 V). x0 carries a copy of nat's first inverter and its load. The dn clock's load
   copy of the seen latch first had its drain at the rail, and the clean-edge offset at ss was
   -2.56 ps. A full copy of the latch gives -2.05 ps (PFD bench, ss). The loop-edge probe places
   the reference from guesses of both source delays, because a reference before the window
   opened at 800 MHz had put the compares 227 ps apart.

Loop-edge offset by term at ss
   Each term is the x0 path's delay less the nat path's, from half-supply crossings, averaged
   over the compares at -20, 0 and +20 ps, so a positive term makes UP narrower (PFD bench's
   loop-edge deck with the internal nodes measured, ss, schematic, outside signoff). The
   grounded-flag column ties UP's flag gate to ground, a bound and not a circuit, because UP
   would then clock in an empty window.

   ================================================  ======  ======  ========  ======  ======
   Term (ps), ss                                     800     800     800       400     400
                                                     tree    third   grounded  tree    third
   ================================================  ======  ======  ========  ======  ======
   Input stage, x0 to x0_b less nat to nat_b         +1.01   +0.51   +0.79     +0.59   +0.45
   Clock stack, x0_b to up_ck less nat_b to dn_ck    +3.06   +1.50   +1.30     +1.78   +0.38
   State and output, up_ck to UP less dn_ck to DN    +0.47   +0.19   +0.08     +0.40   +0.08
   flag_n as x0 crosses half-supply (V)              0.117   0.021   0.056     0.115   0.021
   up_ck_f and dn_ck_f as x0 crosses (V)             1.666,  1.692,  1.704,    not     1.694,
                                                     1.705   1.702   1.705     read    1.706
   Offset, mean of the three compares                -5.38   -2.70   -2.58     -2.47   -0.24
   ================================================  ======  ======  ========  ======  ======

   "Tree" is the detector in the tree and "third" the third attempt below. flag_n falls about
   115 ps before x0 crosses half-supply, but it carries the 4 um flag gate of UP's stack on a
   0.84 um two-high set stack, and its tail still stands at 0.12 V at ss when x0 arrives. The
   stack's inner nodes in UP's stack also charge only once the flag device turns on, about
   125 ps before x0 rises, while DN's charged as the window opened. What is left at 800 MHz is
   x0's slower injected rise (303.6 ps from 20 to 80% against nat's 261.9 ps).

Attempts at pfd_offset_loop
   The row stands unmet at ss. Each attempt below was run with the PFD bench on the schematic
   with signoff sim outside CI, and the detector in the tree is the one before them.

   * Flag set stack widened from 0.84 to 2.5 um: flag_n reads 0.022 V as x0 arrives, and the
     bench reads -3.52 ps at 800 MHz and -0.62 ps at 400 MHz. The same stack with the refp_i
     inverter doubled brought the clock-stack term to +1.5 ps but moved x0's injected rise by
     refp_n's extra load, so it was not kept.
   * The wider set stack with the timed device of each clock stack at 2.5 um instead of 4 um
     (the first attempt in the tables): -3.05 ps at 800 MHz and -0.49 ps at 400 MHz, 0.05 ps
     short of the row. The loop at ss then read a phase error of 11.26 ps against 9.04 ps,
     missing phase_error_stretch (loop bench, ss, 50 cycles, signoff sim outside CI), and the
     model bench read ``bw_min`` 2.22 MHz at tt against 3.28 MHz.
   * Other flag arrangements in the probed deck at ss and 800 MHz: a pull-down on up_ck gated
     by flag_n (-4.66 ps at 2 um, -3.33 ps at 1 um) or driven through two inverters (-5.53 ps at
     1 um, -8.09 ps at 2 um), whose gate couples the floating up_ck below ground, a NOR of
     flag_n and sel_n ahead of the rail device (-16.2 ps), and a keeper sense inverter with a
     1.26 um pfet or the flag's keeper pfet at 2 um (-5.89 and -5.52 ps).
   * The flag device at the rail end of UP's clock stack, with the window device between it
     and the timed device, DN's stack in the same order, the 2.5 um set stack and the 2.5 um
     timed devices (the third attempt): +0.37 and +0.03 ps at tt, -0.24 and -2.69 ps at ss and
     -2.74 and +0.85 ps at ff at 400 and 800 MHz, so the row is met at every corner (PFD bench,
     signoff sim outside CI, 224, 216 and 252 s of CPU). The loop at ss then read a phase
     error of 11.33 ps, a spur of -41.3 dBc and a final compare error of -4.42 ps (loop bench,
     ss, signoff sim outside CI), and the model bench read ``bw_min`` 2.00 MHz at tt. The lock
     bench at ss read thresholds of 60 and 70 ps and met every row.

   The loop holds the compare where the pump's net charge is zero, so the detector's offset
   adds to the other terms of the budget. At ss those add up positive (the pump's overlap alone
   reads +8.98 ps), so the detector's -5.36 ps cancels part of them. The first attempt moved the
   offset by +2.31 ps and the phase error by +2.22 ps, and the third by +2.67 and +2.29 ps. The
   detector offset can therefore be cut only after the pump's overlap charge and SHARE
   injection (design review, P3).

   The model moved because its pump run drives refp_n 150 ps before x0 rises, where the window
   run measures 215 ps (``ref_x0_ps``, tt), so the flag is further from settled than in the
   loop. There UP less DN at zero error reads -3.75 ps for the tree, -1.17 ps for the first
   attempt and -1.02 ps for the third (scratch deck with the pump run's edges, tt), and that
   moved the pump run's ctrl step at -25 ps from -0.454 to -0.192 and -0.118 mV, the overlap fit
   from 12.04 to 28.8 and 30.93 ps and K at N = 8 from 0.181 to 0.127 and 0.115 (model bench, tt,
   signoff sim outside CI). Which mechanism of the pump turns detector timing into these steps
   was not separated; the overlap charge (pump_overlap) is the likely one.

PFD loop edges from the ring cell
   The PFD bench's x0 and nat come from the ring cell, stopped by close and restarted by the
   first reference edge. Its old band table came from an earlier band plan, and with the ring's
   own edges the 400 MHz case ran at 369 MHz at ss, so the bands are now the nearest at 0.85 V on
   the ring bench's curves, with ctrl trimmed by probes to within 0.5% of the target. The ring's
   period still settles after its start (1248.96 to 1247.85 ps over three frames at ss), so the
   compare runs repeat on their own measured frames until each compare lies within 5 ps of its
   aim. UP less DN follows the input with a gain of 1.06 to 1.11, so the offset is read at zero
   input from a line through the three compares. pfd_offset_loop reads -1.36, -5.44 and
   -0.86 ps at tt, ss and ff against -1.39, -5.39 and -2.77 ps before (PFD bench, signoff sim
   outside CI).

Lock sampler
   The sample clock starts at the first of UP and DN and runs through a short gate chain, and a
   cross-coupled pair keeps only the output that rose first. A chain of long-channel stages
   swallowed the 170 ps pulse of a small error, and without the pair a late ring also raised
   early. refp_n is not used, because an early ring's DN is already reset when the reference
   edge arrives. A keeper with a 2 um channel took more than 1.5 ns to settle a sample at the
   threshold at ss. The delay chain is trimmed by channel length, so the ss and ff thresholds
   sit near the two ends of the 30 to 80 ps range. With the x0 compare the thresholds are 35
   and 45 ps at tt, 55 and 70 ps at ss and 30 and 35 ps at ff (lock bench, schematic), and
   every lock row is met. The lowest, at ff, sits on the row's limit (lock_threshold_margin).

Ring and band banks
-------------------

Every figure in this section is from the ring bench on the schematic unless a scratch run is
named. ``drift_margin_pct`` is the least room left between a target from 400 to 800 MHz and the
window-end frequencies of its band, run again at -40 and 105 °C and at 1.71 and 1.89 V. The
kickback is read with ctrl held for 20 ns and then left on the loop filter's Cc.

Supply drift
   The first delay stages ran about 21% faster from 1.71 to 1.89 V, and the drift margin read
   -8.8% at tt, because each edge was set mostly by the supply-gated fixed legs and by drain
   charge, little by the starved current. Smaller fixed legs, a low-Vt pmos mirror, doubled
   switches and smaller starve junctions each still left 16 to 26% of supply drift (scratch).
   No regulated supply is available inside the ring, so the tuning was widened. The pull-down
   has a degenerated low-Vt starve device for the window's low end and an undegenerated
   regular-Vt device for the upper half in parallel, and the pull-up mirror uses low-Vt pmos
   devices. Each band tunes by at least 1.76 at tt, 1.78 at ss and 1.71 at ff, and the drift
   margin read 11.8% at tt, 8.3% at ss and 7.0% at ff with the band plan of that time. With the
   wider band bank and the settled start it reads 11.4190% at tt, 3.17080% at ss and 7.23814%
   at ff (ring bench, schematic, signoff sim).

Kickback on ctrl
   In the first transistor loop ctrl carried spikes of about 40 mV at every ring edge. With ctrl
   left on Cc the first stages put 58.9 mV peak to peak on ctrl at band 15 and 1.25 V (tt),
   coupled through the degenerated starve device's gate. Each stage takes ctrl through its
   own 5 kΩ poly resistor and a 400 fF MIM capacitor (about 2.5 ns), and the ripple read
   2.97 mV at tt, 2.83 mV at ss and 3.11 mV at ff. A 1.4 ns filter left 7.0 mV at ff (scratch).
   The loop sees each SHARE step at the starve gates after this lag, which the edge model
   includes. The kickback's part in the jitter budget is still to be estimated.

Relative gain
   Every stage that starves its edges through a threshold device turns on over the lower part
   of the window and runs into its own switching speed near the top, so g = (df/dV)/f peaks
   between 0.65 and 0.85 V. Mixes of low-Vt and regular-Vt starve devices gave 3.4 to 50 times
   across the window (scratch). The chosen mix gave 3.87 at tt, 4.28 at ss and 4.82 at ff, and
   the ring bench now reads 3.99 at tt, 4.36 at ss and 5.02 at ff (worst band, settled start)
   against 1.2 in the plan (ring_gain_flatness).

Band plan
   Each bank has a fixed load, and with the wider bank (Edge model, Band search at the
   corners) the top band reaches 1912 MHz at ff. The ring draws 1.21 mW at 800 MHz at tt and
   1.60 mW at ff against 0.8 mW in the plan (ring_power).

Settled start
   Every ring run started from 0 V and was measured after 20 ns, 38% of the bench's time points
   at tt. The runs now start ctrl and each stage's filter node at the point's control voltage
   with ``.ic`` and are measured after 6 ns. Neither start is fully settled where it is
   measured: band 0 at 0.85 V runs 886.5 ps a period at 20 ns from 0 V, falling to 886.0 ps by
   35 ns, and 885.4 ps at 6 ns from the settled start, rising to 885.95 ps by 20 ns. At ss
   search_bracket_margin_pct moved from -0.157% to -0.106% with the settled start, because band
   0 at vcal_mid reads 839.11 MHz against 838.68 MHz, so the two starts err by about 0.02%
   either side of a settled margin near -0.13%. The row reads 34.3872% at tt, -0.106431% at ss
   and 3.28901% at ff with the settled start (ring bench, schematic, signoff sim), and stays
   open at ss (search_bracket_margin). The ripple runs keep the 20 ns hold, because a run
   released onto Cc at 6 ns moved their frequencies by up to 0.95%.

Charge pump overlap and recovery
--------------------------------

Every figure in this section is from the schematic. Scratch runs used the pump bench's own
level and recovery decks at its conditions (ss at 105 °C and 1.71 V, tt at 27 °C and 1.8 V, ff at
-40 °C and 1.89 V).

Where the overlap charge goes
   Zero-volt probes in series with each steering switch split the overlap charge (scratch, ss).
   At code 8 and 1.25 V the up switches put 1.35 fC on the pump node and the down switches took
   2.07 fC, against 1.80 fC for 150 ps at 12 uA. Removing the source legs' drain junctions left
   the worst level at 59 ps, while switches twice as wide took code 8 from 60 to 144 ps, so the
   net charge at code 8 is the switches' own channel charge, 0.4 to 0.7 fC a pulse, which does
   not scale with the trim code. It splits differently at the two edges, because the final
   drivers turn the dummy side off 13 ps before the pump side is fully on at the rising edge and
   only 4 ps at the falling edge. At code 31 the net charge is positive from 0.85 to 1.05 V at
   every corner (about 20 ps), because cu sits 170 mV above the pump node and cd 120 mV below it,
   so the up and down gates reach their thresholds at different points of the same edge.

Lone pulses in the level deck
   Each level ends with a lone 150 ps UP pulse and a lone 150 ps DN pulse, and a width outside
   75 to 300 ps fails the bench, because a drive that swallows short pulses would otherwise read
   as no overlap charge. A variant with pre-drivers twice as wide did exactly that at ss and
   read 0.002 fC at every level.

Overlap attempts
   pump_overlap stands unmet at 18.8 ps at ss (code 8, 1.25 V), 15.3 ps at tt and 15.7 ps at ff
   (code 31, 1.05 V) against 4 ps (pump bench). Four sets of attempts are recorded.

   * Cascoded or single-type steering switches did not bring the overlap charge under 21 ps.
   * Drivers at tt (scratch decks): make-before-break gates from a NOR and a NAND of the pulse
     and a delayed copy were too short to turn the dummy side off, skewed final inverters held
     code 31 within 1.4 fC but code 8 at 1.1 fC, and final drivers twice or half as strong gave
     2.6 fC at code 31 or 20 ps at tt.
   * Switches and drivers at ss (pump bench and scratch level decks): from 60.1 ps, switches
     twice as wide read 144 ps, half as wide 29.6 ps, half width with 25 fF on cd 29.2 ps, and
     separate skewed drivers for each side 44.8 ps. Half width with 1.5 um pmos switches and
     25 fF on cd (18.8 ps, mismatch 1.56%) was kept.
   * A switch set for each trim bit, sized and gated with it, at 4.9 times the unit current
     with Cp and Cc five times larger (branch ``pump``, not merged): the overlap no longer
     depends on the code, within 2.5 ps over codes 8, 16 and 31, but reads 18.55, 15.8 and
     17.7 ps at tt, ss and ff, because UP's lone pulse is 16 to 19 ps longer than DN's at 1.05 V
     and 9 to 16 ps shorter at 0.65 V (pump bench, signoff sim outside CI).

   What remains is the difference between the up and down switches' turn-on at each level.

Middle tap speed
   At 10 uA the window detector's middle tap drove pump_sense slowly at ss, and the amplifier
   pulled the dummy down to 0.75 V meanwhile (scratch recovery deck, ss). The string carries
   40 uA, the dummy rests at 0.80 V, and the pump bench gives 46 ns at ss, 16 ns at tt and 6 ns
   at ff against 20 ns (pump_recovery). The pump draws 0.257 mW at tt. The rest of the ss figure
   is the dummy's climb from the tap to the 0.85 V that the bench returns the node to, at no more
   than I_up over 4 pF. With the node returned to vcal_mid (0.808 V) the recovery was 26 ns, so
   the amplifier's wind-up inside the window costs about as much again. A 1 pF or 2 pF dummy
   recovered within 20 ns but broke the mismatch row.

Replica amplifier input pair
   The pump bench's 20 mismatch samples at tt give 0.88 to 3.37%, with two over 2%. Sample 16
   reads 3.37% at code 16 and 1.25 V, where its dummy sits 25.8 mV below the node, and sample 6
   reads 2.02% at code 31 and 0.45 V (pump_mismatch_samples). Both input pairs at 1 um long and
   20 um wide left sample 16 at 3.12% (scratch, its model file), so the pairs do not set its
   offset, and at 1 um they would add up to about 200 fF on pump_sense. The amplifier's other
   matched devices (the folded sources f1 and f2, the summing mirror and the down diode) are
   not yet sized against this sample. Under mismatch the overlap figure runs from 13.7 to
   86.2 ps, and the lone UP and DN widths of one sample differ by up to 83 ps (sample 6, code
   8, 0.45 V), so the switch and driver devices need sizing for matching as well.

Phase-error budget
------------------

The detector compares nat's rise with the injected x0 rise, so in lock it holds that difference
at the offset where the pump's net charge over the compare is zero, the zero-net-charge offset.
The ring's own x0 edge would come nat's error against a free x0 rise away from nat, so the
static phase error is the zero-net-charge offset less the replica's error, plus what SHARE
leaves on ctrl each cycle. The mux's path skew between refp_n and fb (-41.8, +41.9 and -45.9 ps
at tt, ss and ff in the edge mux bench) no longer enters. Each term of the budget has its own
figure below, from the clean-clone CI run on commit 6eafa60 (schematics, nominal devices, one
run a corner), except the closed loop's, which comes from the loop bench at its converged 5 ps
step (``signoff sim`` outside CI, on the schematics of this design; the block benches'
steps are converged as they were). The budget adds magnitudes.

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
   * - Closed transistor loop, final compare error
     - the sum above
     - -7.63 ps
     - -4.07 ps
     - +2.12 ps
     - loop bench, ``final_error_ps``
   * - Closed transistor loop
     - 25 ps
     - 13.86 ps
     - 11.12 ps
     - 3.75 ps
     - loop bench, ``phase_error_ps``

SHARE injection is turned into time as (Cp + Cc) / Cc times the charge over I_cp, with the
filter bench's Cp and Cc (387 and 810 fF at tt). That is the pump charge that cancels a net
injection, so it is an upper bound. A charge that only moves between Cp and Cc is undone at
the next SHARE and costs no phase. At ss the budget's sum is 29.4 ps while the loop rests at
11.12 ps, so the terms do not simply add there, and the SHARE term is the furthest over its
budget. The offset bench runs at trim 16 with ctrl at mid-window, while the loop runs at
trims 23, 31 and 13 at its lock point, so its row and the loop's differ most at ff, where
the trim is furthest from 16. The largest terms left are the pump's overlap charge and the
SHARE injection at ss, and both come with the pump's rework (design review P3).

Mismatch offset bench
~~~~~~~~~~~~~~~~~~~~~

The offset bench runs the ring with its edge mux, the PFD with the lock sampler, the pump at
trim 16, the loop filter and the bias, wired as in ``mdll``. The ring sits in the band nearest
800 MHz with ctrl at mid-window (0.85 V), as the band search leaves it, so x0 and nat come from
the real edge mux and refp_n from the real reference gate. The ring's ctrl is held from a
source through 1 kohm on 0.6 pF, because the ring's kickback would otherwise reach Cp through
the share switch wells and read as pump charge. The sequencer's closure starts the ring, and
the run pauses in one ngspice session before the first compare to measure the sample's ring
period in the restart frame. Up to four reference frames then follow, laid on that period,
each N = 8 ring periods long plus a centre shift and a shift of +54, +18, -18 or -54 ps. The
pump node's change from 0.3 ns before each reference edge to 50 ps before the SHARE drive moves
is that compare's net charge, and the zero-net-charge offset is interpolated between the two
compares either side of zero charge. The run ends after the third compare when the compares so
far hold the zero. A run whose compares all have one sign is run again on a new centre, and a
ring faster than the band's guessed period takes its compares from time zero.

========================================  =====================================================
Figure                                    Meaning
========================================  =====================================================
``offset_ps``                             zero-net-charge offset, nat's rise less the injected
                                          x0 rise, as the detector compares them
``replica_ps``                            nat's rise less x0's rise in the ring's free cycles,
                                          median over the run
``phase_ps``                              ``offset_ps`` less ``replica_ps``, the ring's own x0
                                          edge against the injected one
``gain_uv_per_ps``                        pump node step per ps of offset at the zero
``band``, ``ring_mhz``, ``ring_ctrl_v``   the ring's band, frequency and mean ctrl in the frames
``runs``, ``period_runs``, ``cpu_s``      compare runs, period runs and their ngspice CPU time
========================================  =====================================================

Run the nominal case with ``signoff sim signoff/capstrobe.toml offset --corner ss --samples 0``
and the mismatch case with ``--samples 20``. Row ``offset_nominal`` (stretch) holds the nominal
offset to the budget's pump and detector terms, 7 ps in all. Row ``offset_mismatch`` holds the
sigma of 20 samples at tt, ss and ff to 3.7 ps, so that 3 sigma fits in the 11 ps between the
budget's worst sum and the 25 ps phase error. signoff judges a sampled row by its samples
alone, so the row carries the spread, and the closed loop's phase error must be taken together
with it.

=======  ====  ===============  ================  ============
Corner   Band  ``offset_ps``    ``replica_ps``    ``cpu_s``
=======  ====  ===============  ================  ============
tt       2     -10.5515         -1.561            25.8
ss       0     +2.0597          -0.588            19.8
ff       4     -15.487          -1.506            26.1
=======  ====  ===============  ================  ============

These are one ``signoff sim -j 1`` run a corner with ``--samples 0`` (offset bench, nominal
devices, schematic). The clean-clone CI run on 6eafa60 read -10.55, +2.06 and
-15.49 ps, so ``offset_nominal`` misses at tt and ff. The zero-net-charge offset is mostly the
pump's overlap charge (Charge pump overlap and recovery).

At the 20 ps step the 20 samples of each corner (``signoff sim -j 2 ... offset``, outside CI)
gave a sigma of 11.40, 13.53 and 9.10 ps at tt, ss and ff, every sample with a figure, and
``replica_ps`` a sigma of 2.57, 2.71 and 2.15 ps.

Rerun with device mismatch in one block at a time (``make offset_split``, 20 samples, 20 ps
step, schematic, signoff sim outside CI), the spread lies in the pump's switches. Every device
outside the chosen block takes ``mult=1e12`` in a copy of the netlist, which leaves its
nominal behaviour and the random draws of the others unchanged, and each block's nominal
offset equals the whole run's to 0.01 ps.

======================================================  ==========  ==========
Block, sigma of ``offset_ps`` (ps)                      tt          ss
======================================================  ==========  ==========
Edge mux with its replica                               1.02        0.74
Detector input stages                                   3.29        2.80
Detector core and calibration flops                     2.76        3.08
Pump switches, drivers and steering                     11.08       12.80
Pump sources, replica amplifier, window and trim        4.71        5.00
Filter                                                  0.75        0.74
Ring stages, band banks, lock sampler, bias and loads   0.30        0.37
Whole                                                   11.40       13.53
======================================================  ==========  ==========

Sample by sample the blocks' shifts add to the whole's within a residual sigma of 2.0 and
2.15 ps. Within the pump's switches the steering pairs and cd's capacitor give 8.66 ps and the
drivers 4.22 ps at tt. The replica's spread is all in the edge mux (2.50 of 2.57 ps). So the
detector cannot be resized to the row, and the pump's rebuild must take its switches' spread.

Both goals take the worst corner of each row: the loop's phase error plus three sigma reads
54.4 ps against 25, and the spur goal 0.0406 against 0.0178 (signoff/pending), so the phase
error goal needs a sigma below 3.7 ps.

Offset bench operating point
   Some samples started from a spurious solution of the bias string's poly resistors, with
   vcal_mid at 5.21 V (ss seed 2) or 5.52 V (tt seed 1), or ctrl and the pump node near -1 V
   (tt seed 11). The string's taps are held with ``.ic`` through the operating point and
   released at time zero.

Offset bench time step
   The compare runs solve with ``trtol`` 25 against ngspice's 7, a looser truncation test set
   earlier to save time, which moved the ss offset by 1.3 ps. The step table under Time-step
   convergence was made with it, so both are to be redone at the default (offset_trtol).

Offset bench frames
   The zero is interpolated between the two compares either side of it, and the charge curve
   bends at zero offset, so the figure depends on where the compares fall: the tt nominal read
   -10.6 ps with six shifts and -12.2 ps with four (offset bench, tt, schematic). At ss the
   compare saturates near +30 ps, so the ss centre puts the nominal zero at the middle shift.

Time-step convergence
---------------------

A bench that reads a time of a few picoseconds takes the largest step at which halving it
moves each figure by less than its bound: 0.5 ps of phase error and 1 dB of spur in the loop,
and a tenth of the row's limit in the block benches. ``make convergence`` runs the loop bench
at 20, 10, 5 and 2.5 ps from one start a corner, each step in its own ngspice run and folder,
and prints the table below. The edge mux and PFD benches were halved once at their worst
corner with ``signoff sim``. Every run is on the schematics, outside CI, on a shared machine.

Loop bench at N = 8 by largest step (errors in ps, spur in dBc, settling time in ns):

======  ======  ======  ===========  ======  ===========  ===========  ========  ===========
Corner  Step    Cycles  Phase error  Spur    Final error  First error  Settling  ngspice CPU
======  ======  ======  ===========  ======  ===========  ===========  ========  ===========
tt      20 ps   30      9.60         -41.63  -3.09        +35.0        61.6      402 s
tt      10 ps   30      13.33        -39.12  -6.97        +23.5        73.0      633 s
tt      5 ps    30      13.86        -38.77  -7.63        +20.7        73.0      1048 s
tt      2.5 ps  30      13.83        -38.80  -7.62        +20.1        73.1      2331 s
ss      20 ps   35      10.14        -42.24  -3.30        -143.4       83.6      412 s
ss      10 ps   35      11.24        -41.60  -4.16        -159.4       92.8      672 s
ss      5 ps    35      11.12        -41.76  -4.07        -162.3       94.8      1094 s
ss      2.5 ps  35      11.02        -41.85  -3.97        -163.1       94.9      2402 s
ff      20 ps   30      3.82         -48.97  2.10         -188.9       37.4      444 s
ff      10 ps   30      4.16         -49.13  1.71         -200.7       40.5      659 s
ff      5 ps    30      3.75         -49.79  2.12         -203.7       39.9      1079 s
ff      2.5 ps  30      3.70         -49.96  2.15         -204.2       40.1      2136 s
======  ======  ======  ===========  ======  ===========  ===========  ========  ===========

From 5 to 2.5 ps the phase error moves by 0.03, 0.11 and 0.06 ps at tt, ss and ff and the
spur by 0.03, 0.09 and 0.17 dB, while from 10 to 5 ps tt's phase error still moves by 0.53 ps,
so the loop runs at 5 ps. The 20 ps step of earlier runs read the phase error 4.3 ps low at
tt. phase_error_stretch (10 ps) misses at ss at every step and at tt from 10 ps down. The
first run of the table
kept every node of the deck, and its 2.5 ps run at tt was stopped by the kernel for want of
memory (about 7 GB a run). The deck now saves only its probes, which gave the same compare
errors in a short run, and the tt row at 2.5 ps comes from that deck run alone
(``CAPSTROBE_LOOP_STEPS=2.5``). The other rows are from the first run, the same deck less
the save line.

.. list-table:: Block benches at their worst corner, by largest step
   :header-rows: 1

   * - Bench and corner
     - Step
     - Figures (limit)
     - CPU of the command
   * - edge mux, tt
     - a sixtieth of the ring period (kept)
     - ``nat_error_ps`` -1.447, ``mux_skew_ps`` -1.280 (3 and 5 ps)
     - 214 s
   * - edge mux, tt
     - a 120th of the ring period
     - ``nat_error_ps`` -1.472, ``mux_skew_ps`` -1.383
     - 344 s
   * - PFD, ss
     - 10 ps (kept)
     - ``offset_ps`` -2.06, ``offset_loop_ps`` -5.393 (3 ps each)
     - 137 s
   * - PFD, ss
     - 5 ps
     - ``offset_ps`` -2.05, ``offset_loop_ps`` -5.363
     - 229 s

Halving moved mux_nat by 0.025 ps, mux_skew by 0.10 ps, pfd_offset by 0.01 ps and
pfd_offset_loop by 0.03 ps, each under a tenth of its limit, so both benches keep their steps.
With the loop edges from the ring cell, 10 to 5 ps moved the zero-input offset by at most
0.13 ps and 2.5 ps at ss another 0.04 ps, on the decks that ran at 5 ps (pfd_step_small).

The offset bench's nominal case at ss (``make offset_steps``, signoff sim outside CI):

======  ==============  ===============  ===========
Step    ``offset_ps``   ``replica_ps``   ngspice CPU
======  ==============  ===============  ===========
20 ps   2.060           -0.588           19.8 s
10 ps   2.377           -0.579           34.2 s
5 ps    2.614           -0.573           56.6 s
2.5 ps  2.678           -0.572           92.0 s
======  ==============  ===============  ===========

20 ps lies 0.62 ps from the 2.5 ps figure, more than a tenth of offset_mismatch's 3.7 ps, and
10 ps lies 0.30 ps from it, so the bench runs at 10 ps. At tt the nominal offset then reads
-11.09 ps and the sigma over 20 samples 11.04 ps, against -10.55 and 11.40 ps at 20 ps. The
pump and model benches' steps are set with the pump's rebuild.

Closed loop
-----------

The loop bench starts from closure. At the operating point win_rst holds the window latch
clear with the ring nodes kicked off the free ring's balance point, the ring runs free for
100 ns, close then stops it in its window, and the first reference edge restarts it. The
100 ns let the free ring's period settle (Shorter free settling tried). Only
ctrl, the pump node and the ring nodes, which are nets of the top level, carry an ``.ic``. The
band, trim and preset come from the N = 8 record of the bench's own settled lock run against
the model (band 2, trim 23, 0.91102 V at tt, band 0, trim 31, 0.82097 V at ss, band 4, trim 13,
0.89402 V at ff). The reference steps 200 ps late at the fifth reference cycle after the
restart, inside the closure transient, so the model and the transistors are compared from the
same closure state over both. The run is judged after 30 cycles and then every 5 in one ngspice
session, and stops once its last 15 cycles lie within 2 ps of their mean, or at 50 cycles,
where a run that never locked reports its last state with ``locked`` 0. Lock, phase error and
spur are judged over the last 15 cycles. The deck solves with KLU at a 5 ps largest step (see
Time-step convergence).

Operating point error read as a failed run
   ngspice printed its recovery from a gmin-stepping overflow in a filter resistor eight lines
   after the error, so the runner stopped a good run. It accepts a recovery up to twelve lines
   after the error, still only a failed step followed by a completed one.

No lock at ss from a direct start
   A preset from the ring's free-running curve left the ring in the loop 3.6% slower at ss
   because the detector, counter and buffer load the ring nodes more than the ring bench's
   stubs, so the compare read a steady UP lead of about 25 ps and the ring slipped a frame every
   15 cycles or so (loop bench, ss, schematic). The loop takes the sequencer's preset, which
   counts ring cycles with those loads in place.

Model and loop at the crossings
   The model and loop benches ran once with ``signoff sim`` at ss, 1.71 V and -40 °C and at
   ff, 1.71 V and 105 °C, on the schematics of commit 02470bd (``make crossings``), before the
   x0 and nat compare. At both crossings the sequencer did not lock at N = 8 against the model,
   so the loop started from the measured ring and pump (band 0, trim 23, 0.900 V at ss and
   band 3, trim 31, 0.878 V at ff). It locked with every window injected, with a final compare
   error of -25.6 and -1.6 ps, a phase error of 77.9 and 49.4 ps and a spur of -23.9 and
   -27.8 dBc, in 2527 and 2461 s of CPU, and gave no model figure. In the model bench at ss and
   -40 °C the lock-sampler thresholds fit to no finite value and the sequencer sets cal_fail at
   N = 8. At ff, 1.71 V and 105 °C they fit to 0 ps, the pump's overlap to -52.6 ps and its
   down/up ratio to 0.866, and no N locks within 40 µs. Both model runs passed the bench's
   20-minute limit in the drift runs (crossing_model and crossing_loop).

Model compare on x0 and nat
   With the x0 and nat compare the model's compare moves by only -9.3 ps at tt (215.3 ps from
   refp_n's fall to x0's rise against 206.0 ps from fb's fall to x0's free rise), and the step
   response at N = 8 fits K 0.180 with either compare (model bench, tt, schematic). The loop at
   tt then settled with K 0.332 and tau 23.6 ns against the model's K 0.180 and tau 48.7 ns
   (loop bench, tt, schematic). The ring's gain is not the cause (0.93 /V in the loop run
   against 1.03 /V on the model's curve), nor the detector (UP less DN follows the compare
   error within 1 ps). The difference is in the ctrl step per ps of error.

Model agreement at tt and ss
   In the clean-clone CI run on 295b6d8 (tt and ss, schematic) the detector's widths and the
   ring's gain in the loop agree with the model's within 10%, but the ctrl step per ps of
   compare error does not. The transistor loop moves ctrl at 28 to 43 mV/ns after the step and
   the model at 17.6 mV/ns at trim 23. The model bench's detector and pump deck, driven with the
   loop's own compares at code 23 (tt, outside signoff), shows the step bent at zero error,
   16.0 mV/ns from +25 ps to zero and 28.6 to 30.6 mV/ns from zero to -25 ps, and the loop
   balances at -2.5 ps on the steep segment. At ss the injected x0 rise moves 0.65 to 0.77 ps
   per ps of error against 0.05 at tt, so a late injection carries part of the error into the
   next frame.

Model agreement from settling times
   The model_agreement row compares settling times read the same way from both compare
   sequences, each from the first compare after the restart, so the closure transient and the
   200 ps step at the fifth cycle count together. The settling time runs from the largest
   deviation until the error stays within 2% of it about the settled value (the mean of the
   last quarter), interpolated on the logarithm of the deviation. The model restarts on the
   deck's reference edge from the same band, trim and preset, and runs 30 cycles past the
   transistor run. Its restart first took the reference edge two periods after the deck's, so
   its step fell on its third compare, and at ff the ring's injection before the restart was
   taken for the restart edge. Both are fixed. A test covers the first, and the clean-clone
   runs' ff compares show the second, with the step on the fifth. The table is from the loop
   bench at the 5 ps step (schematic, signoff sim outside CI).

   ======  ===================  ===================  ===========  ========  ====================
   Corner  First compare,       Settled error,       Transistors  Model     ``settle_error_pct``
           transistors, model   transistors, model
   ======  ===================  ===================  ===========  ========  ====================
   tt      +20.7, -58.1 ps      -7.8, -0.2 ps        73.0 ns      70.2 ns   4.0
   ss      -162.3, -296.9 ps    -4.0, +12.7 ps       94.8 ns      154.0 ns  38.4
   ff      -203.7, -257.3 ps    +2.1, +10.2 ps       39.9 ns      53.5 ns   25.4
   ======  ===================  ===================  ===========  ========  ====================

   The model starts further from lock than the transistors at every corner from the same
   preset, because its ring at the preset runs faster than the loop's (model_window_open).
   After the step the transistor loop's error decays by about 0.67 a cycle at tt and 0.78 at ss
   against the model's 0.81 and 0.85, so at tt the two settling times agree although the decay
   rates do not. The
   clean-clone CI run on 6eafa60, which read the step alone at cycle 20 with a 20 ps step, gave
   58.3 against 114.6 ns at tt, 83.5 against 15.6 ns at ss and 67.3 against 73.1 ns at ff.

Loop run length
   Phase error and spur are read from the full transistor loop. The specification's two-run
   form, a behavioural settling run beside ten transistor cycles started in lock, cannot give
   them, because no transistor lock state exists to start from. At the 5 ps step the compares
   stay within 2 ps of the final mean from the 15th compare after the restart at tt, the 19th at
   ss and the 11th at ff (loop bench, schematic, ``make convergence``), so the run locks at its
   first check, after 30 cycles, at tt and ff, and at its second, after 35, at ss. The 50-cycle
   cap holds another 15 cycles of settling for a corner slower than ss.

Loop bench solver
   KLU in place of Sparse 1.3 changes no model and no tolerance. Over 50-cycle runs at a 20 ps
   step every compare error at ss agreed within 0.0001 ps and the phase error at tt within
   0.05 ps, while at ff the compares after the step differed by up to 1.14 ps against a locked
   scatter of 2.01 to 4.18 ps (signoff sim -j 1, schematic).

Ring gain at the lock point over temperature
   ``make ring_gain`` runs the ring bench in a table mode at tt, ss (its -40 C rows are
   ss_cold), ff and ff at 1.71 V (ff_hot at 105 C). At each temperature every band runs at
   vcal_mid, the band whose frequency less 5% for the loop's loads is nearest N times 100 MHz is
   taken, the lock point comes from an 8-point curve of that band, and the gain is the slope of
   ln f over 20 mV either side of it. Halving the step moved a gain by 0.15%, and a gain repeats
   within about 2% from run to run. The table follows the band picked at 27 C (ring bench table
   mode, schematic, signoff sim, the ring of 5b48ac9).

   ================  ===================  ==============================  =====
   Corner, N         Lock point move,     Gain at -40, 27 and 105 C       Ratio
                     -40 to 105 C         (/V)
   ================  ===================  ==============================  =====
   tt, 4             56 mV                1.73, 1.59, 1.44                1.20
   tt, 8             39 mV                1.13, 0.95, 0.80                1.41
   ss, 4             106 mV               1.95, 1.79, 1.69                1.15
   ss, 8             87 mV                1.30, 1.16, 1.09                1.18
   ff, 4             9 mV                 1.47, 1.22, 0.96                1.52
   ff, 8             11 mV                1.38, 1.13, 0.86                1.59
   ff at 1.71 V, 4   64 mV                1.76, 1.62, 1.51                1.16
   ff at 1.71 V, 8   66 mV                1.65, 1.51, 1.39                1.18
   ================  ===================  ==============================  =====

   The gain falls with temperature at every corner, because the starve devices' V0 falls about
   1 mV/K. The rise at ss in design review Q8 came from slopes of the five-point curves. A unit
   current that rises about 1.35 times from -40 to 105 C would hold K within about 18% at every
   corner, where today's bias falls 2.1 times. A low-vt starve device (w=9, l=0.3 for the
   regular-vt w=12) held tt's lock point within 6 mV, but its zero-temperature point near
   0.85 V lies below ff's lock points, so the ratio rose to 1.91 at ff and drift_margin read
   -4.44% there (ring bench, trial netlist, signoff sim outside CI); it was not kept. In a DC
   scratch run a 3.3 V native nfet over 10 kohm of poly held its current within 6% from -40 to
   105 C across the window at every corner, which is the next V-to-I to try.

Shorter free settling tried
   With 20 ns of free settling in place of 100 ns the first compares at ss read -119.2 to
   -84.7 ps against -143.2 to -90.1 ps (loop deck, ss, outside signoff): the free ring's period
   still falls at closure, while the far plates of band 0's off capacitors charge from 0.26 V
   at 5 ns to 0.44 V at 60 ns. With 30 ns, ctrl, the pump node and the replica loop were within
   0.1 mV of their 100 ns values at closure at tt, ss and ff, but the first compare at ss moved
   from -162.3 to -143.3 ps (loop bench, signoff sim outside CI). The 100 ns stays.

CI time
-------

``.ci/run`` installs the package, runs the tests and then ``signoff run
signoff/capstrobe.toml``, which runs every bench at tt, ss and ff, the sampled rows' seeds with
them, and then the row of each planted fault at every corner. signoff gives each run one core,
and the model and drift benches run their independent ngspice runs side by side, each on one
thread. The table gives each bench and each planted fault at one corner against its budget.
"CPU at tt" is the user and system time of one ``signoff sim`` command with its bench and
ngspice runs, on a shared machine, unless the cell names another run. The last column is the
clean-clone run of ``.ci/run`` on commit 9b62f38, where each figure is the span of a run's
files on a full machine. The last four rows are the planted faults, each with the bench and
row that it reruns. Every run is on schematics.

========================  ======================  ========================================  ============  ====================
Bench or fault            Runs a corner, or       CPU at tt                                 Budget at     Clean-clone run on
                          bench and row                                                     one corner    9b62f38: runs, sum,
                                                                                                          longest
========================  ======================  ========================================  ============  ====================
ring                      nominal                 236 s (26 drift points)                   4 min         3, 788 s, 276 s
edge mux                  nominal                 214 s (signoff sim, Time-step             5 min         3, 832 s, 295 s
                                                  convergence)
counter                   nominal                 161 s, span of its files                  2 min         3, 452 s, 153 s
PFD                       nominal                 147 s (ss 131 s, ff 174 s)                3 min         3, 875 s, 299 s
lock                      nominal                 108 s (ss 97 s, ff 122 s)                 2 min         3, 301 s, 112 s
pump                      nominal, and 20         61 s nominal, 25 to 31 s a sample         60 s a run    23, 744 s, 60 s
                          samples at tt
filter                    nominal                 150 s                                     2 min         3, 393 s, 143 s
empty                     nominal                 211 s                                     3 min         3, 589 s, 208 s
buffer                    20 samples              24 s a sample (ss 23 s, ff 23 s)          20 s a        60, 1086 s, 29 s
                                                                                            sample
offset                    nominal and 20 samples  ``cpu_s`` 26 s nominal, 29 s a            40 s a        63, 2162 s, 71 s
                                                  sample on average                         sample
model                     nominal                 277 s of ``ngspice_cpu_s`` (ss 229 s, ff  8 min, with   3, 727 s, 284 s
                                                  299 s)                                    the drift
                                                                                            case
drift                     trim at 27 C, then      550 s of ``ngspice_cpu_s`` (ss 635 s, ff  none of its   3, 1372 s, 497 s
                          -40 and 105 C           726 s)                                    own
loop                      nominal, 5 ps step      1318 s, of which the closed loop          30 min        3, 4098 s, 1416 s
                                                  1096 s, 30 cycles (ss 1424 and 1200 s,                  (ff)
                                                  35 cycles, ff 1391 and 1130 s)
logic                     no corners              50 s                                      2 min         1, 51 s
logic_watchdog_domain     logic bench,            45 s, no corners (clean-clone run)        15 min for    1, 49 s
                          ``logic_bench``                                                   the faults
                                                                                            together
lock_sampler_late_input   lock bench,             112 s with signoff sim                    as above      3, 110, 93 and
                          ``lock_threshold_max``                                                          100 s
pump_trim_legs_swapped    pump bench,             57 s (clean-clone run on 6eafa60)         as above      3, 62, 60 and 65 s
                          ``pump_trim_law``
pump_trim_legs_bandwidth  model bench,            ``bw_max_mhz`` at tt, ss and ff with      as above      3, 250, 183 and
                          ``bandwidth_max``       the patch applied (clean-clone run)                     200 s
========================  ======================  ========================================  ============  ====================

The clean-clone run on 9b62f38, with the machine to itself, took 2273 s on 8 cores: 1827 s for
the spec rows and 435 s for the planted faults, all four caught, within the 40 minutes for
three corners and 7.9 minutes over the specification's 30. Its figures equal those of the run
on 9ac8378, whose docs it changes only, which took 2533 s with a pump bench run sharing the
machine for its first 10 minutes. The loop used 1206 to 1312 s of CPU a corner there, 1338 to
1498 s on 5b48ac9 and 1102 to 1176 s on 7e9f4d6 with the same deck, so the machine's speed
varies by about a fifth from run to run. The faults took 1127 s on 7e9f4d6, where the
bandwidth fault reran the drift case with the model bench. The runs that the drift bench
repeats add about 670 s of CPU, the PFD bench's loop edges from the ring cell doubled its time
and the offset bench runs at 10 ps. The CPU-at-tt column for the PFD and offset benches is
from before those changes. A shorter free run before closure was tried and not kept (Shorter
free settling tried).

The clean-clone runs on 31ba5ab and b3cb3be, with the same circuits and analog benches and the
logic bench's fourth stop case, took 5194 and 5849 s (4231 and 4759 s for the spec rows, 938
and 1065 s for the faults), with equal figures. Their host ran the unchanged loop deck in 2311
to 2710 s of CPU a corner against 1206 to 1312 s on 9b62f38, about twice as long, so the
table's columns are not comparable with those runs.

Planted faults
   The trim-leg fault swaps the 8-unit and 16-unit legs' trim bits. It has two named entries.
   Aimed at the model bench's bandwidth_max row (pump_trim_legs_bandwidth), it is caught only at
   ff, where ``bw_max_mhz`` reads 15.13 MHz against 6.63 MHz without it (8.44 MHz at tt and
   4.74 MHz at ss under the fault; clean-clone CI run on 6a92b06), because the gain calibration
   reads the code 16 pump at half its current. The pump bench prints ``trim_law_pct``, the largest
   departure of I_cp over the code from its value at code 16 at codes 8 and 31 over the control
   window, and pump_trim_law holds it within 10%, because the calibration scales K by that law.
   It reads 2.54% at tt, 1.70% at ss and 4.23% at ff (pump bench, schematic, clean-clone CI run
   on 295b6d8 for tt and ss, a ``signoff sim`` run for ff), and 299% at tt under the fault. With
   lock_sampler_late_input applied, the lock bench at tt reads threshold_max_ps 125, the sweep's
   120 ps plus 5, because the late flag never sets.

Model bench time
   Each ngspice run of the model bench steps at a fixed largest step, so its time follows its
   simulated length. The detector and pump run warms up for 4 reference cycles instead of 14,
   since its operating point already holds the dummy within 1.2 mV of the pump node (tt, 27 C,
   ngspice outside signoff), the window run ends 5 ns after the close timeout, and the band 0
   scout steps at 9.1 ps. A 45 ps step in place of 50 ps in the detector and pump run moved
   ``overlap_ps`` at 27 C from 12.04 to 9.43 ps, so that run's step is not converged; it is set
   again with the pump's rebuild. A 200 ps largest step there moved the overlap to 20.1 ps and K
   at N = 8 from 0.180 to 0.126, and leaving the calibration pulses out of the -40 and 105 C pump
   runs moved bit 1's slope at -40 C to 0.60 against 0.38 mV/ns, so neither cut was kept.

Drift bench
   The bandwidth fault reran the whole model bench, drift case included, in two rounds of 526
   to 600 s on its two cores. The drift case is now a bench of its own, which trims at 27 C over
   every N as the model bench does, keeps N = 4 and 8, and measures ring, window and pump at -40
   and 105 C side by side. At tt its figures equal the combined bench's. At ss and ff the 27 C
   trim was made over N = 4 and 8 alone before, and N = 4 now trims to 16 in place of 15 at ss,
   at the pump's major carry (3.66 to 7.56 MHz against 4.94 to 5.35 MHz), and N = 4 and 8 to 19
   and 22 in place of 18 and 21 at ff (3.84 to 13.01 MHz against 3.71 to 11.75 MHz; drift bench,
   schematic, signoff sim outside CI).

Offset bench in one session
   A run is one ngspice session in pipe mode, which pauses 0.025 ring periods ahead of the
   guessed first arm to measure the period and lay the frames. It moved the nominal figure by
   0.001, 0.006 and 0.066 ps at tt, ss and ff and took the nominal run at tt from 40.8 to
   25.8 s. The 60 samples took 30.2 s each on average (19.6 to 70.3 s of ``cpu_s``). KLU gave
   the same figures to every printed digit in the offset and edge mux benches at tt, ss and ff
   and took 20 to 35% less CPU in the offset runs and 6 to 14% less in the edge mux bench. The
   pump's level decks and a buffer sample took the same time with either solver and keep Sparse.

Buffer bench
   A sample measures 4 cycles after the 6 it skips, since the output duty settles within 0.01%
   by the sixth cycle at tt and 0.04% at ss. Every band was unchanged and every duty moved by
   0.016% or less (buffer bench, seeds 1 and 2, schematic).

Pump bench
   A mismatch sample runs a current deck with the level deck's settling and pulse times, and
   seeds 1 to 5 at tt gave the same worst mismatch at every code to five digits with both decks.

Ring bench
   The settled start (Ring and band banks) and drift runs of the inner bands only at the
   conditions that bind either outer band brought the bench from 461 s with 56 drift points to
   236 s with 26 at tt, and it took 234 s at ss and 298 s at ff, which misses its 4 minutes
   (ring bench, schematic, signoff sim with 6 to 8 of the 8 cores busy; ring_bench_time).

Edge mux bench
   Each band in use runs once in the band-curve run, at 0.65, 0.9 and 1.15 V, and the start
   runs take their control from a polynomial through the three points. At ff the second start
   run at 400 MHz still misses by 0.27%, so a third is needed (edgemux_bench_time). With 40
   steps a cycle instead of 60 the late cases took a third less time, but ``nat_error_ps`` at
   400 MHz moved from -1.405 to -1.134 ps, so the step was kept (tt, ngspice alone).

Empty-window bench step
   A 20 ps cap with ``trtol`` 3 in place of the 10 ps cap moved its figures by 0.1% or less but
   took 238 s against 225 s (empty bench, tt, schematic, signoff sim), so it was not kept.

Lock bench time step
   The lock bench caps its step at 20 ps with the truncation error test tightened (``trtol``
   3 against ngspice's default of 7), in place of a 5 ps cap. Against the 5 ps run of the tt
   deck in ngspice alone, the largest move of any mid-rail crossing near the 36 judged compares
   is 0.22 ps for UP and DN, 0.56 ps for the sample clock and 0.79 ps for the flops' inputs, in
   82 s against 152 s, where a 10 ps cap at the default ``trtol`` moved them by 0.28, 1.21 and
   0.82 ps. Every one of the 144 flag reads was the same in every run, and the thresholds read
   as before at tt, ss and ff.

PFD time step
   The PFD bench's largest step is 10 ps in place of 5 ps in the clean-edge sweep and the
   loop-edge probe and compare runs. The decks at tt were also run in ngspice alone with other
   steps (schematic). The 10 ps column's loop-edge offsets come from the bench, whose probe also
   runs at 10 ps. ngspice prints a measured time to seven digits, so the slots after 100 ns
   carry 0.1 ps from the printing alone.

   ===========================================  ============  ============  ============  ============
   PFD decks at tt                              2.5 ps        5 ps          10 ps (kept)  20 ps
   ===========================================  ============  ============  ============  ============
   Clean-edge sweep, time points                107,053       55,282        30,260        19,558
   ``reset_ps``                                 153.12        153.17        153.37        153.46
   ``reset_min_ps``                             139.3         139.3         139.6         139.5
   ``offset_ps``                                -0.56         -0.55         -0.54         -0.52
   UP less DN at +2 and -2 ps (ps)              +1.39, -2.47  +1.38, -2.47  +1.13, -2.17  +1.45, -2.44
   Largest change of UP less DN from 2.5 ps     0             0.1           0.3           0.4
   Calibration width, clean edges (%)           +0.083        +0.079        +0.062        +0.060
   Loop-edge offset, 400 and 800 MHz (ps)       -0.49, -1.29  -0.50, -1.30  -0.53, -1.39  -0.44 at 400 MHz
   Loop-edge compare at 400 MHz, time points    30,459        15,464        8,051         4,996
   ===========================================  ============  ============  ============  ============
