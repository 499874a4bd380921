"""Lock transient plot from a loop bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from capstrobe import loopdeck, spice

DEFAULT_RUN = Path("build/signoff/capstrobe/spec/loop/tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN, help="loop bench run folder")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/lock_transient.png"))
    parser.add_argument("--label", default="loop bench, tt, schematic")
    options = parser.parse_args(argv)

    # Read the run
    print(f"[plot_lock] reading {options.run}", flush=True)
    data = spice.read_wrdata(options.run / "loop.txt", list(loopdeck.PROBES) + ["i(vdd)"])
    table = np.loadtxt(options.run / "loop_compare.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise SystemExit(f"{options.run / 'loop_compare.csv'} is not a compare table")

    # Draw control voltage and compare error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=False)
    top.plot(data["time"] * 1e9, data["xdut.ctrl"], linewidth=0.8)
    top.set_ylabel("ctrl (V)")
    top.set_xlabel("time (ns)")
    top.set_title(f"Lock transient, N = 8 ({options.label})", fontsize=10)
    # Leave out the closure window, whose compare pairs no ring edge
    compares = table[1:]
    bottom.plot(compares[:, 0], compares[:, 1], marker=".", linewidth=0.6)
    bottom.set_ylabel("compare error (ps)")
    bottom.set_xlabel("reference cycle")
    bottom.set_ylim(1.1 * min(compares[:, 1].min(), -50), 1.1 * max(compares[:, 1].max(), 50))
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out, dpi=80)
    print(f"[plot_lock] wrote {options.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
