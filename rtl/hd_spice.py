#!/usr/bin/env python3
# ============================================================================
# hd_spice.py   mapped SAR logic as a kit-cell SPICE subcircuit
# ============================================================================
import json
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# Output pins of the kit's cells: the only pins that may be left open.
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}


def fail(msg):
    sys.exit(f"hd_spice.py: {msg}")


def cell_ports(path):
    """Map each .subckt name of the kit's netlist to its list of ports."""
    ports, cur = {}, None
    with open(path) as f:
        for line in f:
            if line.startswith("+") and cur is not None:
                ports[cur] += line[1:].split()
                continue
            cur = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                cur = words[1]
                ports[cur] = [w for w in words[2:] if "=" not in w]
    if not ports:
        fail(f"no .subckt in {path}")
    return ports


def main(argv):
    if len(argv) != 7:
        fail("usage: hd_spice.py NETLIST.json CELLS.spice TOP SUBCKT OUT.spice 'PORT PORT ...'")
    jpath, cpath, top, subckt, out = argv[1:6]
    order = argv[6].split()
    try:
        with open(jpath) as f:
            design = json.load(f)
    except (OSError, ValueError) as e:
        fail(f"can't read {jpath}: {e}")
    mod = design.get("modules", {}).get(top)
    if mod is None:
        fail(f"module {top} not in {jpath}")
    kit = cell_ports(cpath)
    if sorted(order) != sorted(mod["ports"]):     # a name twice fails here too
        fail(f"PORTS ({' '.join(order)}) must name each port of {top} once: "
             f"{' '.join(sorted(mod['ports']))}")

    # supplies first: a node named vdd late on an instance line became the parameter vdd
    # net names: port bits keep their names, other nets n<id>
    names, pins = {}, ["VDD", "VSS"]
    for pname in order:
        bits = mod["ports"][pname]["bits"]
        for i, b in enumerate(bits):
            name = pname if len(bits) == 1 else f"{pname}{i}"
            if not isinstance(b, int):
                fail(f"port bit {name} is the constant {b}: map constants to tie cells")
            if b in names:
                fail(f"port bits {names[b]} and {name} are one net: insert a buffer")
            names[b] = name
            pins.append(name)

    def net(b):
        if not isinstance(b, int):
            fail(f"constant {b} on a cell pin: map constants to tie cells")
        return names.setdefault(b, f"n{b}")

    lines, count, dangling = [], {}, 0
    for iname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            fail(f"cell {ctype} ({iname}) is not in {cpath}")
        conn = cell["connections"]
        args = []
        for p in kit[ctype]:
            if p in POWER:
                args.append(POWER[p])
            elif p in conn:
                if len(conn[p]) != 1:
                    fail(f"{iname}: pin {p} has {len(conn[p])} bits")
                args.append(net(conn[p][0]))
            elif p in OUTPUTS:
                # output left open by Yosys
                dangling += 1
                args.append(f"nc{dangling}")
            else:
                fail(f"{iname} ({ctype}): pin {p} is not connected")
        for p in conn:
            if p not in kit[ctype]:
                fail(f"{iname} ({ctype}): Yosys pin {p} is not a SPICE port")
        count[ctype] = count.get(ctype, 0) + 1
        lines.append(f"X{len(lines)} " + " ".join(args) + f" {ctype}")

    with open(out, "w") as f:
        f.write(f"* {subckt}: {top} mapped by Yosys to sky130_fd_sc_hd, written by\n"
                f"* rtl/hd_spice.py from {jpath}. Generated: do not edit.\n"
                f"* {len(lines)} cells; needs the kit's sky130_fd_sc_hd.spice.\n")
        for ctype in sorted(count):
            f.write(f"*   {count[ctype]:4d} {ctype}\n")
        f.write(f".subckt {subckt}")
        for i in range(0, len(pins), 16):
            f.write(("\n+ " if i else " ") + " ".join(pins[i:i + 16]))
        f.write("\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {subckt}\n")
    print(f"{out}: {len(lines)} cells, {len(pins)} ports")


if __name__ == "__main__":
    main(sys.argv)
