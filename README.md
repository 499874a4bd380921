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
          |       |              ^ arm                band bank on D1..D4     |
          |       +-------------------------------------------------------fb = x4
          |                      |                            x2 --[clock buffer]--> CLK (0.3 pF)
          |             [select counter /N]--clk_div, s[2:0]
          v
       [PFD]<-- fb inside the window
        up dn
          v
 [charge pump + replica amp]--pump--[Cp]--SHARE--[Cc]--ctrl--> ring
          ^ trim[4:0]                          ^ hold, vcal_lo
       [beta-multiplier bias]
```

## Results

RESULTS_TABLE

## Set-up

You need the machine's `signoff` command, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
`signoff` is the project's sign-off tool. Its last line is the verdict: only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its
reason.

Run the main job (install, tests, then sign-off of every configuration):

    bash .ci/run

Run the tests alone:

    make install test

Other targets: `make sim BENCH=ring CORNER=ss` runs one bench at one corner while you design,
`make crossings` runs the block benches at the corner crossings (outside CI), and `make plots`
redraws the committed plots from the last sign-off run.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits, and the `mdll` top level |
| benches/ | Bench scripts, and the bring-up stand-ins in `benches/behavioural/` |
| capstrobe/ | Python measurements, loop deck, calibration and plots |
| tests/ | pytest cases, with inputs the project writes in `tests/cases/` |
| signoff/ | `capstrobe.toml`, the locked limits copy and `pending` |
| doc/ | Datasheet, design review, design notes and plots |
