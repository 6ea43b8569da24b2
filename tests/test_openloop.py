"""Known answer and refused netlists for meas/openloop.py.

tests/cases/openloop_bitcell8t.spice is a bitcell8t netlist as xschem writes it
(one device continued on a + line); the other cases are edits of it.
"""

import tempfile
import unittest
from pathlib import Path

from meas.openloop import OpenLoopError, main, open_loop

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "openloop_bitcell8t.spice").read_text()

EXPECTED = [
    ".subckt bitcell8t_open WBL WBLB WWL RWL LBL VDD VSS QBIN QIN Q QB",
    "XMPU1 Q QBIN VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1",
    "XMPD1 Q QBIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
    "XMPU2 QB QIN VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 m=1",
    "XMPD2 QB QIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
    "XMPG1 WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
    "XMPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
    "XMRA LBL RWL RN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1",
    "XMRD RN Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1 as=0.095p ad=0.095p ps=1.38u pd=1.38u",
    ".ends bitcell8t_open",
]


def edited(old, new):
    if old not in GOOD:
        raise AssertionError(f"the case has no {old!r}")
    return GOOD.replace(old, new)


class KnownAnswer(unittest.TestCase):
    def test_gates_cut_and_all_else_kept(self):
        lines = [line for line in open_loop(GOOD).splitlines() if not line.startswith("*")]
        self.assertEqual(lines, EXPECTED)

    def test_command_line_writes_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "sub" / "bitcell8t_open.spice"
            self.assertEqual(main(["openloop", str(CASES / "openloop_bitcell8t.spice"), str(target)]), 0)
            self.assertIn(EXPECTED[1], target.read_text())

    def test_missing_input_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "open.spice"
            self.assertEqual(main(["openloop", str(CASES / "openloop_none.spice"), str(target)]), 1)
            self.assertFalse(target.exists())


class Refused(unittest.TestCase):
    def check(self, text):
        with self.assertRaises(OpenLoopError):
            open_loop(text)

    def test_missing_pull_down(self):
        self.check(edited("XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n", ""))

    def test_missing_read_access(self):
        self.check(edited("XMRA LBL RWL RN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1\n", ""))

    def test_inverters_not_cross_coupled(self):
        self.check(edited("XMPU2 QB Q VDD", "XMPU2 QB QB VDD"))

    def test_pull_up_on_the_wrong_rail(self):
        self.check(edited("XMPU1 Q QB VDD VDD", "XMPU1 Q QB VSS VDD"))

    def test_extra_device(self):
        self.check(edited(".ends", "XMX Q WWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n.ends"))

    def test_doubled_device(self):
        self.check(edited(".ends", "XMPD3 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n.ends"))

    def test_other_model(self):
        self.check(edited("XMPD1 Q QB VSS VSS sg13_lv_nmos", "XMPD1 Q QB VSS VSS sg13_hv_nmos"))

    def test_device_with_three_nodes(self):
        self.check(edited("XMPD1 Q QB VSS VSS sg13_lv_nmos", "XMPD1 Q QB VSS sg13_lv_nmos"))

    def test_element_that_is_not_a_device(self):
        self.check(edited(".ends", "C1 Q VSS 1f\n.ends"))

    def test_other_ports(self):
        self.check(edited(".subckt bitcell8t WBL WBLB WWL RWL LBL VDD VSS", ".subckt bitcell8t WBL WBLB WWL RWL VDD VSS LBL"))

    def test_no_subcircuit(self):
        self.check("* nothing here\n")

    def test_no_ends(self):
        self.check(edited(".ends\n", ""))

    def test_other_subcircuit(self):
        self.check(edited(".subckt bitcell8t ", ".subckt bitcell6t "))


if __name__ == "__main__":
    unittest.main()
