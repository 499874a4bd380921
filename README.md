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

All figures come from one CI run of `signoff run signoff/capstrobe.toml` on the schematics with
estimated wire loads (no layout is extracted yet). The worst corner is named. The whole of `.ci/run`
took 762 s on 8 cores.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 353.5 MHz | ff | ring bench, schematic |
| range_high | ≥ 800 MHz | 930.1 MHz | ss | ring bench, schematic |
| band_overlap | ≥ 10% | 53.2% | ss | ring bench, schematic |
| phase_error | ≤ 25 ps | 25.5 ps (tt 7.9, ff 10.0), unmet | ss | loop bench, schematic |
| spur | ≤ −35 dBc | −26.1 dBc, unmet | ss | loop bench, schematic |
| duty | 47 to 53% | 49.3 to 51.5% over 60 samples | ss (high end) | buffer bench, 20 mismatch samples a corner, schematic |
| power | ≤ 12 mW | 3.02 mW | tt | loop bench, schematic |
| jitter | ≤ 8 ps | not built | tt | jitter bench, estimate |
| lock_time | ≤ 20 µs | not built | every | model |
| bandwidth_min, bandwidth_max | 4 to 10 MHz | not built | every | model |
| lock_typical | locked | 1 | tt | loop bench, schematic |
| lock_corners | locked | 1 at tt, ss and ff | every | loop bench, schematic |
| model_agreement | ≤ 20% | not built | every | loop bench against the model |
| logic and flow rows | | not built | | logic bench, flow script |
| phase_error_stretch | ≤ 10 ps | 7.9 ps at tt, 10.0 ps at ff, 25.5 ps at ss | every | loop bench, schematic |
| ripple_jitter (stretch) | ≤ 15 ps | not built | tt | ripple bench |

Block rows of the project's own, from the same run:

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| band_tuning | ≥ 1.28 | 1.40 | ff | ring bench |
| mux_injected_min, mux_injected_max, mux_runts | 1, 1, 0 | 1, 1, 0 | every | edge mux bench |
| mux_runs_on, mux_stretch | 1, ≤ 1.5 ns | 0, 1.72 ns, unmet | ss | edge mux bench |
| mux_skew | ±5 ps | −65.7 ps, unmet | ff | edge mux bench |
| counter_errors | 0 | 0 | every | counter bench |
| pfd_reset | 100 to 200 ps | 112.4 to 188.1 ps | ff, ss | PFD bench |
| pfd_dead_zone | 0 ps | 0 ps | every | PFD bench |
| pfd_offset | ±3 ps | −0.81 ps | ff | PFD bench |
| pump_mismatch | ≤ 2% | 1.25% | ff | pump bench |
| pump_mismatch_samples | ≤ 2% | 2.24% in 1 of 20, unmet | tt | pump bench, 20 mismatch samples |
| pump_overlap | ≤ 4 ps | 30.8 ps, unmet | ss | pump bench |
| pump_recovery | ≤ 20 ns | 56 ns, unmet | every | pump bench |
| bias_start, vcal_lo | 1, 0.42 to 0.48 V | 1, 0.428 to 0.473 V | every | pump bench |
| filter_share_gap | ≥ 200 ps | 433 ps | tt | filter bench |
| filter_injection | ≤ 0.3 fC | 0.244 fC | ff | filter bench |
| filter_share_error | ≤ 0.5% | 0.40% | ss | filter bench |
| filter_share_delay | 1.0 to 2.0 ns | 1.16 to 1.57 ns | ff, ss | filter bench |
| loop_all_transistors | 0 stand-ins | 0 | every | loop bench |

The closed transistor loop (N = 8, 100 reference cycles, a 50 ps late step at cycle 40) took
675 s of ngspice CPU time at tt, 546 s at ss and 711 s at ff. At tt it locks in band 2 with trim 15, a final
compare error of 6.2 ps and a reference spur of −38.3 dBc.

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
