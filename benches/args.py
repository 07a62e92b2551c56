#!/usr/bin/env python3
# ============================================================================
# args.py   one-line checks of the make variables
# ============================================================================
import math
import sys

CORNERS = ("tt", "ss", "ff")
RANGES = {"VIN": (0.0, 1.2, "V"), "TEMP": (-40.0, 125.0, "C")}


def check(name, word):
    """None if word is an allowed value of name, else the message."""
    if name == "CORNER":
        return None if word in CORNERS else f"CORNER must be one of {', '.join(CORNERS)}, not '{word}'"
    if name == "CODE":
        ok = word.isdigit() and 0 <= int(word) <= 1023
        return None if ok else f"CODE must be an integer from 0 to 1023, not '{word}'"
    if name not in RANGES:
        return f"unknown variable {name}"
    lo, hi, unit = RANGES[name]
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if math.isfinite(value) and lo <= value <= hi:
        return None
    return f"{name} must be a number from {lo:g} to {hi:g} ({unit}), not '{word}'"


def main(pairs):
    """The message for the first wrong NAME=VALUE pair; an empty TEMP is left out."""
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
