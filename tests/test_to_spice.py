"""Tests of syn/to_spice.py, the Yosys JSON to SPICE converter.

Inputs in tests/cases/: to_spice_tiny.json (three cells, connections listed
out of the kit's port order, a bus with offset 1), to_spice_cells.spice (the
port lines of four kit cells), to_spice_garbled.json (a truncated copy).
"""

import importlib.util
import os
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location(
    "to_spice", os.path.join(HERE, "..", "syn", "to_spice.py"))
to_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(to_spice)

TINY = os.path.join(CASES, "to_spice_tiny.json")
CELLS = os.path.join(CASES, "to_spice_cells.spice")
GARBLED = os.path.join(CASES, "to_spice_garbled.json")
ORDER = ["EN", "A", "Y"]

EXPECTED = """\
.subckt tiny EN A0 A1 Y1 Y2 VDD VSS
X1 n7 A0 A1 VDD VSS sg13g2_nand2_1
Xu_inv Y1 n7 VDD VSS sg13g2_inv_1
X3 Y2 n7 EN VDD VSS sg13g2_nor2b_1
.ends tiny
"""


def tiny():
    return to_spice.read_module(TINY, "tiny")


class KnownNetlist(unittest.TestCase):
    def test_known_instance_lines(self):
        # Pins by name in the kit's order (outputs first, supplies last),
        # buses lowest bit first, Y's offset of 1 kept, the given port order.
        text = to_spice.convert(tiny(), to_spice.read_subckt_ports(CELLS), "tiny", ORDER)
        self.assertEqual(text, EXPECTED)

    def test_port_order_is_the_given_one(self):
        text = to_spice.convert(tiny(), to_spice.read_subckt_ports(CELLS), "tiny", ["A", "EN", "Y"])
        self.assertTrue(text.startswith(".subckt tiny A0 A1 EN Y1 Y2 VDD VSS\n"))

    def test_main_writes_header_and_body(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "tiny.spice")
            rc = to_spice.main(["to_spice.py", TINY, CELLS, "tiny", "EN A Y", out])
            self.assertEqual(rc, 0)
            with open(out) as fh:
                lines = fh.read().splitlines()
        self.assertIn("GENERATED", lines[0])
        self.assertEqual("\n".join(lines[2:]) + "\n", EXPECTED)

    def test_kit_port_lines(self):
        # The kit's own SPICE: the order the converter relies on.
        pdk = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk, "PDK_ROOT is not set: the kit's SPICE can't be read")
        path = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
        ports = to_spice.read_subckt_ports(path)
        self.assertEqual(ports["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(ports["sg13g2_a22oi_1"], ["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"])
        self.assertEqual(ports["sg13g2_dlhrq_1"], ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"])


class BadInputs(unittest.TestCase):
    def convert(self, mod, order=ORDER):
        return to_spice.convert(mod, to_spice.read_subckt_ports(CELLS), "tiny", order)

    def test_cell_not_in_kit(self):
        mod = tiny()
        mod["cells"]["u_inv"]["type"] = "sg13g2_inv_3"
        with self.assertRaisesRegex(to_spice.ConversionError, "not in the kit"):
            self.convert(mod)

    def test_port_not_connected(self):
        mod = tiny()
        del mod["cells"]["$abc$1$nand"]["connections"]["B"]
        with self.assertRaisesRegex(to_spice.ConversionError, "port B is not connected"):
            self.convert(mod)

    def test_port_unknown_to_kit(self):
        mod = tiny()
        mod["cells"]["u_inv"]["connections"]["Z"] = [5]
        with self.assertRaisesRegex(to_spice.ConversionError, "not in the kit's SPICE"):
            self.convert(mod)

    def test_constant_without_tie_cell(self):
        mod = tiny()
        mod["cells"]["$abc$1$nor"]["connections"]["B_N"] = ["1"]
        with self.assertRaisesRegex(to_spice.ConversionError, "tie cell"):
            self.convert(mod)

    def test_undriven_net(self):
        mod = tiny()
        mod["cells"]["u_inv"]["connections"]["A"] = [9]
        with self.assertRaisesRegex(to_spice.ConversionError, "driven by nothing"):
            self.convert(mod)

    def test_output_undriven(self):
        mod = tiny()
        del mod["cells"]["u_inv"]
        with self.assertRaisesRegex(to_spice.ConversionError, "Y1 is driven by no cell"):
            self.convert(mod)

    def test_two_drivers(self):
        mod = tiny()
        mod["cells"]["u_inv"]["connections"]["Y"] = [6]
        with self.assertRaisesRegex(to_spice.ConversionError, "more than one driver"):
            self.convert(mod)

    def test_output_aliases_input(self):
        mod = tiny()
        mod["ports"]["Y"]["bits"] = [2, 6]
        with self.assertRaisesRegex(to_spice.ConversionError, "same net"):
            self.convert(mod)

    def test_port_missing_from_order(self):
        with self.assertRaisesRegex(to_spice.ConversionError, "port order"):
            self.convert(tiny(), ["EN", "A"])

    def test_garbled_json(self):
        with self.assertRaisesRegex(to_spice.ConversionError, "not valid JSON"):
            to_spice.read_module(GARBLED, "tiny")

    def test_missing_files(self):
        with self.assertRaises(to_spice.ConversionError):
            to_spice.read_module(os.path.join(CASES, "no_such.json"), "tiny")
        with self.assertRaises(to_spice.ConversionError):
            to_spice.read_subckt_ports(os.path.join(CASES, "no_such.spice"))

    def test_wrong_top(self):
        with self.assertRaisesRegex(to_spice.ConversionError, "no module"):
            to_spice.read_module(TINY, "other")

    def test_main_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "bad.spice")
            rc = to_spice.main(["to_spice.py", GARBLED, CELLS, "tiny", "EN A Y", out])
            self.assertNotEqual(rc, 0)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
