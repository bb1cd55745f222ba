# ------------------------------------------------------------------------------
# test_run_times.py  Tests of the run-time report
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_times  # noqa: E402

REPORT = """Transient iterations = {iterations}
Transient timepoints = 99
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Total analysis time (seconds) = {cpu}
"""


class Usage(unittest.TestCase):
    def test_known_figures(self):
        text = REPORT.format(iterations=4200, accepted=700, rejected=50, cpu=31.5)
        figures = run_times.usage(text)
        self.assertEqual(figures["iterations"], 4200)
        self.assertEqual(figures["accepted"], 700)
        self.assertEqual(figures["rejected"], 50)
        self.assertEqual(figures["cpu_s"], 31.5)

    def test_last_report_counts(self):
        first = REPORT.format(iterations=10, accepted=5, rejected=1, cpu=2.0)
        last = REPORT.format(iterations=90, accepted=45, rejected=3, cpu=20.0)
        self.assertEqual(run_times.usage(first + last)["cpu_s"], 20.0)
        self.assertEqual(run_times.usage(last + first)["cpu_s"], 2.0)

    def test_missing_field_gives_none(self):
        text = REPORT.format(iterations=10, accepted=5, rejected=1, cpu=2.0)
        self.assertIsNone(run_times.usage(text.replace("Accepted", "Kept")))
        self.assertIsNone(run_times.usage(""))

    def test_folder_lines(self):
        folder = tempfile.mkdtemp()
        run = os.path.join(folder, "spec", "harvest", "tt_27C")
        os.makedirs(run)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write("* deck\n")
        with open(os.path.join(run, "run.log"), "w") as handle:
            handle.write(REPORT.format(iterations=4200, accepted=700, rejected=50, cpu=31.5))
        lines = [run_times.line(folder, path) for path in run_times.runs(folder)]
        self.assertEqual(lines, ["  harvest/tt_27C: 32 s CPU, 700 timepoints (50 rejected), "
                                 "4200 iterations"])

    def test_bad_folder_fails(self):
        self.assertEqual(run_times.main(["run_times.py", "/nonexistent/folder"]), 2)


if __name__ == "__main__":
    unittest.main()
