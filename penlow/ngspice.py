# ----------------------------------------------------------------------------
# ngspice.py    Running ngspice and reading its data files
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """Where the sign-off gives the corner: models, netlist, folder and supply."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off: " + ", ".join(missing) + " unset")
    found = {name: os.environ[name] for name in needed}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VCM"):
        if os.environ.get(name):
            found[name] = os.environ[name]
    return found


def run(deck, folder, name, minutes=20):
    """Run one deck in batch mode. Any error line or a non-zero exit raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if match := ERRORS.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise SimulationError(f"{name}: {line.strip()} (see {log})")
    if "Transient op finished" in text:
        raise SimulationError(f"{name}: the operating point converged only by the transient fallback (see {log})")
    return text


def read_columns(path, count):
    """A wrdata file as an array of its columns. A short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != count:
        raise SimulationError(f"{path.name} holds {data.shape} values, not rows of {count}")
    return data.T


def read_complex(path):
    """A wrdata file of one complex vector: frequency and value."""
    frequency, real, imaginary = read_columns(path, 3)
    return frequency, real + 1j * imaginary


def read_real(path, vectors=1):
    """A wrdata file of real vectors: the scale, then each vector (wrdata repeats the scale)."""
    columns = read_columns(path, 2 * vectors)
    return columns[0], *columns[1::2]


def read_print(path):
    """The 'name = value' lines that ngspice's print writes, as {name: value}."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"{path.name}: {line.strip()} is garbled") from None
    if not values:
        raise SimulationError(f"{path.name} holds no values")
    return values
