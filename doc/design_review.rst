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
     - The loop bench picks its band this way. The ring's drift at fixed ctrl was run at
       -40, 27 and 105 °C and 1.71, 1.8 and 1.89 V: the window covers half a step plus the
       drift at tt and ff, and falls 0.7% short at ss (still open, listed). The sequencer is
       next milestone.
   * - S2
     - Injection alone makes every window inject and the clk_div count exact, so lock is
       flagged with the ring 4% off and a 400 ps phase error.
     - major
     - A detector at the PFD flags a compare error above about 50 ps. Lock needs 64
       unflagged cycles and clears after several flagged ones, and lock time is taken from
       the same condition.
     - The loop bench already judges lock from the compare error. The lock detector is next
       milestone (listed).
   * - S3
     - The registers run on clk_ref, so when the reference stops STATUS keeps locked = 1 and
       ref_lost = 0 and an APB access never completes.
     - major
     - The APB block runs on its own bus clock, and locked and ref_lost also leave as pins
       driven from the clk_div domain, tested with clk_ref stopped.
     - Next milestone (listed).
   * - S4
     - The phase-error budget is mostly matching, yet the loop bench runs nominal devices,
       so a chip with 10% pump mismatch passes the rows on paper.
     - major
     - A 20-sample mismatch run of mux, PFD and pump finds the zero-net-charge offset at each
       corner, and its worst deviation is added to the phase error and carried into the spur.
     - The pump mismatch row runs 20 samples, and the PFD offset was run with 20 samples.
       The combined mismatch run is not built (still open, listed).
   * - S5
     - An odd Gray cycle changes two bits at its wrap, and clk_div and the state cross
       separately, so a calibration count can be off by N and K by 1.5.
     - major
     - Calibrate at N = 8 with a 16-state Gray counter sampled at once at the reference
       edge, and correct the clk_div count with the extra bit.
     - The select counter's netlist states which bits change at the wrap for N = 5 and 7.
       The calibration counter is next milestone (listed).
