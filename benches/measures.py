#!/usr/bin/env python3
"""Bench log reader"""

import math
import re

VALUE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]()]*)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


def read_measures(text):
    """Return {name: value} of every 'name = number' line; the last value of a name wins.

    Names may be device parameters such as @n.xm1.nsg13_hv_pmos[gm], and a complex value gives its real part.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2].split(",")[0])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def need(measures, name):
    if name not in measures:
        raise FigureError(f"measure {name} is missing from the log")
    value = measures[name]
    if not math.isfinite(value):
        raise FigureError(f"measure {name} is not a number")
    return value


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)
