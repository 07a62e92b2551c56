# ============================================================================
# test_hd_spice.py   tests of the mapped-logic SPICE writer
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "rtl", "hd_spice.py")
JSON = os.path.join(HERE, "cases", "hd_two_ports.json")
CELLS = os.path.join(HERE, "cases", "hd_cells.spice")


def run(ports, json_path=JSON):
    with tempfile.TemporaryDirectory() as d:
        out = os.path.join(d, "out.spice")
        p = subprocess.run([sys.executable, SCRIPT, json_path, CELLS, "top2", "top2_hd", out, ports],
                           capture_output=True, text=True)
        text = ""
        if p.returncode == 0:
            with open(out) as f:
                text = f.read()
    return p, text


def header(text):
    words = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            words = line.split()[2:]
        elif line.startswith("+") and words:
            words += line[1:].split()
        elif words:
            break
    return words


class HdSpice(unittest.TestCase):
    def test_port_order_is_the_given_one(self):
        # The JSON lists Y first; the subcircuit must follow PORTS, in both orders,
        # after the supplies.
        p, text = run("A B Y")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(header(text), ["VDD", "VSS", "A", "B", "Y0", "Y1"])
        p, text = run("Y B A")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(header(text), ["VDD", "VSS", "Y0", "Y1", "B", "A"])

    def test_cell_pins_in_kit_order(self):
        p, text = run("A B Y")
        lines = [l for l in text.splitlines() if l.startswith("X")]
        # Cells sorted by instance name: u0 (nand2), u1 and u2 (inv).
        self.assertEqual(lines[0].split(), ["X0", "A", "B", "VSS", "VSS", "VDD", "VDD", "n6",
                                            "sky130_fd_sc_hd__nand2_1"])
        self.assertEqual(lines[1].split(), ["X1", "n6", "VSS", "VSS", "VDD", "VDD", "Y0",
                                            "sky130_fd_sc_hd__inv_1"])
        self.assertEqual(lines[2].split()[1], "A")
        self.assertEqual(lines[2].split()[6], "Y1")

    def test_wrong_port_list_fails(self):
        for ports in ["A B", "A B Y Z", "A A B Y", ""]:
            p, _ = run(ports)
            self.assertNotEqual(p.returncode, 0, ports)
            self.assertIn("PORTS", p.stderr)

    def test_garbled_json_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as f:
            f.write('{"modules": {"top2": ')
        try:
            p, _ = run("A B Y", f.name)
            self.assertNotEqual(p.returncode, 0)
            self.assertIn("can't read", p.stderr)
        finally:
            os.unlink(f.name)


if __name__ == "__main__":
    unittest.main()
