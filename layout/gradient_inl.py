#!/usr/bin/env python3
# ============================================================================
# gradient_inl.py   unit map and linear-gradient INL of the placement
# ============================================================================
"""Print the unit map of cdac_array and the INL that a linear gradient gives.

    python3 layout/gradient_inl.py build/layout/cdac_array.place

The placement file is written by layout/cdac_array.tcl: one line a tile,
`unit N COLUMN ROW X Y` or `dummy - COLUMN ROW X Y` (capm centre, um), and
comment lines starting with '#'. A missing or garbled file stops the script
with a message and exit status 1.
"""
import math
import sys

UNITS = 32
TAPS = 32                   # string taps a unit: code = TAPS * M + tap
GRADIENT = 0.001            # 0.1 % from one side of the units to the other
ANGLES = range(0, 180, 15)  # gradient directions, degrees from +x


class PlacementError(Exception):
    """The placement file can't be read as the layout script writes it."""


# ---- reading ---------------------------------------------------------------

def read(path):
    """Units {n: (column, row, x, y)} and dummies [(column, row)] of a file."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise PlacementError(f"{path}: {e.strerror}") from None
    units, dummies, tiles = {}, [], set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 6 or fields[0] not in ("unit", "dummy"):
            raise PlacementError(f"{where}: expected 'unit|dummy N COLUMN ROW X Y'")
        try:
            column, row = int(fields[2]), int(fields[3])
            x, y = float(fields[4]), float(fields[5])
        except ValueError:
            raise PlacementError(f"{where}: column, row, x or y is not a number") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise PlacementError(f"{where}: x or y is not finite")
        if (column, row) in tiles:
            raise PlacementError(f"{where}: tile ({column}, {row}) is used twice")
        tiles.add((column, row))
        if fields[0] == "dummy":
            dummies.append((column, row))
            continue
        try:
            n = int(fields[1])
        except ValueError:
            raise PlacementError(f"{where}: unit number is not a number") from None
        if not 0 <= n < UNITS or n in units:
            raise PlacementError(f"{where}: unit {n} is out of range or placed twice")
        units[n] = (column, row, x, y)
    if len(units) != UNITS:
        missing = sorted(set(range(UNITS)) - set(units))
        raise PlacementError(f"{path}: units missing: {missing}")
    return units, dummies


# ---- placement figures -----------------------------------------------------

def symmetric_pairs(units, tolerance=1e-3):
    """Pairs (2k, 2k+1) whose centres mirror each other through the centroid."""
    cx = sum(u[2] for u in units.values()) / UNITS
    cy = sum(u[3] for u in units.values()) / UNITS
    count = 0
    for k in range(UNITS // 2):
        a, b = units[2 * k], units[2 * k + 1]
        if abs(a[2] + b[2] - 2 * cx) < tolerance and abs(a[3] + b[3] - 2 * cy) < tolerance:
            count += 1
    return count


def gradient_inl(units, angle, gradient=GRADIENT):
    """Worst |INL| (LSB) and its code for a gradient along `angle` degrees.

    Unit n is 1 + gradient * (p_n - mean p) / (max p - min p), p the unit
    centre projected on the direction. Code TAPS*M puts units 0..M-1 on VREF,
    and the string interpolates linearly inside a unit, so the worst INL is
    at a unit boundary. The line runs through code 0 and full scale.
    """
    a = math.radians(angle)
    p = [units[n][2] * math.cos(a) + units[n][3] * math.sin(a) for n in range(UNITS)]
    span = max(p) - min(p)
    if span < 1e-9:
        return 0.0, 0
    mean = sum(p) / UNITS
    c = [1 + gradient * (pn - mean) / span for pn in p]
    total = sum(c)
    worst, worst_code, charge = 0.0, 0, 0.0
    for m in range(UNITS + 1):
        inl = UNITS * TAPS * charge / total - TAPS * m
        if abs(inl) > worst:
            worst, worst_code = abs(inl), TAPS * m
        if m < UNITS:
            charge += c[m]
    return worst, worst_code


def worst_inl(units, gradient=GRADIENT):
    """(|INL| LSB, code, angle) of the worst direction in ANGLES."""
    best = (0.0, 0, 0)
    for angle in ANGLES:
        inl, code = gradient_inl(units, angle, gradient)
        if inl > best[0]:
            best = (inl, code, angle)
    return best


def row_by_row(units):
    """The same tiles filled in unit order, bottom row first, for comparison."""
    tiles = sorted(units.values(), key=lambda u: (u[1], u[0]))
    return dict(enumerate(tiles))


def unit_map(units, dummies):
    """The tile grid as text, top row first; D marks a dummy."""
    cell = {(u[0], u[1]): str(n) for n, u in units.items()}
    cell.update({tile: "D" for tile in dummies})
    columns = sorted({t[0] for t in cell})
    rows = sorted({t[1] for t in cell}, reverse=True)
    return "\n".join(" ".join(f"{cell.get((c, r), '.'):>3}" for c in columns) for r in rows)


# ---- report ----------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: gradient_inl.py PLACEMENT", file=sys.stderr)
        return 1
    try:
        units, dummies = read(argv[1])
    except PlacementError as e:
        print(f"gradient_inl: {e}", file=sys.stderr)
        return 1
    print("cdac_array unit map, top row first (D: dummy, both plates on VREFN)")
    print(unit_map(units, dummies))
    print(f"thermometer pairs point-symmetric about the centre: "
          f"{symmetric_pairs(units)} of {UNITS // 2}")
    print(f"INL (LSB) from a {GRADIENT * 100:g} % linear gradient across the units, "
          f"by direction (degrees from +x):")
    print("  " + "  ".join(f"{a}: {gradient_inl(units, a)[0]:.4f}" for a in ANGLES))
    inl, code, angle = worst_inl(units)
    raster, _, raster_angle = worst_inl(row_by_row(units))
    print(f"gradient_inl_lsb = {inl:.4f}   (worst: {angle} deg, code {code}; the same "
          f"tiles filled row by row: {raster:.4f} at {raster_angle} deg)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
