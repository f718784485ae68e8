# measure/worst.py - pick the worst of named figures
from .waves import MeasureError


def least(values):
    """(name, value) of the smallest value; ties go to the first name in sort order."""
    if not values:
        raise MeasureError("nothing to pick the least of")
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


def largest(values, count):
    """The count largest (name, value) pairs, largest first."""
    if not values:
        raise MeasureError("nothing to rank")
    ranked = sorted(values.items(), key=lambda item: (-item[1], item[0]))
    return ranked[:count]
