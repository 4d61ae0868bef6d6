# ---------------------------------------------------------------------------
# ngspice.py  batch runs of generated decks
# ---------------------------------------------------------------------------

import re
import resource
import subprocess
from pathlib import Path

from anser.waveform import MeasurementError

FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit",
                     re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


def run(text, folder, name):
    """Write the deck into folder, run it there, and return its log. Any sign of
    a failed run raises."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if found := FAILURE.search(output):
        raise MeasurementError(f"ngspice on {deck}: '{found.group(0).strip()}'; see {log}")
    if "Doing analysis" not in output and "No. of Data Rows" not in output:
        raise MeasurementError(f"ngspice ran no analysis on {deck}; see {log}")
    return output


def timed(job):
    """Run job = (deck text, folder, name) as run does, in a folder it makes, and
    return the run's CPU seconds. Each call belongs in a worker process of its
    own, so that the worker's child time is this run's."""
    text, folder, name = job
    Path(folder).mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def values(output, names):
    """The numbers printed as 'name = value' for each of names; a missing or
    non-numeric one raises."""
    found = {}
    for key, text in VALUE.findall(output):
        try:
            found[key.lower()] = float(text)
        except ValueError:
            found[key.lower()] = None
    result = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise MeasurementError(f"ngspice printed no number for {name}")
        result[name] = value
    return result
