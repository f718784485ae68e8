# measure/waves.py - read ngspice wrdata tables
"""Tables written by ngspice ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames`` set."""

import math

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from its input."""


def read_table(path):
    """Return {name: column} from a wrdata file with a header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")

    # a complex vector is written as two columns under one name
    names = []
    for name in lines[0]:
        names.append(f"{name}_imag" if names and names[-1] == name else name)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def require_operating_point(folder):
    """Refuse a run whose operating point came from ngspice's transient fallback.

    ngspice goes on with a transient 'operating point' when Newton, gmin and source stepping
    all fail, and that state can leave slow nodes anywhere. The run's log is run.log.
    """
    try:
        with open(f"{folder}/run.log") as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's log: {error}") from error
    if "Transient op started" in log:
        raise MeasureError("the operating point fell back to a transient op")


def column(table, name):
    """One column, by its exact or its case-folded name."""
    if name in table:
        return table[name]
    folded = {key.lower(): value for key, value in table.items()}
    if name.lower() in folded:
        return folded[name.lower()]
    raise MeasureError(f"no column {name!r}; have {', '.join(table)}")


def complex_column(table, name):
    """A complex AC vector written as real and imaginary columns by wrdata."""
    real = column(table, name)
    imaginary = table.get(f"{name}_imag")
    if imaginary is None:
        raise MeasureError(f"no imaginary part for {name!r}")
    return real + 1j * imaginary


def emit(name, value, digits=6):
    """Print one figure as signoff reads it; refuse what is not a number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    print(f"{name} = {value:.{digits}g}")
