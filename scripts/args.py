#!/usr/bin/env python3
"""Check one make variable and stop with a one-line message if it is wrong.

    python3 scripts/args.py VIN 0.6       a number from 0 to 1.2 (V)
    python3 scripts/args.py CODE 512      an integer from 0 to 1023
    python3 scripts/args.py CORNER ss     one of tt, ss, ff
    python3 scripts/args.py TEMP -40      a number from -40 to 125 (C)
"""
import math
import sys

CORNERS = ("tt", "ss", "ff")


def check(name, word):
    """None if word is an allowed value of name, else the message."""
    if name == "CORNER":
        return None if word in CORNERS else f"CORNER must be one of {', '.join(CORNERS)}, not '{word}'"
    if name == "CODE":
        ok = word.isdigit() and 0 <= int(word) <= 1023
        return None if ok else f"CODE must be an integer from 0 to 1023, not '{word}'"
    ranges = {"VIN": (0.0, 1.2, "V"), "TEMP": (-40.0, 125.0, "C")}
    if name not in ranges:
        return f"unknown variable {name}"
    lo, hi, unit = ranges[name]
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if math.isfinite(value) and lo <= value <= hi:
        return None
    return f"{name} must be a number from {lo:g} to {hi:g} ({unit}), not '{word}'"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: args.py NAME VALUE")
    message = check(sys.argv[1], sys.argv[2])
    if message:
        sys.exit(message)
