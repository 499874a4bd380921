"""ngspice runs for the bench scripts."""

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|to)\s*=\s*[-+0-9.eE]+)*\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner files and settings that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def run(deck, name, workdir, minutes=30):
    """Write deck as NAME.sp in workdir, run ngspice in batch mode and return its output.

    A non-zero exit, a time-out, an error line or a missing output file named in
    the deck raises SimulationError, so a bench never reads stale data.
    """
    return run_timed(deck, name, workdir, minutes)[0]


def run_timed(deck, name, workdir, minutes=30):
    """run(), returning the output and the user and system CPU of this ngspice alone.

    The CPU is the child's own, taken when it is reaped, so runs made side by side from
    threads each get their own figure.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    out, err = workdir / f"{name}.stdout", workdir / f"{name}.stderr"
    with out.open("w") as stdout, err.open("w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=stdout, stderr=stderr)
        killed = threading.Event()

        def kill():
            killed.set()
            process.kill()

        timer = threading.Timer(60 * minutes, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = out.read_text(errors="replace") + err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    log.write_text(text)
    if killed.is_set():
        raise SimulationError(f"{name}: ngspice timed out after {minutes} min")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {log}")
    check(text, name, log)
    return text, usage.ru_utime + usage.ru_stime


def check(text, name, log):
    """Raise SimulationError at the first error line of an ngspice output that was not recovered."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        lowered = line.lower()
        if lowered.startswith("error") and recovered(lines[index + 1:]):
            continue
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered \
                or "could not find a valid modelname" in lowered or "measure failed" in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")


class Session:
    """ngspice in pipe mode on one deck, fed control commands a batch at a time.

    A transient paused with 'stop when' can have its sources altered and be resumed, so a
    bench can place later stimulus on what it measured earlier in the same run. Every batch
    output is checked as run() checks a whole run, and the session is killed once it has
    taken minutes in all. The log holds the whole session.
    """

    def __init__(self, deck, name, workdir, minutes=30):
        self.name = name
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / f"{name}.sp").write_text(deck)
        self.log = self.workdir / f"{name}.log"
        self.deadline = time.monotonic() + 60 * minutes
        self.minutes = minutes
        self.text = []
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.send(["set num_threads=1", "set noaskquit"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Run commands in order and return their output, once ngspice has finished them."""
        self.batches += 1
        mark = f"capstrobe-batch-{self.batches}-done"
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail(f"{self.name}: ngspice stopped, see {self.log}")
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(self.deadline - time.monotonic(), 0.01))
            except queue.Empty:
                self._fail(f"{self.name}: ngspice timed out after {self.minutes} min")
            if line is None:
                self._fail(f"{self.name}: ngspice stopped, see {self.log}")
            output.append(line)

            # A deck that fails to expand makes ngspice ask on stdin whether to go on.
            if "y/n" in line:
                self.text += output
                self._fail(f"{self.name}: {line.strip()} (see {self.log})")
            if line.strip() == mark:
                break
        text = "".join(output)
        self.text.append(text)
        self.log.write_text("".join(self.text))
        check(text, self.name, self.log)
        return text

    def _fail(self, message):
        self.close()
        raise SimulationError(message)

    def cpu_seconds(self):
        """User and system CPU of the running ngspice, read from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            raise SimulationError(f"{self.name}: no CPU figure for ngspice") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """Quit ngspice, or kill it if it does not quit."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write_text("".join(self.text))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def recovered(following):
    """True when an operating-point error was overcome by the next stepping method.

    The kit's poly resistor models overflow during dynamic gmin stepping at some
    corners; ngspice then falls back to true gmin or source stepping. Only a
    failed step followed by a completed one is accepted.
    """
    for line in following[:12]:
        lowered = line.lower()
        if "stepping failed" in lowered:
            continue
        if lowered.startswith("error"):
            return False
        if "stepping completed" in lowered:
            return True
    return False


def figures(text):
    """Every 'name = number' line of an ngspice output, as a dict of floats.

    A measure line may go on with 'at=', 'from=' or 'to='; its first number is taken.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, columns):
    """Columns of a wrdata file as arrays: time first, then each named vector.

    wrdata writes a time column before every vector; the repeats are dropped.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out


def preamble(env):
    """Model header, cell netlists and the corner supply, for a deck of one's own."""
    return (f".include {env['header']}\n"
            f".include {env['netlist']}\n")


def control(body):
    """A control section with one thread; decks set .options method=trap themselves.

    It ends in quit, because batch ngspice otherwise starts the deck's analysis
    again after the section, which can fail on its own and void the run.
    """
    return (".control\nset num_threads=1\nset ngbehavior=hsa\n" + body.rstrip() + "\nquit\n.endc\n")


def ring_control_load(ctrl="ctrl"):
    """Deck lines that load a control node as the ring's four stages do, with the ring stopped.

    Each stage's control filter (about 5 kohm into 400 fF) and starve gates hang on ctrl,
    about 1.6 pF in all behind the resistors, so a SHARE's step on Cc spreads onto them
    within a few ns. The stages need the ring cell in the deck's netlist.
    """
    lines = ["* ring's control input, four stopped stages"]
    for stage in range(1, 5):
        lines.append(f"xload_stage{stage} 0 load_out{stage} {ctrl} load_pbias vdd 0 delay_stage")
    return lines


def bits(value, width):
    """A control code as its bits, LSB first, refusing anything but a whole number in range."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise ValueError(f"code {value!r} is not a whole number from 0 to {2 ** width - 1}")
    return [(int(value) >> bit) & 1 for bit in range(width)]


def print_figures(values):
    """Print a bench's figures in the form that signoff reads."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
