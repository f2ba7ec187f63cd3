"""ngspice runs for the loop and model benches."""

import os
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def corner_from_env():
    """Corner settings that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


def run_deck(folder, name, text, limit_seconds=3600):
    """Write a deck, run ngspice in batch mode, return its log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=limit_seconds)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return output


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise SimulationError(f"garbled waveform file {path}") from None
    if len(header) != data.shape[1] or data.shape[0] < 2:
        raise SimulationError(f"garbled waveform file {path}")
    if not np.all(np.isfinite(data[:, 0])):
        raise SimulationError(f"a time in {path} is not a number")
    # ngspice can write a breakpoint's time twice; anything else out of order is an error
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"time runs backwards in {path}")
    data = data[np.concatenate(([True], step > 0))]
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    result = {}
    for name in names:
        if name.lower() not in columns:
            raise SimulationError(f"{path} has no column {name}")
        result[name] = columns[name.lower()]
    return result


def tagged_values(log, tag):
    """Lines 'TAG key=value ...' echoed by a deck, as a list of dicts of floats."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        row = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            try:
                row[key] = float(value)
            except ValueError:
                raise SimulationError(f"unparsed value in '{line.strip()}'")
        rows.append(row)
    return rows
