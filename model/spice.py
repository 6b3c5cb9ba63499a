"""Deck rendering, ngspice runs and the readers of what the decks write."""

import os
import re
import resource
import subprocess

import numpy as np

from benches.measure import MeasureError, read_table

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
RESULT = re.compile(r"^result (\w+) = (\S+)\s*$")


class SimulationError(Exception):
    pass


def render(name, values):
    """Deck text of model/decks/NAME.sp with every @KEY@ replaced from values."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise SimulationError(f"{name}.sp: no value for {', '.join(left)}")
    return text


def read_results(text, names):
    """Values of the 'result NAME = VALUE' lines that a deck echoes, every one of names required."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"result {match.group(1)} is not a number: {match.group(2)}") from None
        if not np.isfinite(value):
            raise SimulationError(f"result {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no result for {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file by name, read as the benches' own measurements read them."""
    try:
        return read_table(path, names)
    except MeasureError as error:
        raise SimulationError(str(error)) from None


def run(name, values, folder, names):
    """Render and run one deck in folder; its results by name and its CPU seconds."""
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(render(name, values))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, f"model_{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, f"model_{name}.log")) as log:
        text = log.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise SimulationError(f"{name}: {reason}; see {folder}/model_{name}.log")
    return read_results(text, names), cpu
