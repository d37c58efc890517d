"""ngspice runs."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Start every run as the kit's own ngspice set-up does and as signoff runs its benches: HSPICE
# compatibility drops the unused bins of each instance's models, which keeps a tap's expansion short
INIT_LINES = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue")
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+(?:from|to|at)=\s*{NUMBER})*\s*$")


class SimulationError(Exception):
    """An ngspice run that failed or printed no usable figures."""


def models_path(kit="sky130A"):
    """Return the combined model library of the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / kit / MODELS.split("/", 1)[1]
    if not path.is_file():
        raise SimulationError(f"no model library {path}")
    return path


def worker_count():
    """Return how many CPUs this process may run on, never fewer than one."""
    # Use the affinity mask, because a CI runner pinned to a few cores still reports every core in cpu_count
    if hasattr(os, "sched_getaffinity"):
        count = len(os.sched_getaffinity(0))
    else:
        count = os.cpu_count() or 1
    return max(1, count)


def parallel_workers(runs):
    """Workers for a set of runs of one ngspice each: one a run, within the CPU affinity."""
    return max(1, min(runs, worker_count()))


def run_parallel(calls, workers=None):
    """Run every call on a pool of threads and return their results in the calls' order.

    Each call runs one ngspice at a time, so the pool takes its size from the
    CPU affinity. Every call runs to its end before the first failure, in the
    calls' order, is raised, so a failed run fails the whole set and no run is
    left behind.
    """
    calls = list(calls)
    if not calls:
        return []
    with ThreadPoolExecutor(parallel_workers(len(calls)) if workers is None else workers) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def ngspice_command():
    command = shutil.which("ngspice")
    if command is None:
        raise SimulationError("ngspice is not on PATH")
    return command


def parse_figures(text, expected=()):
    """Collect every 'name = value' line, in order, as name -> list of floats.

    A line that gives an expected name something other than one real number
    fails, so a garbled or complex figure is never read past.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
            continue
        words = line.split("=", 1)
        if len(words) == 2 and words[0].strip() in expected:
            raise SimulationError(f"unreadable figure line: {line.strip()}")
    return figures


def run_deck(deck, folder, name, expected=(), usage=None):
    """Run one deck in batch mode in its own folder and return its printed figures.

    The deck must carry its own .control block. Every name in expected must be
    printed at least once, otherwise the run counts as failed. A dict given as
    usage receives the run's own CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")

    # Run with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # Wait for this child alone, so its CPU time is its own even with other runs in parallel threads
    process = subprocess.Popen(
        [ngspice_command(), "-b", deck_path.name],
        cwd=folder,
        env=environment,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    output = process.stdout.read()
    process.stdout.close()
    _, status, resources = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
    log_path.write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {process.returncode}, see {log_path}")
    markers = ("could not find a valid modelname", "Error:", "error:", "doAnalyses:", "simulation(s) aborted", "ignored!")
    for marker in markers:
        if marker in output:
            raise SimulationError(f"{deck_path}: ngspice reported '{marker.strip(':')}', see {log_path}")

    # Check the figures
    try:
        figures = parse_figures(output, expected)
    except SimulationError as error:
        raise SimulationError(f"{deck_path}: {error}, see {log_path}") from None
    missing = [key for key in expected if key not in figures]
    if missing:
        raise SimulationError(f"{deck_path}: no value printed for {', '.join(missing)}, see {log_path}")
    return figures


def read_raw(path):
    """Read an ngspice raw file through spicelib."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    return RawRead(str(path), verbose=False)
