#!/usr/bin/env python3
# ============================================================================
# runkey.py   the inputs of one converter deck run, as a key
# ============================================================================
"""A converter deck run's key: a hash of everything that the run reads.

The agree and transition benches make the same transistor runs as the
convert and testmode benches (the convert deck at each row's input, the
testmode deck at code 512), through the same header and netlist. post.py
writes the key of each convert and testmode run, with the figure that it
read, into the run's folder. A command bench computes the key of the run
that it would make, looks in the same sign-off folder for the deck bench's
run of its own name (convert/ss_vin_0.55957 for agree/ss_vin_0.55957),
and takes the figure from there when the keys are equal and that run's log
holds no error. In every other case (no such run, another key, an error,
a run by `signoff sim` of that bench alone) it makes the run itself.

The key hashes
- the header: process and corner files, seed, temperature, supply and the
  row's parameters, less its first line, a comment;
- the netlist of the cells, less its first line, a comment naming the bench;
- the deck and every file named $ROOT/... in it or in those files (the core,
  the logic fixture, the converter around it and the logic's compiled .vvp),
  as they are when the key is made.
"""
import hashlib
import os
import re

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOT_REF = re.compile(r"\$ROOT/([\w./-]+)")
KEY_FILE = "run_key.txt"
CELLS    = ".include cells.spice"    # where signoff's run.sp leaves its header


def read_lines(path):
    with open(path, errors="replace") as f:
        return f.read().splitlines()


def body(lines):
    """Lines less a first line that is a comment."""
    return lines[1:] if lines and lines[0].lstrip().startswith("*") else lines


def sources(deck):
    """The deck and every project file that it reaches through $ROOT/..."""
    seen, todo = [], [deck]
    while todo:
        rel = todo.pop(0)
        if rel in seen:
            continue
        seen.append(rel)
        if rel.endswith((".sp", ".spice")):
            with open(os.path.join(ROOT, rel), errors="replace") as f:
                todo += ROOT_REF.findall(f.read())
    return seen


def key(deck, header_lines, netlist_lines):
    h = hashlib.sha256()
    for part in (body(header_lines), body(netlist_lines)):
        h.update("\n".join(line.rstrip() for line in part).encode() + b"\0")
    for rel in sources(deck):
        with open(os.path.join(ROOT, rel), "rb") as f:
            h.update(rel.encode() + b"\0" + f.read() + b"\0")
    return h.hexdigest()


def run_header(run_sp):
    """The header of signoff's deck run: run.sp before its netlist's include."""
    lines = read_lines(run_sp)
    for i, line in enumerate(lines):
        if line.strip().lower() == CELLS:
            return lines[:i]
    return None


def write(folder, deck, figures):
    """Beside a deck bench's run: its key and figures. A deck that another
    bench ran (no run.sp of signoff's) gets none."""
    run_sp, cells = os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")
    if not (os.path.isfile(run_sp) and os.path.isfile(cells)):
        return False
    header = run_header(run_sp)
    if header is None:
        return False
    with open(os.path.join(folder, KEY_FILE), "w") as f:
        f.write(f"key = {key(deck, header, read_lines(cells))}\n")
        for name, value in figures.items():
            f.write(f"{name} = {value!r}\n")
    return True


def read_key_file(path):
    figures = {}
    for line in read_lines(path):
        name, sep, value = line.partition(" = ")
        if not sep:
            return None
        figures[name.strip()] = value.strip()
    return figures


def lookup(bench, deck, header, netlist, folder, failures):
    """The deck bench's figures for this run, or None (then run the deck).

    folder is this run's folder; failures(text) lists a log's error lines.
    Returns (figures as text, the run's folder).
    """
    twin = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(folder))),
                        bench, os.path.basename(os.path.abspath(folder)))
    path, log = os.path.join(twin, KEY_FILE), os.path.join(twin, "run.log")
    if not (os.path.isfile(path) and os.path.isfile(log)):
        return None
    figures = read_key_file(path)
    if not figures or figures.get("key") != key(deck, read_lines(header), read_lines(netlist)):
        return None
    with open(log, errors="replace") as f:
        if failures(f.read()):
            return None
    return figures, twin
