import os
import re
import resource
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


FAILURES = ("aborted", "timestep too small", "simulation interrupted", "doanalyses: iteration limit")


def run_ngspice(deck_path, log_path, tstop=None):
    """Runs one deck in batch mode and returns its log.

    Fails on a non-zero exit, an abort, a timestep failure, an interrupted run or an error line. ngspice
    can exit 0 after an abort, so the log is read in every case. A run that stops short of tstop is caught
    by the reader of its data (measure.read_wrdata with t_end).
    """
    deck_path = Path(deck_path)
    log_path = Path(log_path)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode} on {deck_path.name}; see {log_path}")
    lowered = text.lower()
    for bad in FAILURES:
        if bad in lowered:
            raise BenchError(f"ngspice: '{bad}' in {log_path}")
    failed = re.search(r"(?im)^\s*error\b.*$", text)
    if failed:
        raise BenchError(f"ngspice: '{failed[0].strip()}' in {log_path}")
    return text


def environment(extra=()):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", *extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def cpu_seconds():
    """CPU time of this process and of every simulator run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
