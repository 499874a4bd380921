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
     - Row ``duty`` and the loop's ``clk_duty_pct``.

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
     - At ss, 1.71 V and -40 °C the band search cannot bracket 800 MHz and the lock sampler misreads.
     - blocker
     - Not built yet: a band plan and search for that corner, a drift margin from either end of the temperature range, and a sampler threshold that tracks the detector.
     - The model and loop benches were run there once (design notes, model and loop at the crossings); listed as ``crossing_model`` and ``crossing_loop``.
   * - P9
     - At ff, 1.71 V and 105 °C the model never locks.
     - blocker
     - Not built yet: a sampler threshold that tracks the detector over temperature and supply, and the pump's ratio and overlap held there.
     - As for P8.
