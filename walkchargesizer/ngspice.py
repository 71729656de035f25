# Batch ngspice runs
import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import runend
from .errors import ToolError

# Lines of an ngspice log that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)|\berror\b:|timestep too small|aborted|interrupted|not available|no such vector"
    r"|could not find|can't find|unable to find",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise ToolError("ngspice is not on PATH")
    return path


def run(deck, folder, spiceinit, env=None, stale=("*.dat",)):
    """Run one deck text in its own folder and return the log and ngspice's CPU seconds."""
    ngspice = executable()

    # Clear the last run's log and data so that a stale file cannot pass for this one's
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    for pattern in stale:
        for old in folder.glob(pattern):
            old.unlink()
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck)

    # Hold ngspice and its libraries to one thread, and reap it with wait4 for its own CPU time
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = (folder / "run.log").read_text(errors="replace")
    runend.check_echoes(spiceinit, text, folder / "run.log")
    said = runend.stop_message(text)
    if said:
        raise ToolError(f"ngspice stopped the run: {said}, see {folder / 'run.log'}")
    if process.returncode != 0:
        raise ToolError(f"ngspice exited with {process.returncode}, see {folder / 'run.log'}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ToolError(f"ngspice reported '{line.strip()}', see {folder / 'run.log'}")
    return text, usage.ru_utime + usage.ru_stime


def workers_for(workers):
    """Runs at once: the count given, or one a core that this process may use."""
    return workers or len(os.sched_getaffinity(0))


def run_many(decks, spiceinit, env=None, workers=None, report=None, keep_stopped=False):
    """Run decks at once, each {key: (deck, folder)} in its own folder on one thread, and return
    {key: (log, CPU seconds)}. report(key, cpu) is called as each run ends. With keep_stopped, a
    run that ngspice stops before its end is kept with its log and a CPU time of nan, for a report
    that lists it; any other failure still raises."""
    def one(key):
        deck, folder = decks[key]
        try:
            text, cpu = run(deck, folder, spiceinit, env)
        except ToolError:
            text = (Path(folder) / "run.log").read_text(errors="replace")
            if not keep_stopped or runend.stop_message(text) is None:
                raise
            cpu = float("nan")
        if report:
            report(key, cpu)
        return text, cpu

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers_for(workers)) as pool:
        futures = {key: pool.submit(one, key) for key in decks}
        return {key: future.result() for key, future in futures.items()}


def read_columns(path, names=None, rows=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named columns.

    Every line must hold as many finite numbers as the header has names. Where names or a
    row count are given, the file must match them exactly.
    """
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"ngspice wrote no {path}")

    lines = path.read_text().splitlines()
    if not lines:
        raise ToolError(f"{path} is empty")
    header = lines[0].split()
    if names is not None and header != list(names):
        raise ToolError(f"{path}:1: expected the columns {' '.join(names)}, found '{lines[0].strip()}'")

    data = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not np.all(np.isfinite(row)):
            raise ToolError(f"{path}:{number}: cannot read '{line.strip()}' as {len(header)} finite numbers")
        data.append(row)
    if not data:
        raise ToolError(f"{path} has no data rows")
    if rows is not None and len(data) != rows:
        raise ToolError(f"{path} has {len(data)} data rows, expected {rows}")
    return dict(zip(header, np.array(data).T))


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = float("nan")
        if not np.isfinite(found[name]):
            raise ToolError(f"ngspice printed {name} = {value}, not a finite number")
    return found
