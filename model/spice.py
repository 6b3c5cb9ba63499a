"""Deck rendering, ngspice runs and the readers of what the decks write."""

import os
import re
import resource
import subprocess

import numpy as np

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
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.exists(path):
        raise SimulationError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed line ({error})") from None
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not a number")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    if np.any(np.diff(columns[names[0]]) < 0):
        raise SimulationError(f"{path}: {names[0]} runs backwards")
    return columns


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
