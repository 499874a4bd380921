#!/usr/bin/env python3
"""Bandwidth drift bench: the trim made at 27 C, the loop run at -40 and 105 C.

The sequencer trims at 27 C at the bench's process and supply, against the model of that
temperature, and the part then heats or cools with band and trim held. Ring, window and pump
are measured again at each end of the temperature range for the bands that the trim left, and
the model's step response gives the bandwidth there.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from capstrobe import cosim, spice
from capstrobe.edges import MeasurementError
from capstrobe.fit import FitError
from capstrobe.model import ModelError

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402  the model bench's runs, carried on here

DIVIDES = (4, 8)
TEMPERATURES = (-40.0, 105.0)
TRIM_TEMPERATURE = 27.0


def log(message):
    print(f"[drift] {message}", file=sys.stderr, flush=True)


def trimmed_records(env, work):
    """Band and trim that the sequencer leaves at N = 4 and 8 against the model at 27 C.

    The model is measured and the sequencer run at every N as the model bench does, since the
    pump run's control level is the middle of the lock points of all N, so that at 27 C the two
    benches trim alike.
    """
    base, corner = model_bench.measure_params(env, work, TRIM_TEMPERATURE, tag="trim_")
    _, records = model_bench.settled_lock_runs(base, corner, model_bench.DIVIDES, "lock_trim")
    records = [record for record in records if record["divide"] in DIVIDES]
    for record in records:
        log(f"trim at {TRIM_TEMPERATURE:g} C, N = {record['divide']}: locked {record['locked']}, band "
            f"{record['band']}, trim {record['trim']}, cal_fail {record['cal_fail']}, "
            f"{record['empty_windows']} empty windows")
    return records


def run_at(env, work, temperature, records):
    """Model of the bench's corner at temperature, for the bands in records."""
    used = sorted({record["band"] for record in records})
    largest = max(records, key=lambda record: record["divide"])
    params, _ = model_bench.measure_params(env, work, temperature, bands_fine=used, tag=f"t{temperature:+.0f}_",
                                           divides=DIVIDES, window_band=largest["band"])
    return params


def main():
    env = spice.environment()
    work = env["dir"]
    log(f"corner {env['corner']}, {env['vdd']} V, trim at {TRIM_TEMPERATURE:g} C")
    records = trimmed_records(env, work)

    # Each temperature's ring, window and pump runs share nothing with the other's, so the two
    # run side by side
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        runs = {temperature: pool.submit(run_at, env, work, temperature, records) for temperature in TEMPERATURES}
        models = {temperature: run.result() for temperature, run in runs.items()}

    values = {}
    widths = []
    for temperature, params in models.items():
        label = f"trim at {TRIM_TEMPERATURE:g} C, run at {temperature:g} C, "
        for record in records:
            try:
                width = model_bench.record_bandwidth(params, record, label)
            except (cosim.CosimError, MeasurementError) as error:
                log(f"{label}N = {record['divide']}: left out, {error}")
                continue
            widths.append(width)
            values[f"bw_n{record['divide']}_{'cold' if temperature < TRIM_TEMPERATURE else 'hot'}_mhz"] = width / 1e6
    # A case with no lock point inside the window leaves the rows unprinted, so they fail
    if widths:
        values["bw_drift_min_mhz"] = min(widths) / 1e6
        values["bw_drift_max_mhz"] = max(widths) / 1e6
    values["drift_cases"] = len(widths)
    values["python_cpu_s"] = time.process_time()
    values["ngspice_cpu_s"] = model_bench.children_cpu()
    spice.print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FitError, ModelError, cosim.CosimError, spice.SimulationError, ValueError,
            KeyError) as error:
        print(f"[drift] failed: {error}", file=sys.stderr)
        sys.exit(1)
