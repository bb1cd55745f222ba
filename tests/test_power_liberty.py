# ------------------------------------------------------------------------------
# test_power_liberty.py  Tests of the controller power estimate
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILTER = os.path.join(ROOT, "syn", "power_liberty.py")
POWER = os.path.join(ROOT, "syn", "power.tcl")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

sys.path.insert(0, os.path.join(ROOT, "syn"))
import power_liberty  # noqa: E402

# ==============================================================================
# Liberty filter
# ==============================================================================

CELL = """library (demo) {
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.010");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.020");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.015");
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ("0.001");
        }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.030");
        }
      }
    }
  }
}
"""


def run_filter(text):
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "in.lib")
        target = os.path.join(folder, "out.lib")
        with open(source, "w") as handle:
            handle.write(text)
        result = subprocess.run([sys.executable, FILTER, source, target],
                                capture_output=True, text=True)
        output = None
        if os.path.exists(target):
            with open(target) as handle:
                output = handle.read()
    return result, output


class FilterTest(unittest.TestCase):

    def test_default_dropped_beside_conditions(self):
        result, output = run_filter(CELL)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("dropped 1 default", result.stdout)
        self.assertNotIn('"0.015"', output)
        self.assertIn('"0.010"', output)
        self.assertIn('"0.020"', output)

    def test_lone_default_and_output_groups_kept(self):
        _, output = run_filter(CELL)
        self.assertIn('"0.001"', output)
        self.assertIn('"0.030"', output)
        self.assertEqual(output.count("{"), output.count("}"))

    def test_unbalanced_input_fails(self):
        result, output = run_filter(CELL.rsplit("}", 1)[0])
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(output)

    def test_nothing_to_drop_fails(self):
        text = CELL.replace('      internal_power () {\n        rise_power (scalar) {\n'
                            '          values ("0.015");\n        }\n      }\n', "")
        result, _ = run_filter(text)
        self.assertEqual(result.returncode, 1)

    def test_brace_layout_guard(self):
        with self.assertRaises(ValueError):
            power_liberty.parse(["pin (A) { direction : input; }\n"])


# ==============================================================================
# Energy of a known clock
# ==============================================================================

NETLIST = """module one (clk, d, reset_b, q);
  input clk;
  input d;
  input reset_b;
  output q;
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
"""

# CLK rise and fall energy of sg13g2_dfrbpq_1 at the smallest input slew for
# D = 0, RESET_B = 1, Q = 0, typed in from the kit's typical Liberty (pJ)
CLOCK_RISE_PJ = 0.0108139
CLOCK_FALL_PJ = 0.0106987
CYCLES = 100
PERIOD_PS = 62500


def write_vcd(path):
    lines = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end",
             "$var wire 1 ! clk $end", "$var wire 1 \" d $end",
             "$var wire 1 # reset_b $end", "$var wire 1 $ q $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "#0", "0!", "0\"", "1#", "0$"]
    for cycle in range(CYCLES):
        lines += [f"#{cycle * PERIOD_PS + PERIOD_PS // 2}", "1!",
                  f"#{(cycle + 1) * PERIOD_PS}", "0!"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_power(liberty, folder):
    netlist = os.path.join(folder, "one.v")
    vcd = os.path.join(folder, "one.vcd")
    window = os.path.join(folder, "window.txt")
    with open(netlist, "w") as handle:
        handle.write(NETLIST)
    write_vcd(vcd)
    with open(window, "w") as handle:
        handle.write(f"{CYCLES * PERIOD_PS / 1000.0:.3f}\n")
    env = dict(os.environ, POWER_LIBERTY=liberty, POWER_NETLIST=netlist, POWER_TOP="one",
               POWER_VCD=vcd, POWER_SCOPE="tb/dut", POWER_WINDOW=window,
               POWER_INC=os.path.join(folder, "one.inc"))
    result = subprocess.run(["sta", "-no_init", "-exit", POWER], capture_output=True,
                            text=True, env=env, cwd=ROOT)
    match = re.search(r"ctrl_transition_pj = ([0-9.eE+-]+)", result.stdout)
    if result.returncode != 0 or not match:
        raise AssertionError(f"power.tcl failed:\n{result.stdout}\n{result.stderr}")
    return float(match.group(1))


class KnownClockTest(unittest.TestCase):

    def test_hundred_clocks_on_one_flop(self):
        self.assertTrue(os.path.exists(KIT_LIB), KIT_LIB)
        want = CYCLES * (CLOCK_RISE_PJ + CLOCK_FALL_PJ)
        with tempfile.TemporaryDirectory() as folder:
            filtered = os.path.join(folder, "typ.lib")
            subprocess.run([sys.executable, FILTER, KIT_LIB, filtered], check=True,
                           capture_output=True)
            got = run_power(filtered, folder)
            raw = run_power(KIT_LIB, folder)
        self.assertAlmostEqual(got / want, 1.0, delta=0.1)
        self.assertGreater(raw / got, 1.8)


if __name__ == "__main__":
    unittest.main()
