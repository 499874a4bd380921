capstrobe datasheet
===================

capstrobe is a multiplying DLL for the clock and strobe timing of a DRAM controller PHY in
SKY130. It multiplies a 100 MHz reference by N = 4 to 8 into 400 to 800 MHz at 1.8 V ± 5%
from -40 to 105 °C. A five-stage current-starved ring runs at N times the reference. Once
every N ring cycles the edge multiplexer holds the ring's own rising edge and lets the
reference edge through in its place, so the phase that the ring has accumulated is reset
every reference cycle and the ring's noise is filtered far more strongly than in a PLL. The
loop only has to trim the ring's frequency.

Operation
---------

The select counter, clocked by the ring, raises ``arm`` in the last ring cycle of each frame.
The edge mux then sets its window latch (``sel``) while fb is high. The ring's next falling
fb edge no longer raises x0, and the reference edge, gated to ``refp_n``, raises it instead.
The latch clears once x0 is high and fb is low. If no reference comes, a release timer clears
it about 1.2 ns after fb falls, and the ring runs on with one stretched cycle.

The PFD compares the falling ``refp_n`` edge with the falling fb edge inside the window, and
the charge pump puts the difference on its own capacitor Cp. About 1.5 ns after the
reference edge, once UP and DN have opened, the SHARE switch spreads that charge over Cp and
the control capacitor Cc. ctrl therefore moves by one small step a reference cycle, with no
pump ripple. A higher ctrl makes the ring faster.

The loop gain of one compare is

    K = g * I_cp / (f_ref * (Cp + Cc))

where g is the ring's relative gain (df/dV)/f at the lock point. The pump trim sets I_cp to
bring K to 0.30, which gives a bandwidth of about 6.5 MHz.

Ports
-----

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
     - N: binary 4 to 7, 0 selects 8
   * - band0 to band3
     - in
     - Band code, a higher code adds capacitance and lowers the frequency
   * - trim0 to trim4
     - in
     - Pump current in units of about 4 uA, codes 8 to 31
   * - hold
     - in
     - Ties ctrl to the window's low end and Cp to ctrl
   * - cal_pulse
     - in
     - Calibration pump pulse, passed to UP
   * - loop_en
     - in
     - Enables the PFD
   * - inj_en
     - in
     - Enables the window, and so injection
   * - rst_n
     - in
     - Resets the select counter
   * - clk
     - out
     - Output clock into the 0.3 pF clock tree
   * - clk_div, s0 to s2
     - out
     - Ring divided by N, and the counter state in Gray code
   * - up, dn
     - out
     - PFD outputs, for the calibration and lock logic
   * - vdd, vss
     - supply
     - 1.8 V ± 5%

Characteristics
---------------

Every figure below is from the CI run of the loop and block benches on the schematics with
estimated wire loads. No layout is extracted yet, and no figure comes from the model.

.. list-table:: Characteristics, schematic
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Bench
   * - Ring range, bottom band at 0.45 V to top band at 1.25 V (MHz)
     - 236 to 1183
     - 162 to 930
     - 353 to 1540
     - ring
   * - Least band overlap (%)
     - 56.2
     - 53.2
     - 58.7
     - ring
   * - Band and trim chosen for 800 MHz
     - 2, 15
     - 0, 14
     - 5, 15
     - loop
   * - Static phase error (ps)
     - 7.9
     - 25.5
     - 10.0
     - loop
   * - Reference spur at 800 MHz (dBc)
     - -38.3
     - -26.1
     - -45.4
     - loop
   * - Power at 800 MHz with the 0.3 pF load (mW)
     - 3.02
     - 2.60
     - 3.52
     - loop
   * - Output duty cycle over 20 mismatch samples (%)
     - 49.3 to 51.0
     - 49.6 to 51.5
     - 49.5 to 51.0
     - buffer
   * - PFD reset pulse (ps)
     - 145
     - 188
     - 112
     - pfd
   * - Pump up/down mismatch over the window (%)
     - 0.90
     - 1.19
     - 1.25
     - pump
   * - SHARE delay after the reference edge (ns)
     - 1.38
     - 1.57
     - 1.16
     - filter

The static phase error at ss and the spur at ss miss their limits, and ``signoff/pending``
lists them with the other open items. Random jitter, lock time, loop bandwidth, the ring's
figure of merit and the area are not given yet.

Band curves
-----------

.. image:: plots/band_curves.png

Lock transient
--------------

.. image:: plots/lock_transient.png
