#!/usr/bin/env python3
"""Check make variables; print a one-line message for the first wrong one.

    python3 scripts/args.py VIN=0.6 CORNER=ss TEMP=-40

    VIN     a number from 0 to 1.2 (V)
    CODE    an integer from 0 to 1023
    CORNER  one of tt, ss, ff
    TEMP    a number from -40 to 125 (C); an empty TEMP is left out

Exit status 1 with the message on stdout (the Makefile stops with it).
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


def main(pairs):
    for pair in pairs:
        name, sep, word = pair.partition("=")
        if not sep:
            return f"not NAME=VALUE: '{pair}'"
        if name == "TEMP" and word == "":
            continue
        message = check(name, word)
        if message:
            return message
    return None


if __name__ == "__main__":
    message = main(sys.argv[1:])
    if message:
        print(message)
        sys.exit(1)
