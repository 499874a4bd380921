capstrobe datasheet
===================

capstrobe is a multiplying DLL for the clock and strobe timing of a DRAM controller PHY in
SKY130. It multiplies a 100 MHz reference by N = 4 to 8 into 400 to 800 MHz at 1.8 V ± 5% from
-40 to 105 °C. On slow silicon at 1.71 V and -40 °C the band search fails at N = 8 and has no
margin at N = 7, so 800 MHz, and on some parts 700 MHz, is not reached there. A five-stage
current-starved ring runs at N times the reference. Once every N ring cycles the edge
multiplexer holds the ring's own rising edge and lets the reference edge through in its place,
so the phase that the ring has accumulated is reset every reference cycle and the ring's noise
is filtered far more strongly than in a PLL. The loop only has to trim the ring's frequency.

Operation
---------

The select counter, clocked by the ring, raises ``arm`` in the last ring cycle of each frame.
The edge mux then sets its window latch (``sel``) while fb is high. The ring's next falling
fb edge no longer raises x0, and the reference edge, gated to ``refp_n``, raises it instead.
The latch clears once x0 is high and fb is low. If no reference comes, a release timer clears
it about 1.2 ns after fb falls, and the ring runs on with one stretched cycle.

The PFD compares the two x0 edges that injection chooses between. The injected edge is x0's
rise inside the window, taken only once ``refp_n`` has fallen in that window. The ring's own
edge comes from ``nat``, a copy of the mux's output stage driven by fb with the same loads as
x0, which rises when x0 would have risen without injection. The charge pump puts the
difference on its own capacitor Cp. About 1.5 ns after the
reference edge, once UP and DN have opened, the SHARE switch spreads that charge over Cp and
the control capacitor Cc. ctrl therefore moves by one small step a reference cycle, with no
pump ripple. A higher ctrl makes the ring faster.

A window that closes with DN set and no reference edge seen is empty. The PFD then raises
its ``empty`` pulse and resets at the release, the loop filter restores Cp from a buffered
copy of ctrl, and no SHARE follows. A missing reference edge therefore leaves ctrl where it
was.

The loop gain of one compare is

    K = g * I_cp / (f_ref * (Cp + Cc))

where g is the ring's relative gain (df/dV)/f at the lock point. The pump trim sets I_cp so
that the gain count reads K = 0.23. At the lock point the model's K spans 0.18 to 0.26 at tt,
0.35 to 0.41 at ss and 0.27 to 0.33 at ff over N = 4 to 8, so the bandwidth spans 3.3 to
9.0 MHz over the corners (model bench).

Ports
-----

The analog loop is the subcircuit ``mdll`` in ``circuits/mdll.sp``. Its control inputs are
1.8 V logic levels driven by the logic described in the next section.

.. list-table:: mdll ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 100 MHz reference, 50% duty
   * - n0, n1, n2
     - in
     - N, with n2 the most significant bit: 100 to 111 select 4 to 7, and 000 selects 8
   * - band0 to band3
     - in
     - Band code, band0 the least significant bit. A higher code adds capacitance and
       lowers the frequency.
   * - trim0 to trim4
     - in
     - Pump current in units of about 2.8 uA (tt, 27 °C), trim0 the least significant bit.
       The unit falls with temperature to cancel the ring's rising gain. The logic uses codes
       4 to 31 in its search.
   * - hold
     - in
     - High ties ctrl to vcal_mid (the control window's middle, 0.85 V at 1.8 V) and Cp to
       ctrl
   * - cal_up, cal_dn
     - in
     - Calibration requests, taken only while loop_en is low. Each rising edge gives exactly
       one UP (DN) pump pulse one ring period wide, from the next nat rise to the following
       one. Hold the request high for at least two ring periods.
   * - loop_en
     - in
     - Enables the PFD compare. While it is low the PFD is held reset and only calibration
       pulses reach the pump.
   * - inj_en
     - in
     - Enables ``arm``, and so the window and injection
   * - win_rst
     - in
     - High clears the window latch and keeps it clear, so the ring runs free without
       injection
   * - close
     - in
     - A rising edge sets the window latch and stops the release timer, so the ring stops
       with x0 low at its next pass. The next rising reference edge injects and restarts the
       ring, after which the latch works normally even if close stays high. close acts
       again only after it has been low. Without a reference edge within about one reference
       period (8 to 15 ns), the hold ends and the ring runs free.
   * - rst_n
     - in
     - Low resets the select counter, including its Gray count
   * - clk
     - out
     - Output clock into the 0.3 pF clock tree
   * - clk_div
     - out
     - Ring divided by N, rising on the window's edge
   * - g0 to g3
     - out
     - 16-state Gray count of ring cycles, g0 the least significant bit. Exactly one bit
       changes each ring cycle, so the logic samples all four at the reference edge.
   * - late, early
     - out
     - Lock sampler flags. late is set when UP is still high a fixed delay after the compare
       (the ring is late), early when DN is. Each flag holds until the next compare and
       marks a compare error above about 50 ps (30 to 80 ps at every corner).
   * - up, dn
     - out
     - PFD outputs. The logic does not use them.
   * - vdd, vss
     - supply
     - 1.8 V ± 5%

Logic
-----

The logic top level is ``capstrobe_top`` in ``rtl/``. It runs the start-up sequence, detects
lock and loss of reference, and contains the register block. It has three clocks. clk_ref
is the 100 MHz reference, clk_div is the ring divided by N from the select counter, and pclk
is the bus clock of the register block. Signals cross between the domains through two-flop
synchronisers.

reset_n is asynchronous and active low. Each clock domain leaves reset on its own second
clock edge after reset_n rises. Note that clk_div only starts once the sequencer has released
the select counter on the first reference edge, so the clk_div domain leaves reset a few
reference cycles after the others. Loss of reference is detected in the clk_div domain,
because clk_ref stops with the reference, and the ``locked`` and ``ref_lost`` pins are driven
from that domain.

.. list-table:: capstrobe_top ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - reset_n
     - in
     - Asynchronous reset, active low
   * - clk_ref
     - in
     - 100 MHz reference
   * - clk_div
     - in
     - From mdll clk_div
   * - gray[3:0]
     - in
     - From mdll g3 to g0, sampled on clk_ref
   * - late, early
     - in
     - From the mdll, synchronised to clk_ref
   * - n[2:0]
     - out
     - To mdll n2 to n0. Holds 000 (N = 8) until closure, then the configured N.
   * - band[3:0]
     - out
     - To mdll band3 to band0
   * - trim[4:0]
     - out
     - To mdll trim4 to trim0
   * - hold, cal_up, cal_dn
     - out
     - To the mdll pins of the same names
   * - loop_en, inj_en
     - out
     - To the mdll, forced low while ref_lost is high
   * - win_rst, close
     - out
     - To the mdll, driven on the falling edge of clk_ref
   * - rst_n
     - out
     - Select counter reset, to mdll rst_n
   * - locked
     - out
     - High while locked, driven from the clk_div domain and low while ref_lost is high
   * - ref_lost
     - out
     - High from loss of reference until the sequence has restarted, driven from the
       clk_div domain
   * - pclk
     - in
     - APB clock
   * - psel, penable, pwrite
     - in
     - APB control. A write takes place when all three are high.
   * - paddr[7:0]
     - in
     - Byte address
   * - pwdata[31:0]
     - in
     - Write data
   * - prdata[31:0]
     - out
     - Read data, 0 while psel is low or at an unused address
   * - pready
     - out
     - Always high, so every access ends without wait states
   * - pslverr
     - out
     - High during a CTRL write whose N lies outside 4 to 8

Registers
---------

The register block runs on pclk and answers while clk_ref is stopped. Status reaches it
through synchronisers, so it lags the logic by a few pclk cycles and reads 0 while reset_n is
low. A multi-bit status field is taken only when two successive samples agree, so you never
read a value caught while it changed. Bits not listed read 0 and ignore writes.

.. list-table:: Register map
   :header-rows: 1

   * - Register
     - Address
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - CTRL
     - 0x00
     - 0
     - enable
     - RW
     - 1
     - Runs the sequence. 0 stops it in OFF.
   * -
     -
     - 7:4
     - n
     - RW
     - 8
     - N, 4 to 8
   * -
     -
     - 9
     - band_override
     - RW
     - 0
     - Skips the band search and uses the BAND value
   * -
     -
     - 10
     - trim_override
     - RW
     - 0
     - Uses the TRIM value as the pump trim
   * - STATUS
     - 0x04
     - 0
     - locked
     - RO
     - 0
     - The locked pin, synchronised to pclk
   * -
     -
     - 1
     - lock_lost
     - W1C
     - 0
     - Lock was lost
   * -
     -
     - 2
     - ref_lost
     - W1C
     - 0
     - The reference was lost
   * -
     -
     - 3
     - cal_fail
     - W1C
     - 0
     - Band search or gain calibration failed
   * -
     -
     - 4
     - bad_config
     - W1C
     - 0
     - A CTRL write was refused
   * -
     -
     - 11:8
     - state
     - RO
     - 0
     - Sequencer state, as numbered in the sequence table
   * - BAND
     - 0x08
     - 3:0
     - band
     - RW
     - 8
     - Written value is the override band. Reads the override band while band_override is
       set, otherwise the band in use.
   * - TRIM
     - 0x0C
     - 4:0
     - trim
     - RW
     - 16
     - Written value is the override trim. Reads the override trim while trim_override is
       set, otherwise the trim in use.
   * - COUNT
     - 0x10
     - 11:0
     - count
     - RO
     - 0
     - Change in the ring count made by the calibration pulse (256·K at trim 16), 0 after a
       failed calibration and limited to 4095

The reset values of BAND and TRIM are those of the written override values. With the
overrides off, both registers read 0 in reset and then the codes in use, which are 8 and 16
at the start of the sequence.

Every accepted write to CTRL, BAND or TRIM restarts the sequence, which takes the
configuration at that moment. To run with a fixed band, write BAND first and then CTRL with
band_override set. The last write decides.

A CTRL write with N outside 4 to 8 changes nothing, answers with pslverr and sets
STATUS.bad_config. The sticky flags in STATUS are cleared by writing 1 to them. A flag that
is set again in the same pclk cycle stays set, and ref_lost cannot be cleared while the
ref_lost pin is high.

Start-up sequence
-----------------

CTRL resets with enable set and N = 8, so the sequence starts by itself once reset_n rises.
The times below are in reference cycles (10 ns). Band search and gain calibration count ring
cycles with the select counter at N = 8, and the N set in CTRL reaches the counter only at
closure. In each reference cycle the logic takes the ring cycles modulo 16 from the Gray
count and picks the multiple of 16 from the clk_div edges.

.. list-table:: Sequence
   :header-rows: 1

   * - State
     - Action
     - Reference cycles
   * - 1 BIAS
     - hold and win_rst are high, loop_en and inj_en low, band 8, trim 16 and N = 8. The
       select counter's reset is released on the first edge. The bias and ctrl settle with
       the ring free.
     - 100
   * - 2 SEARCH
     - Binary search for the band, starting at 8 with ctrl held at vcal_mid. Each trial waits
       4 cycles for the count to settle and then counts ring cycles for the rest of its 68
       cycles. A band whose count reaches 64·N is fast and keeps its bit, because a higher
       code runs slower. Band 0 is counted in a fifth trial only when every earlier trial was
       slow. The search then picks the slowest fast band or the next slower band, whichever
       count lies nearer 64·N, and releases hold. With band_override the search is skipped
       and the band is taken from BAND.
     - 273, or 341 with band 0
   * - 3 GAIN_FIRST
     - hold is low and trim is 16. Waits 4 cycles, then counts ring cycles over 256.
     - 260
   * - 4 GAIN_PULSE
     - cal_up is high for one cycle, which gives one UP pulse one ring period wide. The
       state waits for the SHARE that follows.
     - 4
   * - 5 GAIN_SECOND
     - Counts again as in GAIN_FIRST. The difference of the two counts is COUNT, which is
       256·K at trim 16 (about 59 at K = 0.23).
     - 260
   * - 6 TRIM
     - Picks the trim code from 4 to 31 whose K (COUNT × code / 16 / 256) lies nearest 0.23,
       or the TRIM value with trim_override. It then finds the number of preset pulses (0 to
       15) at that code that brings the second count nearest 256·N while leaving the ring
       fast of it by at least a quarter of one pulse's step.
     - 50
   * - 7 PRESET
     - Gives the preset pulses on cal_up (ring slow) or cal_dn (ring fast), each one cycle
       high and one every two cycles, then waits 3 cycles for the last SHARE. The ring is
       left a quarter to one and a quarter steps fast of its target, because a late ring's
       windows open with the reference already high. It ends by
       asserting the select counter reset and setting n to the configured N.
     - 4 with no pulse, 2p + 3 with p pulses
   * - 8 CLOSE
     - close rises and win_rst falls on the falling reference edge, so the ring stops in its
       window. The next rising reference edge, 5 ns later, injects and restarts the ring.
       That edge also releases the counter reset and raises inj_en; the counter lets its
       flops go on the ring's first clock fall after the release, so the restart edge is not
       counted. close falls on the following falling edge.
     - 1
   * - 9 SETTLE
     - Injection runs with loop_en low. The first frame after the counter reset is longer
       than N at N = 4 to 7, so the first windows open late and take the reference on its
       level. The compare waits until the frames are back in step.
     - 8
   * - 10 TRACK
     - loop_en is high and the loop runs. locked is set after 64 clean cycles in a row.
       Without lock within 1024 cycles the loop is opened and the sequence restarts at BIAS.
     - 64 or more
   * - 11 FAIL
     - The search found no band, or the calibration pulse moved the count by less than 8.
       hold stays high and the loop open until the next restart.
     -
   * - 0 OFF
     - Entered when CTRL.enable is 0. The select counter is held in reset, hold and win_rst
       are high, and loop_en and inj_en are low.
     -

A start that locks at the first attempt takes 1024 to 1121 reference cycles plus a few cycles
of synchroniser delay, which is about 10.2 to 11.2 µs. With band_override set it takes 751 to
780 cycles.

The search fails, and sets STATUS.cal_fail, when even band 0 is too slow or even band 15 is
too fast at vcal_mid. Calibration fails when the second count exceeds the first by less than
8. After a failed search BAND reads the last band tried, and after a failed calibration
COUNT reads 0.

The edge mux ends its closure hold 8 to 15 ns after close rises, so the restart edge 5 ns
after close falls inside it. If the reference stops during CLOSE, clk_div stays
stopped with the counter in reset and the watchdog cannot see the loss. The counter reset is
therefore released after 64 pclk cycles in CLOSE.

Lock and loss of lock
---------------------

A reference cycle is clean when neither late nor early is set and the ring made exactly N
cycles in it. The lock detector runs only in TRACK. locked is set after 64 clean cycles in a
row and reaches the pin a few clk_div cycles later. Once locked, flagged cycles are counted,
and 16 clean cycles in a row clear the count. The fourth flagged cycle clears locked, sets
STATUS.lock_lost and restarts the sequence at BIAS with the configuration in force.

Loss of reference
-----------------

A watchdog in the clk_div domain watches a Gray count of reference edges. ref_lost rises when
that count has not moved for 3 clk_div cycles once injection is on, or for 5 clk_div cycles
before that. While ref_lost is high, loop_en and inj_en are
forced low and the locked pin is low. With no reference there is no SHARE either, so the ring
runs free at the frequency that Cc holds.

When the reference returns, the sequence restarts at BIAS and takes the register
configuration again. The lock held from before the loss is cleared on the reference edge that
acknowledges the return, and ref_lost falls once the acknowledge and the cleared lock have
both reached the clk_div domain. The locked pin and STATUS.locked therefore stay low from the
loss until the restarted sequence has had 64 clean cycles in TRACK. STATUS.ref_lost stays set
until you clear it.

Restarts
--------

The sequence restarts at BIAS after an accepted write to CTRL, BAND or TRIM, after loss of
lock, after the return of the reference and after a TRACK time-out. Each restart first sets
band 8, trim 16 and N = 8, raises hold, and turns the loop and injection off. A write that
clears CTRL.enable sends the sequence to OFF instead. The configuration is taken from the
registers at a register write or at the return of the reference, and is kept at loss of lock
and at a time-out.

Characteristics
---------------

Every figure below is from the loop and block benches on the schematics with estimated wire
loads, except the lock time and bandwidth, which come from the model bench (the sequencer's RTL
against the edge model fitted at each corner). No layout is extracted yet.

.. list-table:: Characteristics, schematic
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Bench
   * - Ring range, bottom band at 0.45 V to top band at 1.25 V (MHz)
     - 163 to 1378
     - 111 to 1041
     - 245 to 1850
     - ring
   * - Least band overlap (%)
     - 63.8
     - 63.8
     - 64.7
     - ring
   * - Band and trim chosen for 800 MHz
     - 2, 23
     - 0, 31
     - 4, 13
     - loop
   * - Static phase error (ps)
     - 13.86
     - 11.12
     - 3.75
     - loop
   * - Reference spur at 800 MHz (dBc)
     - -38.8
     - -41.8
     - -49.8
     - loop
   * - Power at 800 MHz with the 0.3 pF load (mW)
     - 4.32
     - 3.45
     - 5.11
     - loop
   * - Lock time from reset, worst N (us)
     - 10.54
     - 11.15
     - 10.49
     - model
   * - Loop bandwidth after trim over N = 4 to 8 (MHz)
     - 3.27 to 4.96
     - 7.21 to 9.08
     - 5.16 to 6.63
     - model
   * - Loop bandwidth at -40 and 105 C after a trim at 27 C, N = 4 and 8 (MHz)
     - 2.68 to 10.73
     - 3.66 to 7.56
     - 3.84 to 13.01
     - drift
   * - Output duty cycle over 20 mismatch samples at 400 and 800 MHz (%)
     - 49.6 to 51.4
     - 50.0 to 52.3
     - 49.5 to 51.2
     - buffer
   * - PFD reset pulse (ps)
     - 153
     - 192
     - 119
     - pfd
   * - Pump up/down mismatch over the window (%)
     - 0.67
     - 1.56
     - 0.82
     - pump
   * - SHARE delay after the reference edge (ns)
     - 1.38
     - 1.57
     - 1.16
     - filter

The figures are from one clean-clone run of ``.ci/run`` on the state that this datasheet
describes, with the closed loop at its converged 5 ps largest time step. With nominal devices
the static phase error and the spur meet their limits at tt, ss and ff, and the 10 ps stretch
goal for the phase error is missed at tt and ss. Under mismatch they miss: the offset's sigma
of 10.04 to 12.35 ps (offset bench, 20 samples a corner) puts the phase error at 50.9 ps at
three sigma against 25 ps, and the spur with that spread at 0.0378 against 0.0178 as a ratio
(-28.5 against -35 dBc). The bandwidth falls under 4 MHz at tt at N = 6 and 8. At ss band 0 at
vcal_mid runs at about 800 MHz once the loop's loads are counted (the margin row allows 5% for
them), so the band search at N = 8 has no margin at ss and sets cal_fail on a part whose
mismatch slows band 0 slightly. With the trim made at 27 °C the bandwidth leaves 4 to 10 MHz at
every corner at one end of the temperature range, and at ss N = 8 sets cal_fail in that trim,
so only N = 4 is given there. ``signoff/pending`` lists these with the other open items. Random
jitter, the ring's figure of merit and the area are not given yet.

Band curves
-----------

.. image:: plots/band_curves.png

Lock transient
--------------

.. image:: plots/lock_transient.png
