"""Corner and ngspice runner of the command benches."""

import copy
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis import waves  # noqa: E402


class Corner:
    """The corner that signoff runs the bench at, and the bench's folder."""

    def __init__(self, bench):
        self.bench = bench
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench / self.name))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise SystemExit(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.results = self.folder

    def within(self, name):
        """The same corner working in a subfolder of its own, so that runs at the same time keep their files apart."""
        corner = copy.copy(self)
        corner.folder = self.results / name
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner


# Runs at the same time take at most three cores, fewer where the machine has fewer. Each child is
# reaped by its own wait4, so its CPU time is its own even while others run.
SLOTS = threading.BoundedSemaphore(max(1, min(3, len(os.sched_getaffinity(0)))))
_running = set()
_running_lock = threading.Lock()
_stopping = threading.Event()


def child(arguments, folder, **streams):
    """One child process in a free slot: its exit code and CPU seconds."""
    with SLOTS:
        with _running_lock:
            if _stopping.is_set():
                raise SystemExit("stopped after another run failed")
            process = subprocess.Popen(arguments, cwd=folder, **streams)
            _running.add(process)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with _running_lock:
                _running.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def stop_children():
    """Ends the runs still going, and any not yet started, once one run has failed."""
    with _running_lock:
        _stopping.set()
        for process in _running:
            process.kill()


def pwl(points):
    """A piecewise-linear source of (time, value) points."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ngspice(corner, name, lines, stop, saves, step, options="klu", stop_when=None, settings=()):
    """One transient; returns the waves, the log's usage figures and the CPU seconds.

    settings are extra control variables set before the run (for example xtrtol=7).
    """
    deck = corner.folder / f"{name}.cir"
    data = corner.folder / f"{name}.txt"
    control = [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
               *(f"set {setting}" for setting in settings), "save " + " ".join(saves)]
    if stop_when:
        control.append(f"stop when {stop_when}")
    control += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "rusage totiter traniter tranpoints trantime",
                f"wrdata {data.name} " + " ".join(saves), "quit", ".endc", ".end"]
    option = [f".option {options}"] if options.strip() else []
    deck.write_text(f"{corner.bench} {name}\n" + "\n".join(lines + option + control) + "\n")
    log = corner.folder / f"{name}.log"
    if data.exists():
        data.unlink()
    with open(log, "w") as output:
        code, seconds = child(["ngspice", "-b", deck.name], corner.folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)|[Tt]imestep too small|aborted", line)]
    if code or bad or not data.exists():
        raise SystemExit(f"{corner.bench}: ngspice run {name} failed: {(bad or ['exit ' + str(code)])[0]} (see {log})")
    usage = {key: float(value) for key, value in
             re.findall(r"(?m)^(Transient timepoints|Transient iterations|Total analysis time)[^=]*=\s*(\S+)", text)}
    return waves.read_wrdata(data), usage, seconds
