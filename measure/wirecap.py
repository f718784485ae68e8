# measure/wirecap.py - extracted capacitance on a block's critical nets
"""Sums extracted capacitors on named nets of $SIGNOFF_NETLIST and prints each in fF.

Each argument is NAME=NET (every capacitor with one end on NET), NAME=NET~OTHER~...
(the same, less those whose other end is one of the listed nets) or NAME=NET:OTHER
(only the capacitors between NET and OTHER). The figure printed is NAME_ff.
"""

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


def capacitors(lines):
    """(end, end, farads) of every capacitor card."""
    found = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: a capacitor without a value: {line.strip()}")
        try:
            found.append((fields[1], fields[2], value(fields[3])))
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
    return found


def parse(query):
    """(net, excluded nets, only net) from NET, NET~A~B or NET:OTHER."""
    if ":" in query:
        net, only = query.split(":", 1)
        if not net or not only or "~" in query or ":" in only:
            raise MeasureError(f"garbled net query {query!r}")
        return net, (), only
    net, *excluded = query.split("~")
    if not net or not all(excluded):
        raise MeasureError(f"garbled net query {query!r}")
    return net, tuple(excluded), None


def net_capacitance(lines, queries):
    """{query: farads} for each net query; a query that no capacitor meets fails."""
    cards = capacitors(lines)
    totals = {}
    for query in queries:
        net, excluded, only = parse(query)
        values = []
        for first, second, farads in cards:
            if (first == net) == (second == net):
                continue
            other = second if first == net else first
            if other in excluded or (only is not None and other != only):
                continue
            values.append(farads)
        if not values:
            raise MeasureError(f"no capacitor on {query}")
        totals[query] = sum(values)
    return totals


def main(arguments):
    path = os.environ.get("SIGNOFF_NETLIST", "")
    pairs = [argument.split("=", 1) for argument in arguments]
    if not pairs or any(len(pair) != 2 or not all(pair) for pair in pairs):
        raise MeasureError("usage: wirecap NAME=NET[~OTHER...|:OTHER] ...")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read the extracted netlist {path!r}: {error}") from error
    totals = net_capacitance(lines, [query for _, query in pairs])
    for name, query in pairs:
        emit(f"{name}_ff", totals[query] * 1e15)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"wirecap: {error}")
