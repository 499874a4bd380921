"""Band curve plot."""

import argparse
import sys
from pathlib import Path

import numpy as np


def read_curves(path):
    """Band curves and the run settings line of a ring bench's band_curves.csv."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written")
    settings = path.read_text().splitlines()[0].lstrip("# ").strip()
    table = np.loadtxt(path, delimiter=",", ndmin=2)
    if table.shape[1] != 4 or table.shape[0] == 0 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected rows of band, ctrl_v, frequency_hz, ring_power_w")
    return settings, table


def plot(paths, out, schematic):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [read_curves(path) for path in paths]
    figure, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs) + 0.6, 4), sharey=True, squeeze=False)

    # draw each band of each run
    for axis, (settings, table) in zip(axes[0], runs):
        for band in np.unique(table[:, 0]):
            rows = table[table[:, 0] == band]
            axis.plot(rows[:, 1], rows[:, 2] / 1e6, color=plt.cm.viridis(band / 15), linewidth=1)
        axis.axhspan(400, 800, color="0.9", zorder=0)
        axis.set_title(settings.split(", ", 1)[-1], fontsize=8)
        axis.set_xlabel("ctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    figure.suptitle(f"ring bench band curves, bands 0 (top) to 15, {schematic}", fontsize=9)

    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Plot ring band curves from ring bench runs.")
    parser.add_argument("curves", nargs="+", help="band_curves.csv of each run, one panel each")
    parser.add_argument("--out", default="doc/plots/band_curves.png")
    parser.add_argument("--schematic", default="schematic with wire-load estimates")
    args = parser.parse_args()
    try:
        plot(args.curves, args.out, args.schematic)
    except (OSError, ValueError) as error:
        print(f"plot_bands: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
