# ------------------------------------------------------------------------------
# test_count_devices.py  Tests of the device count
# ------------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import count_devices  # noqa: E402

ROOT = os.path.join(HERE, "..")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

NETLIST = """
.subckt inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=4
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt top a y vdd vss
X1 a b vdd vss inv
X2 b c vdd vss inv
XR c y vss rppd w=1u l=10u
+ b=0
XC y vss cap_cmim w=10u l=10u
R1 y vss 1k
A1 [a] [b] bridge
.ends
"""


class DeviceCount(unittest.TestCase):
    def test_known_netlist(self):
        self.assertEqual(count_devices.count(count_devices.parse([NETLIST]), "top"), 6)
        self.assertEqual(count_devices.count(count_devices.parse([NETLIST]), "inv"), 2)

    def test_missing_master_fails(self):
        cells = count_devices.parse([NETLIST.replace("X2 b c vdd vss inv", "X2 b c vdd vss nand")])
        with self.assertRaises(KeyError):
            count_devices.count(cells, "top")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            count_devices.parse([NETLIST.replace(".ends\n.subckt top", ".subckt top", 1)])

    def test_missing_top_fails(self):
        with self.assertRaises(KeyError):
            count_devices.count(count_devices.parse([NETLIST]), "varlift_core")

    def test_top_cell_under_400(self):
        cells = sorted(os.path.join(ROOT, "cells", name)
                       for name in os.listdir(os.path.join(ROOT, "cells")) if name.endswith(".sp"))
        texts = []
        for path in cells + [STDCELL]:
            with open(path) as handle:
                texts.append(handle.read())
        total = count_devices.count(count_devices.parse(texts), "varlift")
        print(f"\nvarlift devices outside the controller = {total}")
        self.assertLess(total, 400)


if __name__ == "__main__":
    unittest.main()
