#!/usr/bin/env python3
# ============================================================================
# crossings_table.py   the crossings run as a Markdown table
# ============================================================================
import csv
import os
import subprocess
import sys
import textwrap
import tomllib


class CrossingsError(Exception):
    pass


# ---- inputs ----------------------------------------------------------------

def read_config(path):
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossingsError(f"can't read {path}: {e}")
    name = config.get("name", os.path.splitext(os.path.basename(path))[0])
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise CrossingsError(f"{path}: no [[corner]] or no [[spec]]")
    return name, corners, rows


def drawn_cells(path):
    """The cells that the configuration gives a layout, so simulated extracted."""
    with open(path, "rb") as f:
        config = tomllib.load(f)
    return [c["name"] for c in config.get("cell", []) if c.get("layout")]


def read_values(path, rows, corners):
    """values.csv as {(row, condition, corner): (value, netlist)}.

    Every record must name a row and a corner of the configuration and hold
    a number; the words after its corner (vin=..., or none) are its condition.
    """
    row_names = {r["name"] for r in rows}
    corner_names = {c["name"] for c in corners}
    try:
        with open(path, newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as e:
        raise CrossingsError(f"can't read {path}: {e.strerror}")
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise CrossingsError(f"{path}: not a values table (row,where,value,unit,netlist)")
    values = {}
    for no, rec in enumerate(records, start=2):
        corner, _, condition = (rec["where"] or "").partition(" ")
        if rec["row"] not in row_names or corner not in corner_names:
            raise CrossingsError(f"{path}:{no}: unknown row or corner: {rec['row']}, {rec['where']}")
        try:
            value = float(rec["value"])
        except (TypeError, ValueError):
            raise CrossingsError(f"{path}:{no}: not a number: {rec['value']}")
        key = (rec["row"], condition.strip(), corner)
        if key in values:
            raise CrossingsError(f"{path}:{no}: {rec['row']} at {rec['where']} twice")
        values[key] = (value, rec["netlist"])
    return values


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise CrossingsError(f"can't read {path}: {e.strerror}")


def verdict(log):
    """The last line of signoff's output, which must be its verdict."""
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise CrossingsError("the signoff log does not end with a verdict")
    return lines[-1]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"],
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if head.returncode or dirty.returncode:
        raise CrossingsError("git can't name the commit")
    word = head.stdout.strip()
    return word + (" with uncommitted changes" if dirty.stdout.strip() else "")


# ---- table -----------------------------------------------------------------

def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def figure_table(rows, corners, values):
    names = [c["name"] for c in corners]
    out = ["| Row | Figure | Limit | Unit | " + " | ".join(names) + " |",
           "|---|---|---|---|" + "---|" * len(names)]
    for row in rows:
        conditions = sorted({k[1] for k in values if k[0] == row["name"]}) or [""]
        for condition in conditions:
            cells = []
            for name in names:
                got = values.get((row["name"], condition, name))
                if "corners" in row and name not in row["corners"]:
                    cells.append("not run")
                else:
                    cells.append("no value" if got is None else f"{got[0]:.5g}")
            label = row["name"] + (f" ({condition})" if condition else "")
            out.append(f"| {label} | {row['figure']} | {limit(row)} | {row.get('unit', '')} | "
                       + " | ".join(cells) + " |")
    return "\n".join(out)


def corner_table(corners):
    out = ["| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
           "|---|---|---|---|---|---|"]
    for c in corners:
        out.append(f"| {c['name']} | {c.get('process', '')} | {c.get('vdd', '')} | "
                   f"{c.get('temp', '')} | {c.get('res', 'typical')} | {c.get('cap', 'typical')} |")
    return "\n".join(out)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=76, break_on_hyphens=False)


def document(config_path, command, head, verdict_line, corners, rows, values, signoff_table,
             drawn=()):
    netlists = " and ".join(sorted({n for _, n in values.values()})) or "schematic"
    extracted = (f"{', '.join(drawn)} extracted from its layout and every other block from its "
                 f"schematic with estimated wire loads (signoff names the netlist {netlists})"
                 if drawn else f"the {netlists}, every block with estimated wire loads")
    intro = paragraph("""Generated by crossings/crossings_table.py (`make crossings`) from
        the run named below: do not edit.""")
    crossings = paragraph(f"""The comparator, settling, switch-resistance, droop and convert
        benches run once at each crossing of the specification's ranges, as
        {config_path} sets them, under the same limits as the project's rows
        on those benches. The crossings are listed in the table below.""")
    figures = paragraph(f"""Every figure below is from transistors, {extracted}. The run was `{command}` at commit
        {head}, and its verdict was `{verdict_line}`. A run that gave no figure
        shows "no value", and a row kept to some crossings shows "not run" at
        the others. The table below gives every row at every crossing.""")
    return f"""# bankcapsar: block benches at the crossings

{intro}

## 1. Crossings

{crossings}

{corner_table(corners)}

## 2. Figures

{figures}

{figure_table(rows, corners, values)}

## 3. Sign-off table

The table below is signoff's own, spec/table.md of the same run.

{signoff_table.strip()}
"""


def main(argv):
    if len(argv) != 5:
        print("usage: crossings_table.py CONFIG SIGNOFF_LOG COMMAND OUT.md", file=sys.stderr)
        return 2
    config_path, log_path, command, out = argv[1:]
    try:
        name, corners, rows = read_config(config_path)
        spec = os.path.join("build", "signoff", name, "spec")
        values = read_values(os.path.join(spec, "values.csv"), rows, corners)
        text = document(config_path, command, commit(), verdict(read_text(log_path)),
                        corners, rows, values, read_text(os.path.join(spec, "table.md")),
                        drawn_cells(config_path))
    except CrossingsError as e:
        print(f"crossings_table.py: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    print(f"{out}: {len(rows)} rows at {len(corners)} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
