# capstrobe

capstrobe is a multiplying DLL (MDLL) for the clock and strobe timing of a DRAM controller PHY,
built in SKY130 at 1.8 V ± 5% from −40 to 105 °C. It multiplies a 100 MHz reference by a
register-set N of 4 to 8 into 400 to 800 MHz. On slow silicon at 1.71 V and −40 °C the band
search fails at N = 8 and has no margin at N = 7, so 800 MHz, and on some parts 700 MHz, is not
reached there. A five-stage current-starved ring runs at N times the reference, and once every
N cycles its edge multiplexer replaces the ring's own rising edge with the reference edge, so
the ring's accumulated phase is reset every reference cycle. The loop only trims the ring's
frequency. Its filter is a sample-reset filter: the charge pump works on its own capacitor, and
a SHARE switch that closes after UP and DN have opened passes the charge to the control node,
so the ring sees one small step a reference cycle and no pump ripple.

```
 REF --[reference gate]--refp_n--+
          ^ sel                  v
          |       +--fb--[edge mux + window latch]--x0--[D1]-[D2]-[D3]-[D4]--+
          |       |              ^ arm, win_rst, close  band bank on D1..D4   |
          |       +-------------------------------------------------------fb = x4
          |                      |                            x2 --[clock buffer]--> CLK (0.3 pF)
          |             [select counter /N]--clk_div, g[3:0]--> logic
          v
       [PFD]<-- fb inside the window, cal_up/cal_dn one-shots, empty
        up dn --[lock sampler]--late, early--> logic
          v
 [charge pump + replica amp]--pump--[Cp]--SHARE--[Cc]--ctrl--> ring
          ^ trim[4:0]                 ^ empty: Cp restored from ctrl
       [threshold-reference bias]--vcal_mid, hold
       [logic: sequencer, lock detector, APB registers, trim] on clk_ref, clk_div and pclk
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit b3cb3be, on the
schematics with estimated wire loads (no layout is extracted yet); its figures equal those of
the run on 31ba5ab, row for row. Loop and block rows are schematic runs, and lock time and
bandwidth come from the model bench (the sequencer's RTL against the edge model fitted at each
corner), the bandwidth over temperature from the drift bench. The worst corner is named. That
run ended with SIGNOFF OPEN, which exits 0, in 5849 s (97.5 minutes) on 8 cores: 4759 s for the
spec rows and 1065 s for the four planted faults, all four caught. That is over the 40 minutes
aimed at for three corners. Its host took 2505 to 2710 s of CPU a corner over the unchanged
loop deck, against 1206 to 1312 s on 9b62f38, where the whole run took 2273 s. The spec rows
keep the 8 cores busy, with about 30% of their CPU in the loop at its converged step. The CI
time section of the design notes gives each bench's and each fault's time, and
`signoff/pending` (ci_time) holds the specification's 30 minutes.

The loop bench runs at a 5 ps largest time step, the step at which halving moves no corner's
phase error by 0.5 ps or its spur by 1 dB (`make convergence`, whose table is in the
Time-step convergence section of the design notes). The 20 ps step of earlier runs read the
phase error at tt 4.3 ps low. The loop takes the 200 ps reference step five cycles after
closure and stops once its last 15 cycles are in lock, after 30 cycles at tt and ff and 35 at
ss.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 245.1 MHz | ff | ring bench, schematic |
| range_high | ≥ 800 MHz | 1041.2 MHz | ss | ring bench, schematic |
| band_overlap | ≥ 10% | 63.8% | ss | ring bench, schematic |
| phase_error | ≤ 25 ps | 13.86 ps at tt, 11.12 ps at ss, 3.75 ps at ff; 77.9 ps from a direct start at ss, 1.71 V, −40 °C, unmet (one run outside CI on earlier schematics) | tt | loop bench, schematic, 5 ps step |
| spur | ≤ −35 dBc | −41.8 dBc at ss, where it is specified (−38.8 dBc at tt, −49.8 dBc at ff) | ss | loop bench, schematic, 5 ps step |
| duty | 47 to 53% | 49.5 to 52.3% over every sample at 400 and 800 MHz | ss | buffer bench, 20 mismatch samples a corner at 400 and 800 MHz, schematic |
| power | ≤ 12 mW | 4.32 mW | tt | loop bench, schematic, 5 ps step |
| jitter | ≤ 8 ps | not built | tt | jitter bench, estimate |
| lock_time | ≤ 20 µs | 11.15 µs (10.54 µs at tt, 10.49 µs at ff); no lock at N = 8 at ss, 1.71 V, −40 °C, where the search sets cal_fail (one run outside CI) | ss | model bench |
| bandwidth_min, bandwidth_max | 4 to 10 MHz | 3.27 to 4.96 MHz at tt, unmet; 7.21 to 9.08 MHz at ss, 5.16 to 6.63 MHz at ff | tt | model bench |
| lock_typical | locked | 1, after 30 cycles | tt | loop bench, schematic, 5 ps step |
| lock_corners | locked | 1 at tt, ss and ff, every window injected; at ss, 1.71 V, −40 °C the search fails at N = 8 and a direct start can fall out of lock | every | loop bench, schematic, 5 ps step |
| model_agreement | ≤ 20% | 4.0% at tt; 38.4% at ss and 25.5% at ff, unmet | ss | settling time within 2% of the largest error over closure and the 200 ps step, loop bench against the model, 5 ps step |
| logic_bench, logic_cases, logic_reset | 0, ≥ 3, 0 | 0 failures, 16 cases, 0 unknown outputs | tt | logic bench, RTL against the model at its nominal figures |
| lock_after_loss | 0 ns | 0 ns over four stop cases, one with the reference returning 2.5, 5 and 7.5 ns off its old grid | tt | logic bench, RTL against the model at its nominal figures |
| flow rows | | not built | | flow script |
| phase_error_stretch | ≤ 10 ps | 13.86 ps at tt and 11.12 ps at ss, unmet; 3.75 ps at ff | tt | loop bench, schematic, 5 ps step |
| ripple_jitter (stretch) | ≤ 15 ps | not built | tt | ripple bench |

The detector compares the two x0 edges that injection chooses between: x0's injected rise,
once refp_n has fallen in the window, and the rise of nat, a copy of the mux's output stage
driven by fb with x0's loads. The mux's path skew (−41.8 ps at tt, +41.9 ps at ss, −45.9 ps
at ff between the refp_n and fb paths, edge mux bench) is then inside the compared edges.
The phase-error budget in the design notes gives each remaining term at each corner. The loop settles
with its final compare error at −7.6 ps at tt, −4.1 ps at ss and +2.1 ps at ff.

The model bench fits the edge model to its own ngspice runs at each corner, then runs the RTL
sequencer against it under cocotb. Every N locks at every corner. The bandwidth misses its lower
limit at tt (3.27 MHz at N = 8, K 0.180), where the lock point sits 56 mV above the control
window's middle, where the gain pulse measures the ring. Model and transistors start from the
same preset and take the 200 ps step five cycles after closure. Read over both, within 2% of
the largest error, the transistor loop settles in 73.0 ns at tt against the model's 70.2 ns,
in 94.9 ns at ss against 154.0 ns and in 39.9 ns at ff against 53.5 ns, so model_agreement
misses at ss and ff. The model's first compare reads −58.1, −297.1 and −257.6 ps where the
transistors read +20.7, −162.5 and −203.7 ps at tt, ss and ff. The drift bench trims at
27 °C as the model bench does and runs the model again at −40 and 105 °C. The bandwidth then
spans 2.68 to 10.73 MHz at tt, 3.66 to 7.56 MHz at ss, where N = 8 sets cal_fail and only
N = 4 counts, and 3.84 to 13.01 MHz at ff. The causes stand in `signoff/pending`.

Block rows of the project's own, from the same run:

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| drift_margin | ≥ 0% | 3.17% | ss | ring bench |
| search_bracket_margin | ≥ 0% | −0.11%, unmet (the replica's load on fb) | ss | ring bench |
| ctrl_ripple | ≤ 5 mV | 4.2 to 4.7 mV | every | ring bench |
| band_tuning | ≥ 1.28 | 1.67 | ff | ring bench |
| mux_injected_min, mux_injected_max, mux_runts | 1, 1, 0 | 1, 1, 0 | every | edge mux bench |
| mux_nat | ±3 ps | −1.45 ps | tt | edge mux bench |
| mux_skew | ±5 ps | −1.28 ps | tt | edge mux bench |
| mux_refp_lead | ≥ 100 ps | 120.9 ps | ff | edge mux bench |
| mux_power_up, mux_close_restart, mux_close_runs_free | 1 | 1 | every | edge mux bench |
| mux_close_timeout | 8 to 15 ns | 9.1 to 12.8 ns | ff, ss | edge mux bench |
| mux_runs_on, mux_stretch | 1, ≤ 1.5 ns | 0, 1.72 ns, unmet | ss | edge mux bench |
| counter_errors | 0 | 0, clocked at 1.1 times the ring's measured top | every | counter bench |
| pfd_reset | 100 to 200 ps | 118.7 to 191.6 ps | ff, ss | PFD bench |
| pfd_offset, pfd_offset_loop | ±3 ps | −2.06 ps; −5.44 ps with the ring cell's loop edges, unmet, three attempts recorded | ss | PFD bench |
| pfd_cal_width | ±3% | +1.59% | ss | PFD bench |
| lock_threshold_min, lock_threshold_max | ≥ 30 ps, ≤ 80 ps | 30 ps, 70 ps | ff, ss | lock sampler bench |
| pump_mismatch | ≤ 2% | 1.56% | ss | pump bench |
| pump_trim_law | ≤ 10% | 4.23% (2.54% at tt, 1.70% at ss) | ff | pump bench, signoff sim at ff, the clean-clone run's level runs at tt and ss |
| pump_mismatch_samples | ≤ 2% | 3.37% and 2.02% in 2 of 20, unmet | tt | pump bench, 20 mismatch samples |
| pump_overlap | ≤ 4 ps | 18.8 ps, unmet | ss | pump bench |
| pump_recovery | ≤ 20 ns | 46 ns, unmet | ss | pump bench |
| pump_unit_tc | 0.38 to 0.56 | 0.449 to 0.493 | ff, ss | pump bench |
| bias_start, vcal_mid | 1, 0.80 to 0.90 V | 1, 0.808 to 0.893 V | every | pump bench |
| filter_share_gap, filter_injection | ≥ 200 ps, ≤ 0.3 fC | 439 ps, 0.232 fC | tt, ff | filter bench |
| filter_share_delay | 1.0 to 2.0 ns | 1.16 to 1.57 ns | ff, ss | filter bench |
| filter_empty_one, filter_empty_four | ≤ 2 mV | 1.38 mV, 1.13 mV | ff | empty-window bench |
| offset_mismatch | sigma ≤ 3.7 ps | 10.04, 12.35 and 8.43 ps at tt, ss and ff, every sample with a figure, unmet; the pump's switches hold most of it (`make offset_split`) | ss | offset bench, 20 mismatch samples, 10 ps step |
| offset_replica_mismatch (stretch) | sigma ≤ 1 ps | 2.33, 2.46 and 1.91 ps at tt, ss and ff, unmet | ss | offset bench, 20 mismatch samples, 10 ps step |

## Set-up

You need the machine's `signoff` command, ngspice 45, the SKY130 PDK under `$PDK_ROOT` and
Icarus Verilog (`.ci/run` installs Debian's `iverilog` where it is missing). cocotb comes from
PyPI with the project's test extra, and the logic bench drives its APB port with a small
driver of its own.
`signoff` is the project's sign-off tool. Its last line is the verdict: only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its
reason.

Run the main job (install, tests, then sign-off of every configuration):

    bash .ci/run

Run the tests alone:

    make install test

Other targets: `make sim BENCH=ring CORNER=ss` runs one bench at one corner while you design,
`make crossings` runs the block benches, the model bench and the loop at the corner crossings (outside CI), `make convergence` runs the loop bench at 20, 10, 5 and 2.5 ps largest steps at tt, ss and ff (outside CI, about 45 minutes on 8 cores), `make ring_gain` tables the ring's relative gain at the lock points of N = 4 and 8 from −40 to 105 °C at tt, ss, ff and ff at 1.71 V (outside CI, two corners at a time, about 15 minutes; its table for the ring at 5b48ac9 is in the design notes), and `make plots`
redraws the committed plots from the last sign-off run.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits, and the `mdll` top level |
| benches/ | Bench scripts, and the cocotb test modules of the logic bench in `benches/logic/` |
| rtl/ | SystemVerilog of the logic: sequencer, lock detector, registers, trim and their top |
| capstrobe/ | Python edge model, fits, measurements, cocotb harness, loop deck and plots |
| tests/ | pytest cases, with inputs the project writes in `tests/cases/` and planted faults in `tests/faults/` |
| signoff/ | `capstrobe.toml`, the locked limits copies and `pending` |
| doc/ | Datasheet, design review, design notes and plots |
