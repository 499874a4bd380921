#!/usr/bin/env python3
"""Logic testbench"""

import os
import resource
import sys
from pathlib import Path

from capstrobe import cosim
from capstrobe.model import Params

CASES = ["lock_n8", "lock_n4", "cal_fail", "missing_edge", "lost_while_locked", "lost_return_phase",
         "lost_in_calibration", "lost_in_closure", "ring_off", "gain_n5", "gain_n7", "write_n_locked", "bad_n",
         "overrides", "ring_off_at_closure", "preset_direction"]
# cases that stop the reference and report how long a lock read high before it could be true
STOP_CASES = ["lost_while_locked", "lost_return_phase", "lost_in_calibration", "lost_in_closure"]
MODULES = Path(__file__).resolve().parent / "logic"


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or cosim.ROOT / "build" / "sim" / "logic_local").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # Compile the RTL once for both modules
    print(f"logic: compiling {len(cosim.SOURCES)} RTL files in {workdir}", flush=True)
    runner = cosim.build(workdir)

    # Run the cases against the model at its nominal figures
    job = {"params": Params.nominal().to_dict()}
    records = cosim.simulate(runner, workdir, "cases", MODULES, job, "cases")
    if not records:
        raise cosim.CosimError(f"no case reported, see {workdir}")
    failures, cases, misses = cosim.tally(records, CASES)
    for miss in misses:
        print(f"logic: miss {miss}", flush=True)
    false_lock = [record.get("figures", {}).get("false_lock_s") for record in records
                  if record.get("name") in STOP_CASES]
    if len(false_lock) != len(STOP_CASES) or None in false_lock:
        print(f"logic: false_lock_ns left out, {len(false_lock)} of {len(STOP_CASES)} stop cases reported it",
              flush=True)
        false_lock = None

    # Reset test
    records = cosim.simulate(runner, workdir, "reset", MODULES, {}, "reset")
    unknowns = cosim.reset_unknowns(records)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"logic: {cases} of {len(CASES)} cases ran, {len(misses)} misses, {cpu:.1f} s CPU", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    if false_lock is not None:
        print(f"false_lock_ns = {max(false_lock) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (cosim.CosimError, OSError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
