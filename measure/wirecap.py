# measure/wirecap.py - wiring capacitance of the Miller inputs
"""Sums the extracted capacitors on the band-pass stage's Miller inputs x and y."""

import os
import sys

from .waves import MeasureError, emit

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 1.5e-15, 1.5f or 1.5fF."""
    word = text.lower()
    word = word[:-1] if word.endswith("ff") else word
    for suffix, scale in UNITS.items():
        if word.endswith(suffix):
            return float(word[:-len(suffix)]) * scale
    return float(word)


def net_capacitance(lines, nets):
    """{net: farads} over every capacitor card with exactly one end on the net."""
    found = {net: [] for net in nets}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: a capacitor without a value: {line.strip()}")
        try:
            farads = value(fields[3])
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
        ends = fields[1:3]
        for net in nets:
            if ends.count(net) == 1:
                found[net].append(farads)
    empty = [net for net, values in found.items() if not values]
    if empty:
        raise MeasureError(f"no capacitor on {', '.join(empty)}")
    return {net: sum(values) for net, values in found.items()}


if __name__ == "__main__":
    path = os.environ.get("SIGNOFF_NETLIST", sys.argv[1] if len(sys.argv) > 1 else "")
    try:
        with open(path) as handle:
            totals = net_capacitance(handle.readlines(), ["x", "y"])
        emit("cx_ff", totals["x"] * 1e15)
        emit("cy_ff", totals["y"] * 1e15)
    except (OSError, MeasureError) as error:
        sys.exit(f"wirecap: {path}: {error}")
