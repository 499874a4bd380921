# capstrobe

capstrobe is a multiplying DLL (MDLL) for the clock and strobe timing of a DRAM controller
PHY, built in SKY130 at 1.8 V ± 5% from −40 to 105 °C. It multiplies a 100 MHz reference by a
register-set N of 4 to 8 into 400 to 800 MHz. A five-stage current-starved ring runs at N times
the reference, and once every N cycles its edge multiplexer replaces the ring's own rising edge
with the reference edge, so the ring's accumulated phase is reset every reference cycle. The
loop only trims the ring's frequency. Its filter is a sample-reset filter: the charge pump works
on its own capacitor, and a SHARE switch that closes after UP and DN have opened passes the
charge to the control node, so the ring sees one small step a reference cycle and no pump ripple.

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

The loop, model and lock time figures come from one CI run of `signoff run
signoff/capstrobe.toml` on a clean clone, on the schematics with estimated wire loads (no layout
is extracted yet). The block rows come from the same state's bench runs. The worst corner is
named. The last whole `.ci/run` before this state took 5005 s on 8 cores against the 40 minutes aimed at: 3887 s for the spec rows and 1107 s for the three planted faults. Timed since with `signoff sim -j 1` at tt on schematics, the loop bench takes 1647 s of CPU (2365 s before its run was shortened), the offset bench 77 to 107 s a sample over 13 samples (216 s before), the buffer bench 33 s a sample (46 s) and the ring bench 350 s (531 s). The CI time section of the design notes gives every bench and an estimate of about 65 minutes for the whole run.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 246.6 MHz | ff | ring bench, schematic |
| range_high | ≥ 800 MHz | 1062.3 MHz | ss | ring bench, schematic |
| band_overlap | ≥ 10% | 63.0% | tt | ring bench, schematic |
| phase_error | ≤ 25 ps | 78.1 ps at ss, 42.4 ps at tt, 17.8 ps at ff, unmet | ss | loop bench, schematic |
| spur | ≤ −35 dBc | −23.8 dBc at ss, where it is specified (−29.0 dBc at tt, −36.2 dBc at ff), unmet | ss | loop bench, schematic |
| duty | 47 to 53% | up to 51.8% over 120 samples | ss | buffer bench, 20 mismatch samples a corner at 400 and 800 MHz, schematic |
| power | ≤ 12 mW | 4.03 mW | tt | loop bench, schematic |
| jitter | ≤ 8 ps | not built | tt | jitter bench, estimate |
| lock_time | ≤ 20 µs | 11.10 µs (10.49 µs at tt and at ff) | ss | model bench, sequencer RTL against the edge model |
| bandwidth_min, bandwidth_max | 4 to 10 MHz | 3.28 to 5.05 MHz at ss, unmet; 4.77 to 6.89 MHz at tt, 5.84 to 7.12 MHz at ff | ss | model bench |
| lock_typical | locked | 1 | tt | loop bench, schematic |
| lock_corners | locked | 1 at tt, ss and ff (at ss every window opens before its reference) | ss | loop bench, schematic |
| model_agreement | ≤ 20% | 6.4% at tt, 15.1% at ff, no figure at ss (the transistor step response fits the recurrence to 87%), unmet | ss | loop bench against the model |
| logic_bench, logic_cases, logic_reset | 0, ≥ 3, 0 | 0 failures, 15 cases, 0 unknown outputs | tt | logic bench, RTL against the model at its nominal figures |
| flow rows | | not built | | flow script |
| phase_error_stretch | ≤ 10 ps | 17.8 ps at ff, 42.4 ps at tt, 78.1 ps at ss | every | loop bench, schematic |
| ripple_jitter (stretch) | ≤ 15 ps | not built | tt | ripple bench |

In the loop bench the ring in the loop runs about 4% slower than its free-running curve, because
the detector, counter and buffer load its nodes. Most of the static phase error is the edge mux's
skew in the loop: refp_n reaches x0 later than fb does at tt and ff, and earlier at ss. The
preset leaves the ring a quarter to one and a quarter pulse steps fast of its target, and the
model opens its window after the set delay measured at the corner, so at ss every window of the
loop bench opens before its reference and the first compares read -49 to -62 ps. The ring in
the loop still runs about 1.2% slower there than the model that set its preset.

The model bench fits the edge model to its own ngspice runs at each corner, then runs the RTL
sequencer against it under cocotb. Every N locks at every corner. The bandwidth misses its lower
limit at ss (3.28 MHz at N = 7), where the trim stops at its top code and the lock point sits
62 mV above the control window's middle, where the gain pulse measures the ring. With a 27 °C
trim the bandwidth spans 3.00 to 6.39 MHz from −40 to 105 °C at tt, 5.63 to 13.14 MHz at ff,
and 3.22 MHz in the one ss case that gives a figure. The causes stand in `signoff/pending`.

Block rows of the project's own, from the same runs:

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| drift_margin | ≥ 0% | 5.8% | ff | ring bench |
| search_bracket_margin | ≥ 0% | 2.4% | ss | ring bench |
| ctrl_ripple | ≤ 5 mV | 4.1 to 4.6 mV | every | ring bench |
| band_tuning | ≥ 1.28 | 1.66 | ff | ring bench |
| mux_injected_min, mux_injected_max, mux_runts | 1, 1, 0 | 1, 1, 0 | every | edge mux bench |
| mux_refp_lead | ≥ 100 ps | 116.5 ps | ff | edge mux bench |
| mux_power_up, mux_close_restart, mux_close_runs_free | 1 | 1 | every | edge mux bench |
| mux_close_timeout | 8 to 15 ns | 9.1 to 12.7 ns | ff, ss | edge mux bench |
| mux_runs_on, mux_stretch | 1, ≤ 1.5 ns | 0, 1.67 ns, unmet | ss | edge mux bench |
| mux_skew | ±5 ps | −44.2 ps, +41.5 ps, unmet | ff, ss | edge mux bench |
| counter_errors | 0 | 0, clocked at 1.1 times the ring's measured top (2.08 GHz at ff), reset released with the clock high | every | counter bench |
| pfd_reset | 100 to 200 ps | 108.4 to 180.2 ps | ff, ss | PFD bench |
| pfd_offset, pfd_offset_loop | ±3 ps | −1.13 ps; +7.62 ps with loop edges, unmet | ff | PFD bench |
| pfd_cal_width | ±3% | +2.50% | ss | PFD bench |
| lock_threshold_min, lock_threshold_max | ≥ 30 ps, ≤ 80 ps | 30 ps, 80 ps | ff, ss | lock sampler bench |
| pump_mismatch | ≤ 2% | 1.56% | ss | pump bench |
| pump_mismatch_samples | ≤ 2% | 3.37% in 1 of 20, unmet | tt | pump bench, 20 mismatch samples |
| pump_overlap | ≤ 4 ps | 18.8 ps, unmet | ss | pump bench |
| pump_recovery | ≤ 20 ns | 46 ns, unmet | ss | pump bench |
| pump_unit_tc | 0.38 to 0.56 | 0.449 to 0.493 | ff, ss | pump bench |
| bias_start, vcal_mid | 1, 0.80 to 0.90 V | 1, 0.808 to 0.893 V | every | pump bench |
| filter_share_gap, filter_injection | ≥ 200 ps, ≤ 0.3 fC | 439 ps, 0.232 fC | tt, ff | filter bench |
| filter_share_delay | 1.0 to 2.0 ns | 1.16 to 1.57 ns | ff, ss | filter bench |
| filter_empty_one, filter_empty_four | ≤ 2 mV | 1.38 mV, 1.13 mV | ff | empty-window bench |
| offset_mismatch | sigma ≤ 3.7 ps | no figure: 14 of 60 sample runs failed; 9.6 to 18.8 ps over the samples that ran in the offset bench's runs before CI, unmet | every | offset bench, 20 mismatch samples |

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
`make crossings` runs the block benches, the model bench and the loop at the corner crossings (outside CI), and `make plots`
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
