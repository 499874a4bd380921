Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. They worked concrete cases through it and reported faults that they could show. The
table keeps each finding, its severity, the fix taken into the plan and the bench, test or row
that covers it. A second review of the plan added cases S1 to S5. "Next milestone" marks a
check whose part is not built yet, and every such item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the kit's ss and ff spread a band plan of 300 to 1060 MHz at tt misses 400 MHz at ff
       and 800 MHz at ss, and extraction takes the rest of the top margin.
     - blocker
     - Band plan of about 265 to 1300 MHz at tt on the wire-loaded schematic, binary band
       steps, each band tuning by at least 1.28 over the window.
     - Ring bench rows ``range_low``, ``range_high``, ``band_overlap`` and ``band_tuning`` at
       tt, ss and ff. The crossings are run with ``make crossings``.
   * - R2
     - sel from a kit flop cannot fall inside a 150 to 350 ps reference pulse at every corner,
       so x0 gets a runt at ss and the window shuts early at ff.
     - blocker
     - Window latch inside the edge mux, set by arm and fb, reset by x0 high and fb low. The
       counter only arms the window a cycle early.
     - Edge mux bench rows ``mux_injected_min``, ``mux_injected_max`` and ``mux_runts``, at
       400 and 800 MHz with the reference 0.5 ns early and 0.8 ns late.
   * - R3
     - A free-running counter puts the reference anywhere in the frame at closure, and an
       injection-free integrator loop is unstable.
     - blocker
     - Preset ctrl by pump pulses, stop the ring with sel held and let the first reference
       edge restart it. A window that saw no injection masks UP, DN and SHARE.
     - Loop bench start (rows ``lock_typical`` and ``lock_corners``). Masking and the
       model's lock from reset are next milestone.
   * - R4
     - With no reference, sel holds x0 low, the ring and counter stop, and DN pumps Cp to
       ground.
     - blocker
     - Release delay of about 1.2 ns in the edge mux lets the ring run on. Four windows
       without injection stop injection and SHARE.
     - Edge mux bench row ``mux_runs_on``. The logic's loss-of-reference case and the model
       case are next milestone.
   * - R5
     - A PFD of kit flops has a 0.52 ns reset overlap at ss, which with 3% pump mismatch
       breaks the phase-error and spur budgets.
     - blocker
     - Tri-state PFD of custom flops with a 100 to 200 ps reset loop, pump mismatch of at
       most 2%.
     - PFD bench rows ``pfd_reset``, ``pfd_dead_zone`` and ``pfd_offset``, pump rows
       ``pump_mismatch``, ``pump_mismatch_samples`` and ``pump_overlap``, loop rows
       ``phase_error`` and ``spur``.
   * - R6
     - SHARE updates V_c part of the way into the next interval, which the loop gain window
       ignored.
     - major
     - SHARE 1.5 ns after the reference edge (a = 0.15), K = 0.30 in a window of 0.214 to
       0.432, the model times SHARE as the circuit does.
     - Filter bench row ``share_delay``. The model's bandwidth rows and ``model_agreement``
       are next milestone.
   * - R7
     - Counting clk_div at two control levels measures only the ring's gain, and too coarsely.
     - major
     - Measure K itself from ring cycles before and after one pump pulse through SHARE.
       Trim codes 8 to 31.
     - The loop bench sets its trim from one pump pulse through SHARE, as the calibration
       does. The logic case is next milestone.
   * - R8
     - A trim frozen at one temperature end leaves the 4 to 10 MHz window at the other.
     - major
     - Give the pump's unit current a temperature coefficient that cancels the ring gain's,
       and restart the sequence on loss of lock.
     - Next milestone (model case across temperature). The pump bench prints the unit
       current at each corner.
   * - R9
     - A lock test with a 2 ps bound on the compare error fails a loop that rests at an
       allowed offset.
     - major
     - Settle within 2 ps of the run's own final mean, and report that mean.
     - ``tests/test_measure.py`` on synthetic edges.
   * - R10
     - A 2 us transistor loop at 800 MHz reaches the 30-minute limit.
     - minor
     - Start from the sequencer's state and stop after 100 reference cycles.
     - The loop bench's ``loop_cpu_s`` figure, recorded in the README's results.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen at cal_lo locks near 0.45 V, so a ring made 5% faster by cooling or a
       rising supply needs ctrl below the window, and nothing re-selects the band.
     - major
     - The band search runs at mid-window and takes the nearest band, and preset pulses go
       both ways. The window must cover half a band step plus the full temperature and
       supply drift at fixed ctrl.
     - Ring bench row ``drift_margin`` at tt, ss and ff (met, 7.0 to 11.8%), the sequencer's
       band search in ``rtl/`` and the logic bench's lock cases.
   * - S2
     - Injection alone makes every window inject and the clk_div count exact, so lock is
       flagged with the ring 4% off and a 400 ps phase error.
     - major
     - A detector at the PFD flags a compare error above about 50 ps. Lock needs 64
       unflagged cycles and clears after several flagged ones, and lock time is taken from
       the same condition.
     - Lock sampler rows ``lock_threshold_min`` and ``lock_threshold_max``, and the logic
       bench's case with the ring 4% off and every window injected.
   * - S3
     - The registers run on clk_ref, so when the reference stops STATUS keeps locked = 1 and
       ref_lost = 0 and an APB access never completes.
     - major
     - The APB block runs on its own bus clock, and locked and ref_lost also leave as pins
       driven from the clk_div domain, tested with clk_ref stopped.
     - Logic bench cases with the reference lost while locked, during calibration and
       during closure, which read STATUS over APB with clk_ref stopped.
   * - S4
     - The phase-error budget is mostly matching, yet the loop bench runs nominal devices,
       so a chip with 10% pump mismatch passes the rows on paper.
     - major
     - A 20-sample mismatch run of mux, PFD and pump finds the zero-net-charge offset at each
       corner, and its worst deviation is added to the phase error and carried into the spur.
     - Offset bench row ``offset_mismatch`` (20 samples at tt, ss and ff) and the goals
       ``phase_error_mismatch_ps`` and ``spur_mismatch_ratio``; all three are unmet and
       listed.
   * - S5
     - An odd Gray cycle changes two bits at its wrap, and clk_div and the state cross
       separately, so a calibration count can be off by N and K by 1.5.
     - major
     - Calibrate at N = 8 with a 16-state Gray counter sampled at once at the reference
       edge, and correct the clk_div count with the extra bit.
     - Counter bench Gray step check (``counter_errors``) and the logic bench's calibration
       counts at N = 5 and 7.

Review of the first transistor loop
-----------------------------------

The first closed loop was read period by period from its waveforms and run at two crossings. Figures in this table are from the block benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss refp_n rose 5 ps after fb, so the x0 fall after each injection waited on the refp_n-gated foot device and the period after injection was 41 ps long.
     - blocker
     - refp_n is released from the latch's reset term as soon as x0 has risen, not through the latch.
     - Edge mux row ``mux_refp_lead`` (120 to 251 ps against 100 ps, met at tt, ss and ff).
   * - C2
     - The reference path into x0 has a fixed slew while fb's follows the band, so the skew ran from -12 ps at ff to +44 ps at ss.
     - blocker
     - Replica reference edges, a three-inversion stage and a skewed single stage were tried; none held 5 ps, because at ss the window opens only 270 ps before fb falls.
     - Edge mux row ``mux_skew`` (unmet, listed with its three attempts), loop ``phase_error`` and ``spur``.
   * - C3
     - The loop settled with a 23.6 ps compare offset at ss, from the pump's overlap charge and the detector seeing refp_n and fb at different slews.
     - major
     - Narrower pump switches, and detector input buffers that square both edges. The budget is given term by term in the design notes.
     - Rows ``pump_overlap`` and ``pfd_offset_loop`` (both unmet, listed) and the offset bench.
   * - C4
     - ctrl carried about 45 mV of ring kickback at every edge, which SHARE samples.
     - major
     - A poly resistor and MIM capacitor between ctrl and each stage's starve gates.
     - Ring bench row ``ctrl_ripple`` (2.8 to 3.1 mV against 5 mV, met).
   * - C5
     - A railed pump node took 56 ns to recover.
     - major
     - A window detector switches the replica amplifier's input to a mid-window tap while the pump node is outside the window.
     - Pump row ``pump_recovery`` (16 ns at tt, 6 ns at ff, 46 ns at ss unmet, listed).
   * - C6
     - The window latch could power up set with nothing to clear it, and the loop bench started the ring through an .ic inside the mux.
     - major
     - win_rst clears the latch, and close holds it with the release timer stopped until the first reference edge or a timeout.
     - Edge mux rows ``mux_power_up``, ``mux_close_restart``, ``mux_close_timeout`` and ``mux_close_runs_free``; the loop bench starts from closure.
   * - C7
     - The counter bench picked its clock by corner name and failed at ff, 105 °C and 1.71 V.
     - minor
     - The counter bench measures the ring's top frequency at its own conditions and clocks the counter 1.1 times faster.
     - Row ``counter_errors`` at tt, ss and ff, and at both crossings.
   * - C8
     - The loop deck could not start at ff, 105 °C and 1.71 V.
     - major
     - The loop starts from closure with no .ic inside a block.
     - Loop bench at the crossings, not run yet (listed as ``crossing_loop``).
   * - C9
     - At ss and -40 °C the trim ran out (trim 31 gave K = 0.200) and the lock point sat near the window's top.
     - major
     - The pump's unit current falls with temperature (0.45 to 0.49 of its cold value at 105 °C) and the bands were widened.
     - Rows ``pump_unit_tc`` and ``drift_margin``; the model's bandwidth rows are unmet (listed).
   * - C10
     - Duty was judged only at 800 MHz on a free-running ring.
     - minor
     - The duty bench runs its samples at the bands nearest 400 and 800 MHz, and the loop bench prints the locked clk's duty.
     - Row ``duty`` and the loop's ``clk_duty_pct``. The duty row gains the two crossings once they are locked as corners.

Review of the plan for the logic and the model
----------------------------------------------

The changes for the logic and the model were reviewed before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With one reference edge missing the ring restarts late and the next frame was taken as lost.
     - minor
     - None to the architecture.
     - Logic bench case with one missing edge; it locks again without ref_lost, but only after the sequence restarts (listed as ``missing_edge_relock``).
   * - L2
     - Loss of reference before closure was never seen and corrupted the calibration.
     - major
     - A reference watchdog in the clk_div domain in every step, and a close timeout in the mux.
     - Logic bench cases with the reference lost during calibration and closure; row ``mux_close_runs_free``.
   * - L3
     - Equalising Cp to ctrl passed an empty window's DN charge onto ctrl.
     - major
     - The PFD resets at each release and flags the empty window, and the filter restores Cp from a follower of ctrl with no SHARE after it.
     - Empty bench rows ``filter_empty_one`` and ``filter_empty_four`` (0.8 to 1.2 mV against 2 mV), ``filter_empty_shares``, PFD rows ``pfd_release`` and ``pfd_empty_width``.
   * - L4
     - A band tuning of 1.28 left about 1% of the window for drift.
     - major
     - A drift margin row replaces the tuning rule, and the bands now tune 1.71 to 1.78 times.
     - Ring bench row ``drift_margin``.
   * - L5
     - Settling counted in whole reference cycles passed a model 65% off in bandwidth.
     - major
     - The settling time within 2% of a 200 ps step is read the same way from the transistor loop's and the model's compare errors and compared. A recurrence fit of K and a gave no figure where the transistor loop's response holds a mode that the recurrence lacks (ss).
     - Row ``model_agreement`` (unmet at tt and ss, listed) and the settling time's tests on synthetic sequences.

Found in the closed loop at ss
------------------------------

These came from reading the ss loop's waveforms period by period after the first
clean-clone run of this milestone, where the ss loop did not lock.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The counter's reset, released 0.7 ns after the restart's reference edge, reached the flops as the restart edge's clock rose at ss, so the first frame was one ring cycle short.
     - blocker
     - The counter releases its flops on the first clock fall after ``rst_n`` rises.
     - Row ``counter_errors`` (the bench releases reset with the clock high); the ss loop's first window.
   * - W2
     - The window opened 0.19 ns before fb fell at ss, so a ring 0.2 ns late met a reference already high, and the blind compare read DN and pushed it later.
     - blocker
     - The window's set path is faster (lead about 0.3 ns) and its keep stack stronger, so a blind compare reads UP; the preset leaves the ring early.
     - Loop bench at ss (``lock_corners``); the blind start was cleared later by a preset margin of a quarter step, the model's measured set delay and its window run in the loop's band; the model's ring still runs 1.2% fast at the ss preset (``model_window_open``).

Review of the second loop
-------------------------

The landed loop was run again on a clean clone and its clk waveform was read on its own
(an FFT of the voltage, and the rising edges folded by their place in the reference cycle).
Both agreed with the loop bench within 0.5 dB and 0.1 ps. The two crossings were run once at
the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The detector aligned refp_n with fb, whose paths to x0 differ, so the phase error was the mux's path skew (42.4, 78.1 and 17.8 ps at tt, ss and ff).
     - blocker
     - The detector compares the two x0 edges that injection chooses between: x0's injected rise, taken once refp_n has fallen in the window, and the rise of a natural-edge replica (nat) of the output stage driven by fb, loaded with copies of x0's loads.
     - Edge mux rows ``mux_nat`` (nat against x0's free rise) and ``mux_skew`` (injected against free rise at a zero compare); loop rows ``phase_error`` and ``spur``.
   * - P2
     - The detector's raised-threshold input buffers turned fb's slow fall into an offset (``pfd_offset_loop`` up to 7.6 ps) and a mismatch spread that was not explained.
     - major
     - Two identical inverter input stages that switch near D1's input threshold, with the refp_n flag on the rail side of UP's clock stack and the same device held on in DN's.
     - Row ``pfd_offset_loop`` with x0 and nat from the ring (unmet at ss, listed); ``offset_mismatch`` (unmet, listed with the offset bench's compare).
   * - P3
     - The pump's overlap charge does not scale with its current (15 to 19 ps against 4 ps).
     - major
     - A unit current about four times larger with Cp and Cc scaled to keep K and a, and drivers sized for their switches. Not built yet.
     - Row ``pump_overlap`` (unmet, listed), with ``pump_recovery`` and ``pump_mismatch_samples``.
   * - P4
     - The trim is set at vcal_mid where the loop does not run, and the unit current falls with temperature while the ring's gain falls too.
     - major
     - A beta-multiplier bias, a flatter ring gain and a second gain measurement at the lock point. Not built yet.
     - Rows ``bandwidth_min``, ``bandwidth_drift_min`` and ``bandwidth_drift_max`` (unmet, listed), ``ring_gain_flatness``.
   * - P5
     - CI took 5005 s of its 7200 s limit before the layout and the flow.
     - major
     - Each bench and fault has a measured CPU budget, the loop runs only as long as its settle fit needs, and the sampled benches simulate only the windows they measure.
     - The CPU table in the design notes and the run time that ``.ci/run`` prints, recorded in the README.
   * - P6
     - At ss the preset left the ring late and the loop's first 45 windows opened blind; the model opened its window at fb's rise.
     - major
     - The preset leaves the ring a quarter to one and a quarter pulse steps fast, and the model opens the window after the set delay measured at the corner.
     - Logic bench case ``preset_direction``; the loop bench's first windows at ss; ``model_agreement``.
   * - P7
     - The model bench gave no drift figure at ff.
     - major
     - The sampler's threshold fit counted no zero-error compare and read 0 ps, so every compare was flagged; each drift temperature now takes its own window and pump runs, sampler included.
     - Rows ``bandwidth_drift_min`` and ``bandwidth_drift_max``, now with a figure at ff.
   * - P8
     - At ss, 1.71 V and -40 °C the band search cannot bracket 800 MHz and the lock sampler misreads. The ring bench there reads a search-bracket margin of -10.1%, with band 0 at vcal_mid 10% short of 840 MHz. The margin of -0.11% at the ss corner is at 105 °C.
     - blocker
     - Not built yet: a band plan and search for that corner, a drift margin from either end of the temperature range, and a sampler threshold that tracks the detector.
     - The model and loop benches were run there once (design notes, model and loop at the crossings); listed as ``crossing_model`` and ``crossing_loop``.
   * - P9
     - At ff, 1.71 V and 105 °C the model never locks.
     - blocker
     - Not built yet: a sampler threshold that tracks the detector over temperature and supply, and the pump's ratio and overlap held there.
     - As for P8.

Review of the phase-error landing
---------------------------------

The landed x0 and nat compare was run again from a clean clone of main, which passed in 1660 s on
8 cores with the spec rows open and all three planted faults caught. Three checks outside the
project read only the loop's clk waveform (the injected period against the others, an FFT of the
clk voltage, and the injected period cycle by cycle) and gave a phase error of 8.46, 9.30 and
3.65 ps at tt, ss and ff against the loop bench's 8.44, 9.22 and 3.53 ps, with the spur within
1.1 dB. The loop deck of that run was then run in ngspice alone at smaller largest steps, with
nothing else changed. Q6 to Q12 came from a reading of the planned changes and the queued work
on the planted faults, each case checked against the design before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The loop's 20 ps largest step is not converged. Read from the clk edges at 20, 10, 5 and 2.5 ps, the phase error is 8.46, 13.32, 13.92 and 13.90 ps at tt, 9.30, 10.19, 10.09 and 9.97 ps at ss, and 3.65, 4.15 and 3.65 ps at ff (2.5 ps not run there), and the spur at tt falls from -43.0 dBc at 20 ps to -39.5 and -39.1 dBc at the finer steps. The stretch row of 10 ps, reported met, misses at tt by about 4 ps. The deck takes 555, 1107, 1865 and 3059 s of ngspice at tt at those steps.
     - major
     - Fixed. The loop deck's largest step is halved until the phase error moves by less than 0.5 ps and the spur by less than 1 dB, and every loop row is read at that step. Each bench that reads a time of a few picoseconds has its step set the same way once, at its worst corner. A step is never coarsened to save CI time.
     - The convergence table in the design notes (section Time-step convergence, made by ``make convergence``), and ``phase_error``, ``spur``, ``phase_error_stretch`` and ``model_agreement`` read at the converged step in the loop bench.
   * - Q2
     - The model's small-signal loop gain is about half the transistors' at tt and wrong the other way at ss. After the 200 ps step at tt (5 ps step) the transistor error falls by 0.67 a cycle (K about 0.33) and the model's by 0.81 (K 0.18). At ss the model settles in two compares to 12.7 ps at trim 31 while the transistors settle slowly to -2.4 ps, and the model's fit reads a down to up ratio of 0.77 and an overlap of -81.6 ps at 27 °C, where the pump bench reads 1.56% and 18.8 ps. By charge alone the pump at trim 23 moves ctrl by about 25 mV per ns of error, the transistor loop by 28 to 43 mV/ns near lock and the model by 17.6 mV/ns. The bandwidth rows are read from this model.
     - major
     - Open, with the pump rework. The compare charge is to be fitted from runs driven by the loop's own edges at the lock point's ctrl over small and large errors, and the pump made linear through its offset. Where the fit and the pump bench disagree on ratio and overlap, the wrong one is to be found.
     - Open. ``model_agreement`` at every corner, and a pump figure of the charge per ps under 20 ps against that at 50 to 1000 ps.
   * - Q3
     - At ss the step's correction arrives over three cycles. After the 200 ps step the compare error reads 9.4, 18.5 and 19.3 ps before it falls, and at a 5 ps step a compare 12.5 ps the other way still moves ctrl down by 0.04 mV after the step's DN pulse. The pump takes 46 ns at ss to recover, so each step carries the tail of the one before, which the model lacks (434% at ss). The model's compare-step table at ss is not monotonic for the same reason.
     - major
     - Open, with the pump rework. The pump is to come back within 1% of its settled current 20 ns after a 1 ns pulse at every corner, and the model's pump run is to space its compares so that no step carries another's tail, or the model is to carry the memory.
     - Open. ``pump_recovery`` at every corner, and ``model_agreement`` at ss.
   * - Q4
     - The transistor loop starts 169 ps from lock at ss and 210 ps at ff, so 19 of the 50 cycles are spent settling before the step, and at ss the error is still 3.7 ps from its final value when the step comes.
     - minor
     - None to the start. It stays the sequencer's preset, which by design leaves the ring a quarter to one and a quarter pulse steps fast (Q6).
     - The loop bench prints its first compare error beside the model's (``first_error_ps`` and ``first_error_model_ps``).
   * - Q5
     - The offset's mismatch spread is not split by block. ``offset_mismatch`` reads a sigma of 11.4, 13.5 and 9.1 ps against 3.7 ps, of which the replica holds 2.6 to 2.7 ps and the pump's current mismatch about 2 ps. The rest, about 12 ps at ss, is not placed, and the phase error plus three sigma reads about 50 ps against 25 ps.
     - major
     - Split. ``make offset_split`` runs the samples with mismatch in one block at a time; the pump's switches give 11.08 of the 11.40 ps at tt and 12.80 of 13.53 ps at ss, the detector's two blocks 2.8 to 3.3 ps each, the edge mux about 1 ps. The resize belongs to the pump's rebuild.
     - Open. The split is recorded (design notes, Mismatch offset bench); ``offset_mismatch`` and the goals ``phase_error_mismatch_ps`` and ``spur_mismatch_ratio`` stay unmet.
   * - Q6
     - The converged step cannot be paid for by starting nearer lock. One preset step is about 3.8% or 380 ps a frame at N = 8, so the first compare is 95 to 475 ps by design. At 5 ps the 50 cycles take 1865 s of ngspice at tt and about 235 s of fits, and no transistor lock state exists for a run that starts in lock.
     - major
     - Fixed. The 200 ps step is taken five cycles after closure, and model and transistors are compared from the same closure state over the closure transient and the step. The run ends once its last 15 cycles are in lock, with a cap, and phase error and spur stay on those 15 cycles of the transistor loop.
     - The loop bench's CPU in the design notes (section CI time) and the CI time recorded in the README.
   * - Q7
     - Scaling the pump's current and Cp and Cc by four does not keep K. The stage filters hang about 1.6 pF on ctrl beside Cp's 0.2 pF and Cc's 0.6 pF, so four times the current over Cp and Cc scaled by four and the stage filters as they are gives about twice today's K, which at ff pushes the trim below code 8 and K at code 8 above the 10 MHz bound. A quarter of the overlap still leaves 4.7 ps at ss and code 8 against 4 ps.
     - major
     - Open, with the pump rework. The whole charge on ctrl is to scale with the current, the stage filters' capacitors included, by about five times for the overlap row, with the trim re-centred.
     - Open. K at every corner from the transistor loop beside the model's, and ``pump_overlap`` at code 8.
   * - Q8
     - No bias temperature coefficient holds K at every corner while the ring's gain depends on where it locks. The ring's relative gain at lock rises 2.2 times from -40 to 105 °C at ss (0.29 to 0.63 /V) and falls at tt, so the unit current's ratio over that span would have to be below 0.9 at ss and above 0.59 at tt.
     - major
     - Measured. ``make ring_gain`` gives the gain at the lock points of N = 4 and 8 from -40 to 105 °C: it falls 1.15 to 1.59 times at tt, ss, ff and ff at 1.71 V, and does not rise at ss. A unit current that rises about 1.35 times over the range would hold K within about 18%. A low-vt starve device was tried and not kept; no ring change has landed.
     - Open. The table is in the design notes (Ring gain at the lock point over temperature); ``ring_lock_gain_temperature`` and the drift rows stay open.
   * - Q9
     - Decks that build x0, nat or the ring's load on ctrl from the ring's parts break once the ring is drawn. The PFD bench builds x0 and nat from delay stages, band banks and the edge mux, and the pump decks hang four delay stages on ctrl, while the extracted ring is one flat cell.
     - major
     - In part. The PFD bench's loop edges come from the ring cell, stopped by close and restarted by the reference. The pump decks' ring load (``ring_control_load``) still builds four delay stages; the change is built with the pump's rebuild, not yet landed.
     - Open. The PFD and model benches run on the ring's extraction.
   * - Q10
     - The replica cannot match a load outside the drawn cell. x0 drives the counter's first clock inverter outside the ring cell while its copy on nat is inside, and a 10 fF route is 3 to 7 ps against the 3 ps of ``mux_nat``.
     - major
     - Fixed on the schematic. The counter's first clock inverter sits in the ring cell beside x0 (port ``ckn``), and x0, nat and x2 carry equal 10 fF route estimates in ``mdll``; ``mux_nat`` moved by at most 0.02 ps.
     - Open until the extraction. ``mux_nat`` and ``phase_error`` on the extraction.
   * - Q11
     - SHARE's edges kick the pump node by about 100 mV and ctrl by +22 and -14 mV for about 100 ps each reference cycle. At one edge the pump node rises from 0.908 to 1.005 V and ctrl from 0.908 to 0.931 V over 80 ps at tt, and both dip to 0.846 and 0.895 V at the other. The net charge is small (0.23 fC of injection), and ``ctrl_ripple`` does not read it.
     - minor
     - Open, with the pump rework, whose larger Cp and Cc cut the kick by as much. The filter's note in the design notes is to say what the spike is and what reaches the ring.
     - Open. ctrl's peak excursion at SHARE in the loop bench at every corner, beside ``ctrl_ripple``.
   * - Q12
     - No planted circuit fault moves a model row. The pump's trim-leg fault was re-aimed from ``bandwidth_max`` at ``pump_trim_law``, a pump-bench row, and the lock sampler's fault fails ``lock_threshold_max``, a block row, while the specification asks for one circuit fault that moves a row of the model.
     - major
     - Fixed. A second named fault applies the pump's trim-leg patch and is aimed at ``bandwidth_max``, with its CPU counted in CI's budget.
     - The planted fault ``pump_trim_legs_bandwidth``.
   * - Q13
     - After a loss of reference the locked pin rose for one clk_div cycle once the reference returned.
     - major
     - Fixed. The lock clears on the acknowledging edge, and ref_lost waits for it.
     - Logic bench row ``lock_after_loss``.
