# ----------------------------------------------------------------------------
# test_iout_offstate.py    Switch finder of the off-state bench
# ----------------------------------------------------------------------------

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("iout_offstate", ROOT / "benches" / "iout_offstate.py")
offstate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offstate)

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"


class Finder(unittest.TestCase):

    def test_pieces_fingers_and_cells(self):
        found = offstate.find_switches((CASES / "offstate_netlist.spice").read_text())
        self.assertEqual(found["mn1"], [f"@m.xpump.x1.{NFET}[id]", f"@m.xpump.xhalf.x0.{NFET}[id]"])
        self.assertEqual(found["mn2"], [f"@m.xpump.xmn2.{NFET}[id]"])
        self.assertEqual(found["mp1"], [f"@m.xpump.x3.{PFET}[id]"])
        self.assertEqual(found["mp2"], [f"@m.xpump.x4.{PFET}[id]", f"@m.xpump.x5.{PFET}[id]"])

    def test_schematic_netlist(self):
        netlist = ROOT / "build" / "xschem" / "alsib_pump.spice"
        if not netlist.exists():
            self.skipTest("make netlist has not been run")
        found = offstate.find_switches(netlist.read_text())
        self.assertEqual(found["mp1"], [f"@m.xpump.xmp1.{PFET}[id]"])

    def test_missing_switch_fails(self):
        with self.assertRaisesRegex(offstate.NetlistError, "MP2"):
            offstate.find_switches((CASES / "offstate_no_mp2.spice").read_text())

    def test_missing_cell_fails(self):
        with self.assertRaises(offstate.NetlistError):
            offstate.find_switches(".subckt other a b\n.ends\n")


class Deck(unittest.TestCase):

    def test_found_devices_replace_the_schematic_four(self):
        found = offstate.find_switches((CASES / "offstate_netlist.spice").read_text())
        text = offstate.deck(offstate.TEMPLATE.read_text(), found, "header.spice", "cells.spice", "")
        self.assertNotIn(f"xmp2.{PFET}", text)
        self.assertIn(f"let id_mp2 = abs(@m.xpump.x4.{PFET}[id]) + abs(@m.xpump.x5.{PFET}[id])", text)
        self.assertIn(f"+ @m.xpump.x4.{PFET}[id] @m.xpump.x5.{PFET}[id]", text)
        self.assertTrue(text.splitlines()[1].startswith(".include header.spice"))

    def test_template_without_a_switch_fails(self):
        found = offstate.find_switches((CASES / "offstate_netlist.spice").read_text())
        template = offstate.TEMPLATE.read_text().replace(f"@m.xpump.xmn1.{NFET}[id]", "0")
        with self.assertRaises(offstate.NetlistError):
            offstate.deck(template, found, "header.spice", "cells.spice", "")


if __name__ == "__main__":
    unittest.main()
