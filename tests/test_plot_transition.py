# ------------------------------------------------------------------------------
# test_plot_transition.py  Tests of the transition plot
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import plot_transition  # noqa: E402
from test_events import positive_transition  # noqa: E402


def run(window_start):
    time, vectors = positive_transition()
    vectors["time"] = time
    vectors["v(pz)"] = np.zeros(time.size)
    vectors["v(swb)"] = np.zeros(time.size)
    vectors["v(swt)"] = np.zeros(time.size)
    vectors["v(win0)"] = np.full(time.size, window_start)
    return vectors


class Plot(unittest.TestCase):
    def test_writes_a_picture(self):
        path = os.path.join(tempfile.mkdtemp(), "transition.png")
        plot_transition.plot(run(5e-6), path)
        with open(path, "rb") as handle:
            self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")

    def test_span_is_the_extract_and_its_flip(self):
        raw = run(5e-6)
        start, end = plot_transition.transition_span(raw, plot_transition.events.Switching(raw))
        self.assertAlmostEqual(start * 1e6, 10.0, delta=0.01)
        self.assertAlmostEqual(end * 1e6, 155.0, delta=0.01)

    def test_no_transition_in_the_window_fails(self):
        raw = run(50e-6)
        with self.assertRaises(ValueError):
            plot_transition.plot(raw, os.path.join(tempfile.mkdtemp(), "none.png"))


if __name__ == "__main__":
    unittest.main()
