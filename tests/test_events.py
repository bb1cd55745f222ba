# ------------------------------------------------------------------------------
# test_events.py  Tests of the switch-event measurements
# ------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import events  # noqa: E402


def write_raw(path, vectors, ascii_format=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\tvoltage")
    table = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    with open(path, "wb") as handle:
        if ascii_format:
            lines.append("Values:")
            body = []
            for row in range(points):
                body.append(f" {row}\t" + "\n\t".join(repr(float(v)) for v in table[row]))
            handle.write(("\n".join(lines) + "\n" + "\n".join(body) + "\n").encode())
        else:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())


def ramp(points):
    """Piecewise-linear waveform sampled at its own corners."""
    return [p[0] for p in points], [p[1] for p in points]


def resample(corners, time):
    t, y = ramp(corners)
    return np.interp(time, t, y)


EDGE = 1e-9
VMAX = 2.5
VTN = 0.62
VTP = 0.71
VDD = 1.2


def replica(time, vtn=VTN, vtp=VTP):
    """Replica vectors whose currents reach 100 nA x W/L at vtn and vtp."""
    gate = np.interp(time, [0, time[-1]], [0.0, 1.5])
    level_n = events.THRESHOLD_CURRENT * events.SWITCH_N_W_OVER_L
    level_p = events.THRESHOLD_CURRENT * events.SWITCH_P_W_OVER_L
    return {
        "v(rpng)": gate,
        "i(vrpn)": level_n * np.exp((gate - vtn) / 0.05),
        "v(rpps)": np.full(time.size, VMAX),
        "v(rppg)": VMAX - gate,
        "i(vrpp)": -level_p * np.exp((gate - vtp) / 0.05),
        "v(vddsrc)": np.full(time.size, VDD),
    }


def positive_transition(dead=2e-9, reversed_ma=1.0, forward_ma=2.0):
    """One positive transition on the SWT side, with known events."""
    t_short, t_battery, t_end, t_flip, t_flip_end = 10e-6, 13e-6, 16e-6, 150e-6, 155e-6
    gt = [(0, 0), (t_short, 0), (t_short + EDGE, VMAX), (t_battery, VMAX),
          (t_battery + EDGE, 0), (t_flip, 0), (t_flip + EDGE, VMAX), (200e-6, VMAX)]
    gb = [(0, VMAX), (t_flip_end, VMAX), (t_flip_end + EDGE, 0), (200e-6, 0)]
    bt_start = t_battery + dead
    bt = [(0, VMAX), (bt_start, VMAX), (bt_start + EDGE, 0), (t_end, 0),
          (t_end + EDGE, VMAX), (200e-6, VMAX)]
    current = [(0, 0), (t_short, 0), (t_battery, 20e-3), (t_end, -reversed_ma * 1e-3),
               (t_end + 1e-6, 0), (t_flip, 0), (t_flip_end, forward_ma * 1e-3),
               (t_flip_end + 1e-6, 0), (200e-6, 0)]
    corners = sorted({p[0] for p in gt + gb + bt + current})
    dense = np.unique(np.concatenate([corners, np.linspace(0, 200e-6, 2001)]))
    return dense, {
        **replica(dense),
        "v(xdut.vmax)": np.full(dense.size, VMAX),
        "v(xdut.g_gt)": resample(gt, dense),
        "v(xdut.g_gb)": resample(gb, dense),
        "v(xdut.g_bt)": resample(bt, dense),
        "v(xdut.g_bb)": np.full(dense.size, VMAX),
        "i(vil)": resample(current, dense),
    }


def crossing_time(start, level, falling):
    share = (VMAX - level) / VMAX if falling else level / VMAX
    return start + share * EDGE


class Crossings(unittest.TestCase):
    def test_sine_levels_and_edges(self):
        time = np.linspace(0, 1e-3, 100001)
        signal = np.sin(2 * math.pi * 1e3 * time)
        rising = events.crossings(time, signal, 0.5, +1)
        falling = events.crossings(time, signal, 0.5, -1)
        self.assertAlmostEqual(rising[0], math.asin(0.5) / (2 * math.pi * 1e3), delta=1e-9)
        self.assertAlmostEqual(falling[0], (math.pi - math.asin(0.5)) / (2 * math.pi * 1e3),
                               delta=1e-9)
        self.assertEqual(rising.size, 1)
        self.assertEqual(falling.size, 1)

    def test_pairing_sign(self):
        dead, paired, lone = events.pair_events([1e-6, 5e-6], [1e-6 + 2e-9])
        self.assertAlmostEqual(dead[0], 2e-9, delta=1e-15)
        self.assertEqual(list(lone), [5e-6])
        dead, _, _ = events.pair_events([1e-6 + 2e-9], [1e-6])
        self.assertAlmostEqual(dead[0], -2e-9, delta=1e-15)


class Thresholds(unittest.TestCase):
    def test_replica_crossings(self):
        time = np.linspace(0, 100e-6, 5001)
        for vtn, vtp in ((0.55, 0.80), (0.80, 0.55)):
            raw = replica(time, vtn, vtp)
            found_n, found_p = events.thresholds(raw)
            self.assertAlmostEqual(found_n, vtn, delta=1e-3)
            self.assertAlmostEqual(found_p, vtp, delta=1e-3)

    def test_criterion_scales_with_size(self):
        time = np.linspace(0, 100e-6, 5001)
        raw = replica(time)
        raw["i(vrpn)"] = raw["i(vrpn)"] * 2
        found_n, _ = events.thresholds(raw)
        self.assertAlmostEqual(found_n, VTN - 0.05 * math.log(2), delta=1e-3)

    def test_replica_that_never_conducts_fails(self):
        time = np.linspace(0, 100e-6, 5001)
        raw = replica(time)
        raw["i(vrpn)"] = np.zeros(time.size)
        with self.assertRaises(ValueError):
            events.thresholds(raw)

    def test_coarse_replica_fails(self):
        time = np.linspace(0, 100e-6, 21)
        with self.assertRaises(ValueError):
            events.thresholds(replica(time))

    def test_missing_replica_fails(self):
        time = np.linspace(0, 100e-6, 5001)
        raw = replica(time)
        del raw["i(vrpp)"]
        with self.assertRaises(KeyError):
            events.thresholds(raw)


class SwitchEvents(unittest.TestCase):
    def build(self, **kwargs):
        time, vectors = positive_transition(**kwargs)
        vectors["time"] = time
        return vectors

    def test_dead_time_value(self):
        raw = self.build(dead=2e-9)
        switching = events.Switching(raw)
        expected = (crossing_time(13e-6 + 2e-9, VMAX - VTP, True)
                    - crossing_time(13e-6, VTN, True))
        self.assertEqual(switching.dead.size, 1)
        self.assertAlmostEqual(switching.dead[0], expected, delta=1e-13)

    def test_overlap_is_negative(self):
        raw = self.build(dead=-3e-9)
        switching = events.Switching(raw)
        self.assertLess(switching.dead[0], -2e-9)

    def test_currents_and_flip(self):
        raw = self.build(reversed_ma=1.5, forward_ma=2.0)
        switching = events.Switching(raw)
        battery, flip = events.inductor_currents(raw["time"], raw["i(vil)"], switching)
        self.assertAlmostEqual(battery[0], 1.5, delta=0.05)
        self.assertAlmostEqual(flip[0], 2.0, delta=0.05)
        starts = switching.flip_starts()
        self.assertEqual(len(starts), 1)
        self.assertAlmostEqual(starts[0][0], crossing_time(150e-6, VTN, False), delta=1e-12)
        starts = switching.transition_starts()
        self.assertEqual(starts.size, 1)
        self.assertAlmostEqual(starts[0], crossing_time(10e-6, VTN, False), delta=1e-12)

    def test_worst_dead_time_either_order(self):
        first, second = self.build(dead=3e-9), self.build(dead=1e-9)
        for a, b in ((first, second), (second, first)):
            shift = 300e-6
            joined = {key: np.concatenate([a[key], b[key] + (shift if key == "time" else 0)])
                      for key in a}
            self.assertAlmostEqual(events.Switching(joined).dead.min() * 1e9,
                                   events.Switching(second).dead.min() * 1e9, delta=1e-6)


    def test_drain_back_is_not_a_transition(self):
        # trial extract on SWT, then a drain-back whose short closes GT again
        # and whose battery phase opens GB toward BB
        time = np.linspace(0, 200e-6, 4001)
        gt = [(0, 0), (10e-6, 0), (10e-6 + EDGE, VMAX), (13e-6, VMAX), (13e-6 + EDGE, 0),
              (150e-6, 0), (150e-6 + EDGE, VMAX), (200e-6, VMAX)]
        gb = [(0, VMAX), (153e-6, VMAX), (153e-6 + EDGE, 0), (200e-6, 0)]
        bt = [(0, VMAX), (13e-6 + 2e-9, VMAX), (13e-6 + 2e-9 + EDGE, 0), (16e-6, 0),
              (16e-6 + EDGE, VMAX), (200e-6, VMAX)]
        bb = [(0, VMAX), (153e-6 + 2e-9, VMAX), (153e-6 + 2e-9 + EDGE, 0), (154e-6, 0),
              (154e-6 + EDGE, VMAX), (200e-6, VMAX)]
        corners = sorted({p[0] for p in gt + gb + bt + bb})
        dense = np.unique(np.concatenate([corners, time]))
        raw = {**replica(dense), "time": dense,
               "v(xdut.vmax)": np.full(dense.size, VMAX),
               "v(xdut.g_gt)": resample(gt, dense), "v(xdut.g_gb)": resample(gb, dense),
               "v(xdut.g_bt)": resample(bt, dense), "v(xdut.g_bb)": resample(bb, dense)}
        switching = events.Switching(raw)
        self.assertEqual([kind for _, kind in switching.shorts()], ["extract", "drain"])
        self.assertEqual(switching.transition_starts().size, 1)
        self.assertEqual(switching.flip_starts(), [])


class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_binary_and_ascii_agree(self):
        vectors = {"time": [0, 1, 2], "v(a)": [0.5, -1.0, 2.25]}
        for ascii_format in (False, True):
            path = os.path.join(self.folder, f"t{ascii_format}.raw")
            write_raw(path, vectors, ascii_format)
            raw = events.read_raw(path)
            self.assertEqual(list(raw["v(a)"]), [0.5, -1.0, 2.25])

    def test_truncated_binary_fails(self):
        path = os.path.join(self.folder, "cut.raw")
        write_raw(path, {"time": [0, 1, 2], "v(a)": [1, 2, 3]})
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:-9])
        with self.assertRaises(ValueError):
            events.read_raw(path)

    def test_garbled_header_fails(self):
        path = os.path.join(self.folder, "bad.raw")
        with open(path, "wb") as handle:
            handle.write(b"Title: x\nNo. Points: 3\nno variables here\n")
        with self.assertRaises(ValueError):
            events.read_raw(path)

    def test_missing_vector_fails(self):
        with self.assertRaises(KeyError):
            events.vector({"time": np.zeros(2)}, "v(pz)")

    def test_missing_file_fails_the_command(self):
        self.assertEqual(events.main(["events.py", "harvest", self.folder]), 1)


class ReleaseDroop(unittest.TestCase):
    def run_vectors(self, bump_in_window=0.06, bump_after=0.45):
        """BT opens at 16 us; SWT rises by bump_in_window
        while the gate charges and by bump_after once it has."""
        coarse, vectors = positive_transition()
        command = 16e-6 - 3e-9
        swt = [(0, VMAX), (16e-6 + 0.5 * EDGE, VMAX),
               (16e-6 + 0.6 * EDGE, VMAX + bump_in_window), (16e-6 + 0.7 * EDGE, VMAX),
               (16e-6 + 5e-9, VMAX), (16e-6 + 6e-9, VMAX + bump_after),
               (16e-6 + 7e-9, VMAX), (200e-6, VMAX)]
        time = np.unique(np.concatenate([coarse, [p[0] for p in swt],
                                         [command, command + 0.1e-9]]))
        vectors = {name: np.interp(time, coarse, value) for name, value in vectors.items()}
        vectors["time"] = time
        vectors["v(xdut.bt_on)"] = resample([(0, VDD), (command, VDD), (command + 0.1e-9, 0),
                                             (200e-6, 0)], time)
        vectors["v(xdut.bb_on)"] = np.zeros(time.size)
        vectors["v(vb)"] = np.full(time.size, VMAX)
        vectors["v(swb)"] = np.zeros(time.size)
        vectors["v(swt)"] = resample(swt, time)
        vectors["v(vddsrc)"] = np.full(time.size, VDD)
        return vectors

    def test_window_ends_when_the_gate_reaches_vmax(self):
        figures = events.release_droop(self.run_vectors())
        self.assertAlmostEqual(figures["vmax_droop_mv"], 60.0, delta=1.0)
        self.assertEqual(figures["releases"], 1)

    def test_gate_that_never_charges_fails(self):
        vectors = self.run_vectors()
        vectors["v(xdut.g_bt)"] = np.zeros(vectors["time"].size)
        with self.assertRaises(ValueError):
            events.release_droop(vectors)

    def test_release_cut_by_the_end_of_the_run(self):
        vectors = self.run_vectors()
        keep = vectors["time"] <= 16e-6 + 0.2 * EDGE
        cut = {name: value[keep] for name, value in vectors.items()}
        cut["v(xdut.bb_on)"] = resample([(0, 0), (10e-6, 0), (10e-6 + 0.1e-9, VDD),
                                         (14e-6, VDD), (14e-6 + 0.1e-9, 0), (20e-6, 0)],
                                        cut["time"])
        cut["v(xdut.g_bb)"] = resample([(0, VMAX), (10e-6 + 2e-9, VMAX), (10e-6 + 3e-9, 0),
                                        (20e-6, 0)], cut["time"])
        with self.assertRaises(ValueError):
            events.release_droop(cut)
        cut["v(xdut.g_bb)"] = resample([(0, VMAX), (10e-6 + 2e-9, VMAX), (10e-6 + 3e-9, 0),
                                        (14e-6 + 2e-9, 0), (14e-6 + 3e-9, VMAX), (20e-6, VMAX)],
                                       cut["time"])
        figures = events.release_droop(cut)
        self.assertEqual(figures["releases"], 1)
        self.assertEqual(figures["releases_cut"], 1)

    def test_run_without_release_fails(self):
        vectors = self.run_vectors()
        vectors["v(xdut.bt_on)"] = np.zeros(vectors["time"].size)
        with self.assertRaises(ValueError):
            events.release_droop(vectors)


class BenchFigures(unittest.TestCase):
    def harvest_run(self):
        time, vectors = positive_transition()
        vectors["time"] = time
        vectors["v(pz)"] = 1.5 * np.sin(2 * math.pi * 1e4 * time)
        vectors["v(swb)"] = np.zeros(time.size)
        vectors["v(swt)"] = np.where(time < 100e-6, 3.1, 2.0)
        vectors["v(ready)"] = np.where(time > 5e-6, VDD, 0.0)
        vectors["v(win0)"] = np.full(time.size, 100e-6)
        vectors["v(win1)"] = np.full(time.size, 200e-6)
        vectors["v(lxval)"] = np.full(time.size, 330e-6)
        for bit in range(6):
            vectors[f"v(te{bit})"] = np.zeros(time.size)
        return vectors

    def test_harvest_window_and_peaks(self):
        figures = events.harvest_figures(self.harvest_run())
        self.assertAlmostEqual(figures["vpz_peak_v"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["swnode_peak_v"], 2.0, delta=1e-9)
        self.assertAlmostEqual(figures["ready_ms"], 5e-3, delta=1e-4)

    def test_ready_that_never_rises_gives_no_figure(self):
        vectors = self.harvest_run()
        # a READY glitch below half of VDD is no rise, whatever the waveform's own peak
        vectors["v(ready)"] = np.where((vectors["time"] > 5e-6) & (vectors["time"] < 6e-6),
                                       0.3 * VDD, 0.0)
        with self.assertRaises(ValueError):
            events.harvest_figures(vectors)
        self.assertIsNone(events.ready_time(vectors))

    def test_ideal_code(self):
        # t_E = (pi/2) sqrt(330 uH x 14.5 nF) = 3.4361 us, 54.98 clocks, code 35.93
        self.assertAlmostEqual(events.ideal_code(330e-6), 35.93, delta=0.01)
        self.assertAlmostEqual(events.ideal_code(264e-6), 18.52, delta=0.01)
        self.assertLess(events.ideal_code(264e-6), events.ideal_code(396e-6))

    def test_code_error_sign(self):
        vectors = self.harvest_run()
        for code, sign in ((40, +1), (30, -1)):
            for bit in range(6):
                vectors[f"v(te{bit})"] = np.full(vectors["time"].size,
                                                 VDD if code >> bit & 1 else 0.0)
            figures = events.code_figures(vectors, 1e-3)
            self.assertEqual(figures["te_code"], code)
            self.assertEqual(math.copysign(1, figures["code_error_lsb"]), sign)
            self.assertAlmostEqual(abs(figures["code_error_lsb"]), abs(code - 35.93), delta=0.01)

    def test_te_code_and_residual(self):
        time, vectors = positive_transition()
        vectors["time"] = time
        code = 0b101101
        for bit in range(6):
            vectors[f"v(te{bit})"] = np.full(time.size, VDD if code >> bit & 1 else 0.0)
        vectors["v(ready)"] = np.where(time > 100e-6, VDD, 0.0)
        start = crossing_time(150e-6, VTN, False)
        t_e = events.te_seconds(code)
        vectors["v(pz)"] = 0.3 * (time - (start + t_e)) / 1e-6 + 0.05
        vectors["v(swb)"] = np.zeros(time.size)
        self.assertEqual(events.te_code(vectors), code)
        switching = events.Switching(vectors)
        with mock.patch.object(events, "BUILD_UP_FLIPS", 0):
            starts, values = events.residuals(vectors, switching, events.ready_time(vectors))
        self.assertAlmostEqual(values[0], 0.05, delta=1e-3)
        self.assertAlmostEqual(starts[0], abs(0.05 - 0.3 * t_e / 1e-6), delta=1e-3)
        # the one flip of this run is a build-up flip in a real run
        with mock.patch.object(events, "BUILD_UP_FLIPS", 1):
            with self.assertRaises(ValueError):
                events.residuals(vectors, switching, events.ready_time(vectors))

    def test_false_trigger_counts(self):
        time, vectors = positive_transition()
        vectors["time"] = time
        count, starts = events.false_triggers(vectors, frequency=1e5 / 2)
        self.assertEqual(starts, 1)
        self.assertEqual(count, 0)
        count, _ = events.false_triggers(vectors, frequency=1e4)
        self.assertEqual(count, 1)


if __name__ == "__main__":
    unittest.main()
