"""Zero-net-charge compare offset."""

import sys
from pathlib import Path

import numpy as np

from capstrobe import spice
from capstrobe.edgemux import replica_errors
from capstrobe.edges import MeasurementError, crossings, samples

LEAST_COMPARES = 3
LEAST_GAP = 1e-12
SHARE_LEVEL = 0.1


class NotBracketed(MeasurementError):
    """Compares whose pump steps all have one sign, so another run must place them."""


def next_band(band, error, tried, half_step, bands=16):
    """Band to run next, or None to keep this one.

    error is this band's period error from the target (positive when slow), and tried maps
    each band run so far to its error. The band steps towards the target while the error
    exceeds half_step, unless the band beyond was already found further from the target.
    """
    if not (np.isfinite(error) and half_step > 0) or int(band) != band or not 0 <= band < bands:
        raise MeasurementError(f"band {band} with period error {error} and half step {half_step} is not a valid state")
    other = band - 1 if error > 0 else band + 1
    if abs(error) <= half_step or not 0 <= other < bands or abs(tried.get(other, 0.0)) >= abs(error):
        return None
    return other


def level_at(time, wave, at):
    """Value of a waveform at each time in at, refused outside the record."""
    time, wave = samples(time, wave)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(at, time, wave)


def frame_period(time, x0, vdd, edges):
    """Median ring period in seconds from the x0 rises inside the reference frames.

    Each frame runs from one reference edge to the next. Its first rise is the injected
    one and the period after it is stretched, so both are left out.
    """
    rises = crossings(time, x0, vdd / 2, "rising")
    periods = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = rises[(rises > begin) & (rises < end)]
        periods += list(np.diff(inside[1:]))
    if len(periods) < 3:
        raise MeasurementError(f"{len(periods)} ring periods inside the frames, at least 3 needed")
    return float(np.median(periods))


def frame_rises(time, x0, vdd, edges):
    """Count of x0 rises between each pair of reference edges.

    A frame that injected on time holds its injected rise and the ring's own N - 1. A
    window that opened a cycle early makes the ring wait for the reference and drops one.
    """
    rises = crossings(time, x0, vdd / 2, "rising")
    return [int(np.count_nonzero((rises > begin) & (rises < end))) for begin, end in zip(edges[:-1], edges[1:])]


def injected_offsets(time, refp_n, x0, nat, vdd, references, period):
    """nat rise minus the injected x0 rise in seconds at each compare.

    The injected rise is the first x0 rise after the compare's refp_n fall, which comes
    within a ring period of the reference edge. The compare's nat rise is the only one
    within 0.4 periods of it; none or two fail.
    """
    refp_falls = crossings(time, refp_n, vdd / 2, "falling")
    x0_rises = crossings(time, x0, vdd / 2, "rising")
    nat_rises = crossings(time, nat, vdd / 2, "rising")
    offsets = []
    for reference in references:
        fall = refp_falls[(refp_falls > reference) & (refp_falls < reference + period)]
        if fall.size == 0:
            raise MeasurementError(f"no refp_n fall within a ring period of the reference edge at {reference:.4g} s")
        rise = x0_rises[(x0_rises > fall[0]) & (x0_rises < fall[0] + period / 2)]
        if rise.size == 0:
            raise MeasurementError(f"no x0 rise after the refp_n fall at {fall[0]:.4g} s")
        near = nat_rises[np.abs(nat_rises - rise[0]) < 0.4 * period]
        if near.size != 1:
            raise MeasurementError(f"{near.size} nat rises near the x0 rise at {rise[0]:.4g} s, one expected")
        offsets.append(near[0] - rise[0])
    return np.array(offsets)


def replica_skew(time, fb, x0, nat, vdd, references, period):
    """nat rise less x0 rise in the ring's free cycles, median in seconds.

    Free cycles are the fb falls more than a ring period from every compare, between the
    frames' first and last compare. A fall without both rises within half a period is skipped.
    """
    fb_falls = crossings(time, fb, vdd / 2, "falling")
    references = np.asarray(references, dtype=float)
    free = fb_falls[(fb_falls > references[0] - 8 * period) & (fb_falls < references[-1] - period)]
    free = free[np.min(np.abs(free[:, None] - references[None, :]), axis=1) > period]
    skews = replica_errors(free, crossings(time, x0, vdd / 2, "rising"), crossings(time, nat, vdd / 2, "rising"),
                           period / 2)
    if len(skews) < 3:
        raise MeasurementError(f"{len(skews)} free ring edges with both rises, at least 3 needed")
    return float(np.median(skews))


def pump_steps(time, pump, share, share_n, vdd, references, before, guard):
    """Pump node change over each compare, in volts.

    It runs from before ahead of the reference edge to guard ahead of the SHARE drive,
    which starts at the first rise of share through a tenth of vdd or fall of share_n
    through nine tenths, whichever comes first after the edge. The switch gates couple
    onto the pump node as they move, so the end must come before either.
    """
    rises = crossings(time, share, SHARE_LEVEL * vdd, "rising")
    falls = crossings(time, share_n, (1 - SHARE_LEVEL) * vdd, "falling")
    starts, ends = [], []
    for index, reference in enumerate(references):
        limit = references[index + 1] if index + 1 < len(references) else time[-1]
        drive = [edges[(edges > reference) & (edges < limit)] for edges in (rises, falls)]
        if any(found.size == 0 for found in drive):
            raise MeasurementError(f"no SHARE after the reference edge at {reference:.4g} s")
        starts.append(reference - before)
        ends.append(min(drive[0][0], drive[1][0]) - guard)
    if np.any(np.array(ends) <= np.array(starts)):
        raise MeasurementError("SHARE closes before the compare has started")
    return level_at(time, pump, ends) - level_at(time, pump, starts)


def zero_charge_offset(offsets, steps):
    """Compare offset in seconds at which the pump's net charge is zero, and the slope there.

    The step must grow with the offset between compares more than LEAST_GAP apart (a late
    fb widens UP, which raises the pump node), and the compares must hold steps of both signs. The root is interpolated
    between the two compares on either side of zero charge, because the line bends at zero
    offset, where the wider pulse changes from DN to UP, and again at large steps.
    """
    try:
        offsets = np.asarray(offsets, dtype=float)
        steps = np.asarray(steps, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"compares are not numeric: {error}") from None
    if offsets.ndim != 1 or offsets.shape != steps.shape:
        raise MeasurementError("offsets and pump steps differ in shape")
    if offsets.size < LEAST_COMPARES:
        raise MeasurementError(f"{offsets.size} compares, at least {LEAST_COMPARES} needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(steps))):
        raise MeasurementError("a compare holds NaN or infinite values")

    # order the compares by offset and check that charge follows
    order = np.argsort(offsets)
    offsets, steps = offsets[order], steps[order]
    falling = (np.diff(steps) <= 0) & (np.diff(offsets) >= LEAST_GAP)
    if np.any(falling):
        raise MeasurementError("pump step does not grow with the offset, so UP and DN are swapped or an edge was lost")
    if steps[0] >= 0 or steps[-1] <= 0:
        raise NotBracketed(f"pump steps from {steps[0] * 1e3:+.3f} to {steps[-1] * 1e3:+.3f} mV hold no zero")

    # interpolate between the compares either side of zero charge
    above = int(np.argmax(steps > 0))
    if offsets[above] - offsets[above - 1] < LEAST_GAP:
        raise MeasurementError("the compares either side of zero charge sit at one offset")
    slope = (steps[above] - steps[above - 1]) / (offsets[above] - offsets[above - 1])
    return offsets[above - 1] - steps[above - 1] / slope, slope


# Mismatch split by block
# Each kit device of the offset bench falls in the first block whose cell holds it and whose
# name prefixes match its name (no prefixes take the whole cell). The top level is cell None.
WHOLE = "whole"
DRIVE_PREFIXES = ("xmupi_", "xmupb_", "xmupg_", "xmupt_", "xmupc_", "xmdni_", "xmdnb_", "xmdng_", "xmdnt_", "xmdnc_")
STEERING_PREFIXES = ("xmsup_", "xmsdn_", "xccd")
BLOCK_DEVICES = (
    ("mux", "edge_mux", ()),
    ("detector_inputs", "pfd", ("xmx0_", "xmnat_")),
    ("detector_core", "pfd", ()),
    ("detector_core", "pfd_flop", ()),
    ("pump_switches", "charge_pump", DRIVE_PREFIXES + STEERING_PREFIXES),
    ("pump_sources", "charge_pump", ()),
    ("filter", "loop_filter", ()),
    ("rest", "ring", ()),
    ("rest", "delay_stage", ()),
    ("rest", "band_bank", ()),
    ("rest", "lock_sampler", ()),
    ("rest", "lock_flop", ()),
    ("rest", "bias", ()),
    ("rest", None, ()),
)
BLOCKS = tuple(dict.fromkeys(block for block, _, _ in BLOCK_DEVICES))

# Parts of one block, run on their own to find which devices hold the block's spread
PARTS = {
    "pump_drive": ("pump_switches", "charge_pump", DRIVE_PREFIXES),
    "pump_steering": ("pump_switches", "charge_pump", STEERING_PREFIXES),
}
KIT_PREFIX = "sky130_fd_pr__"

# Every kit device's mismatch term goes as 1/sqrt(w l mult), and mult enters nothing else, so
# this mult leaves a device's mismatch at a millionth and its nominal behaviour unchanged. The
# random draw is still made, so the devices that keep their mismatch draw as in the whole run.
QUIET_MULT = 1e12
NOMINAL_AGREEMENT_PS = 0.01


def device_block(cell, name):
    """Block of the kit device name in cell (None at the top level)."""
    for block, owner, prefixes in BLOCK_DEVICES:
        if owner == cell and (not prefixes or name.startswith(prefixes)):
            return block
    raise ValueError(f"no mismatch block for device {name} in cell {cell}")


def keeps_mismatch(cell, name, keep):
    """True when the kit device name in cell is in block or part keep."""
    if keep in PARTS:
        _, owner, prefixes = PARTS[keep]
        return owner == cell and name.startswith(prefixes)
    return device_block(cell, name) == keep


def kit_model(tokens):
    """Model of an instance line's tokens: the last one before the first parameter."""
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[index - 1] if index else None
    return tokens[-1]


def quiet_mismatch(netlist, keep):
    """Netlist text with the mismatch of every kit device outside block keep made negligible.

    keep may be WHOLE, which returns the netlist unchanged. Devices are given mult=QUIET_MULT
    on their own line, so no line moves and every device draws its random values in order.
    """
    if keep == WHOLE:
        return netlist
    if keep not in BLOCKS and keep not in PARTS:
        raise ValueError(f"block {keep!r} is none of {', '.join((WHOLE, *BLOCKS, *PARTS))}")
    cell, lines = None, []
    for line in netlist.splitlines():
        body, _, comment = line.partition("$")
        tokens = body.split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            cell = tokens[1].lower()
        elif word == ".ends":
            cell = None
        elif word.startswith("x") and len(tokens) > 2 and (kit_model(tokens) or "").lower().startswith(KIT_PREFIX):
            if any(token.lower().startswith(("mult=", "m=")) for token in tokens):
                raise ValueError(f"device {tokens[0]} already has a multiplier")
            if not keeps_mismatch(cell, word, keep):
                line = f"{body.rstrip()} mult={QUIET_MULT:g}" + (f" ${comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


# Tables of recorded runs

def run_figures(folder):
    """Figures of one signoff sim run of the offset bench, from its command log."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise MeasurementError(f"{log} is missing")
    return spice.figures(log.read_text(errors="replace"))


def sampled_figures(out, corner, samples):
    """Nominal figures and each seed's under a signoff sim --out folder; a seed without offset_ps is left out."""
    base = Path(out) / "spec" / "offset"
    nominal = run_figures(base / corner)
    found = {}
    for seed in range(1, samples + 1):
        try:
            figures = run_figures(base / f"{corner}_sample_{seed}")
        except MeasurementError:
            continue
        if "offset_ps" in figures and "replica_ps" in figures:
            found[seed] = figures
    return nominal, found


def spread_row(label, found, reference):
    """Row of one run's samples, its share taken of the reference variance."""
    values = np.array([figures["offset_ps"] for figures in found.values()])
    if values.size < 3:
        raise MeasurementError(f"{label}: {values.size} samples with figures, at least 3 needed")
    return {"block": label, "samples": values.size, "offset_sigma_ps": np.std(values, ddof=1),
            "offset_mean_ps": values.mean(),
            "replica_sigma_ps": np.std([figures["replica_ps"] for figures in found.values()], ddof=1),
            "share_pct": 100 * np.var(values, ddof=1) / reference}


def split_table(whole, runs):
    """Rows of the split: each block's spread against the whole run's, and their sums.

    whole and runs hold (nominal, {seed: figures}) as sampled_figures returns them, runs by
    block and by part. Each block's sample less the nominal offset is its part of the sample's
    shift, and the residual row holds the whole shift less the sum of the blocks' shifts, over
    the seeds that every run holds. A part's share is of its own block's variance.
    """
    nominal, seeds = whole
    if "offset_ps" not in nominal:
        raise MeasurementError("the whole run has no nominal offset_ps")
    whole_row = spread_row(WHOLE, seeds, 1.0)
    whole_variance = whole_row["offset_sigma_ps"] ** 2
    whole_row["share_pct"] = 100.0
    rows, common = [], set(seeds)
    for name in (*BLOCKS, *PARTS):
        if name not in runs and name in PARTS:
            continue
        if name not in runs:
            raise MeasurementError(f"no run for block {name}")
        own, found = runs[name]

        # The quiet multiplier must leave the nominal devices as they are.
        if abs(own.get("offset_ps", np.inf) - nominal["offset_ps"]) > NOMINAL_AGREEMENT_PS:
            raise MeasurementError(f"{name}: nominal offset {own.get('offset_ps')} ps against the whole "
                                   f"run's {nominal['offset_ps']} ps")
        if name in BLOCKS:
            common &= set(found)
            rows.append(spread_row(name, found, whole_variance))
        else:
            block = PARTS[name][0]
            rows.append(spread_row(f"{block}: {name}", found, rows[BLOCKS.index(block)]["offset_sigma_ps"] ** 2))

    # sums over the blocks against the whole
    blocks = rows[:len(BLOCKS)]
    variance = sum(row["offset_sigma_ps"] ** 2 for row in blocks)
    shift = sum(row["offset_mean_ps"] - nominal["offset_ps"] for row in blocks)
    total = {"block": "sum of blocks", "samples": min(row["samples"] for row in blocks),
             "offset_sigma_ps": np.sqrt(variance), "offset_mean_ps": nominal["offset_ps"] + shift,
             "replica_sigma_ps": np.sqrt(sum(row["replica_sigma_ps"] ** 2 for row in blocks)),
             "share_pct": 100 * variance / whole_variance}
    rows[len(BLOCKS):len(BLOCKS)] = [total, whole_row]
    if len(common) >= 3:
        shifts = [seeds[seed]["offset_ps"] - nominal["offset_ps"]
                  - sum(runs[block][1][seed]["offset_ps"] - nominal["offset_ps"] for block in BLOCKS)
                  for seed in sorted(common)]
        residual = {"block": "residual", "samples": len(common), "offset_sigma_ps": np.std(shifts, ddof=1),
                    "offset_mean_ps": float(np.mean(shifts)), "replica_sigma_ps": float("nan"),
                    "share_pct": 100 * np.var(shifts, ddof=1) / whole_variance}
        rows.insert(len(BLOCKS) + 2, residual)
    return rows


def step_table(runs):
    """Rows of the largest-step table from {step in ps: nominal figures}, largest step first.

    Each row after the first holds the offset's and the replica's move from the step before.
    """
    rows, before = [], None
    for step in sorted(runs, reverse=True):
        figures = runs[step]
        missing = [name for name in ("offset_ps", "replica_ps", "cpu_s") if name not in figures]
        if missing:
            raise MeasurementError(f"step {step:g} ps: no {', '.join(missing)}")
        row = {"step_ps": step, "offset_ps": figures["offset_ps"], "replica_ps": figures["replica_ps"],
               "offset_move_ps": float("nan"), "replica_move_ps": float("nan"), "cpu_s": figures["cpu_s"]}
        if before:
            row["offset_move_ps"] = figures["offset_ps"] - before["offset_ps"]
            row["replica_move_ps"] = figures["replica_ps"] - before["replica_ps"]
        rows.append(row)
        before = figures
    return rows


def csv_text(rows):
    """Rows of dicts as CSV text, floats to four decimals."""
    columns = list(rows[0])
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.4f}" if isinstance(row[column], (float, np.floating))
                              else str(row[column]) for column in columns))
    return "\n".join(lines) + "\n"


def main(arguments):
    """split FOLDER CORNER [SAMPLES], or steps FOLDER, writing the table beside the runs."""
    if len(arguments) >= 3 and arguments[0] == "split":
        folder, corner = Path(arguments[1]), arguments[2]
        samples = int(arguments[3]) if len(arguments) > 3 else 20
        print(f"mismatch split at {corner} from {folder}", flush=True)
        whole = sampled_figures(folder / WHOLE, corner, samples)
        runs = {block: sampled_figures(folder / block, corner, samples) for block in BLOCKS}
        runs |= {part: sampled_figures(folder / part, corner, samples) for part in PARTS if (folder / part).is_dir()}
        table = csv_text(split_table(whole, runs))
        (folder / f"split_{corner}.csv").write_text(table)
    elif len(arguments) == 2 and arguments[0] == "steps":
        folder = Path(arguments[1])
        print(f"largest-step table from {folder}", flush=True)
        runs = {}
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            corners = [path for path in (run / "spec" / "offset").glob("*") if path.is_dir()]
            if len(corners) != 1:
                raise MeasurementError(f"{run}: {len(corners)} runs, one nominal run expected")
            runs[float(run.name)] = run_figures(corners[0])
        table = csv_text(step_table(runs))
        (folder / "steps.csv").write_text(table)
    else:
        raise ValueError("usage: python3 -m capstrobe.offset split FOLDER CORNER [SAMPLES] | steps FOLDER")
    print(table, end="", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, ValueError) as error:
        print(f"offset table failed: {error}", file=sys.stderr)
        sys.exit(1)
