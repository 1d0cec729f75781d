#!/usr/bin/env python3
# ============================================================================
# test_tools.py: tests of the ledger and the plots' readers on made-up folders
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEDGER = os.path.join(ROOT, "tools", "ledger.py")


def make_run(spec, bench, point, deck, start, end, extra="codes.dat"):
    folder = os.path.join(spec, bench, point)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck)
    os.utime(os.path.join(folder, "run.sp"), (start, start))
    if extra:
        path = os.path.join(folder, extra)
        open(path, "w").close()
        os.utime(path, (end, end))


def ledger(out):
    r = subprocess.run([sys.executable, LEDGER, out, "test run"], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def row(text, bench):
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells and cells[0] == bench:
            return cells
    raise AssertionError(f"no row {bench} in:\n{text}")


class Ledger(unittest.TestCase):
    def test_seconds_and_simulated_time(self):
        with tempfile.TemporaryDirectory() as out:
            spec = os.path.join(out, "spec")
            t0 = 1_000_000
            make_run(spec, "dc", "tt", "t\n.tran 1n 7.3u\n", t0, t0 + 300)
            make_run(spec, "dc", "ss_cold", "t\n.TRAN 1n 7.3u\n", t0, t0 + 500)
            make_run(spec, "comparator", "tt", "t\n.control\ntran 2p 56n\n.endc\n", t0, t0 + 20)
            code, text = ledger(out)
            self.assertEqual(code, 0, text)
            dc = row(text, "dc")
            self.assertEqual(dc[1], "2")
            self.assertEqual(dc[2], "7.3")
            self.assertEqual(dc[3], "0")  # no converter in these decks
            self.assertEqual(dc[4], "800")
            self.assertTrue(dc[5].startswith("500 (ss_cold)"), dc[5])
            cmp_ = row(text, "comparator")
            self.assertEqual(cmp_[2], "-")  # no .tran line: several short runs
            self.assertEqual(cmp_[4], "20")
            self.assertEqual(row(text, "all")[4], "820")

    def test_converter_microseconds(self):
        # two converter runs (the controller instantiated, once on a
        # continuation line) of 7.3 and 3.4 us, a block run of 0.5 us that
        # only defines the co-simulation, and a command's converter sub-run
        # of 1.75 us and one of 7.1125 us whose .tran is in a file it
        # includes, beside a block run: 7.3 + 3.4 + 1.75 + 7.1125 = 19.5625
        conv = ".subckt lumas_ctrl_cosim a b\n.ends\n"
        with tempfile.TemporaryDirectory() as out:
            spec = os.path.join(out, "spec")
            make_run(spec, "dc", "tt", "t\n" + conv + "XCTL clk rst lumas_ctrl_cosim\n.tran 1n 7.3u\n", 0, 9)
            make_run(spec, "over", "tt", "t\n" + conv + "XCTL clk\n+ rst lumas_ctrl_cosim\n.tran 1n 3.4u\n", 0, 9)
            make_run(spec, "blk", "tt", "t\n" + conv + ".tran 1n 0.5u\n", 0, 9)
            folder = os.path.join(spec, "model", "tt")
            os.makedirs(folder)
            open(os.path.join(folder, "command.log.cmd"), "w").close()
            make_run(folder, "agree", ".", "t\nXCTL a b\n+ lumas_ctrl_cosim\n.tran 1n 1.75u\n", 0, 9)
            make_run(folder, "share", ".", "t\n.tran 1n 0.2u\n", 0, 9)
            make_run(folder, "levels", ".", "t\nXCTL a lumas_ctrl_cosim\n.include bits.inc\n", 0, 9)
            open(os.path.join(folder, "levels", "bits.inc"), "w").write("V1 a 0 1\n.tran 1n 7.1125u\n")
            code, text = ledger(out)
            self.assertEqual(code, 0, text)
            self.assertEqual(row(text, "dc")[3], "7.3")
            self.assertEqual(row(text, "over")[3], "3.4")
            self.assertEqual(row(text, "blk")[3], "0")
            self.assertEqual(row(text, "model")[3], "8.8625")
            self.assertEqual(row(text, "all")[3], "19.5625")

    def test_converter_without_tran_fails(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(os.path.join(out, "spec"), "dc", "tt", "t\nXCTL a lumas_ctrl_cosim\n.control\ntran 1n 2u\n.endc\n", 10, 20)
            code, text = ledger(out)
            self.assertNotEqual(code, 0)

    def test_scale_letters(self):
        with tempfile.TemporaryDirectory() as out:
            spec = os.path.join(out, "spec")
            make_run(spec, "a", "tt", "t\n.tran 20p 380n\n", 10, 70)
            code, text = ledger(out)
            self.assertEqual(code, 0, text)
            self.assertEqual(row(text, "a")[2], "0.38")

    def test_command_with_runs_side_by_side(self):
        # a command from t0 to t0 + 100; two ngspice runs at once (t0 + 5 to
        # + 65 and + 5 to + 45), then one (+ 70 to + 80): 60 + 40 + 10 CPU-s,
        # and 100 - 70 s that no run covers: 140
        with tempfile.TemporaryDirectory() as out:
            t0 = 2_000_000
            folder = os.path.join(out, "spec", "model", "tt")
            os.makedirs(folder)
            open(os.path.join(folder, "command.log.cmd"), "w").close()
            os.utime(os.path.join(folder, "command.log.cmd"), (t0, t0))
            for sub, a, b in (("agree", 5, 65), ("levels", 5, 45), ("share", 70, 80)):
                make_run(folder, sub, ".", "t\n.tran 1n 1.75u\n", t0 + a, t0 + b)
            path = os.path.join(folder, "command.log")
            open(path, "w").close()
            os.utime(path, (t0 + 100, t0 + 100))
            code, text = ledger(out)
            self.assertEqual(code, 0, text)
            self.assertEqual(row(text, "model")[4], "140")
            self.assertEqual(row(text, "model")[2], "-")

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as out:
            code, text = ledger(out)
            self.assertNotEqual(code, 0)
            self.assertNotIn("| all |", text)

    def test_garbled_tran_fails(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(os.path.join(out, "spec"), "dc", "tt", "t\n.tran 1n seven\n", 10, 20)
            code, text = ledger(out)
            self.assertNotEqual(code, 0)

    def test_run_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as out:
            os.makedirs(os.path.join(out, "spec", "dc", "tt"))
            code, text = ledger(out)
            self.assertNotEqual(code, 0)


class DcPoints(unittest.TestCase):
    """tools/plot_model.py's reader of the dc rows' transistor means."""

    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "tools"))
        import plot_model
        self.read = plot_model.dc_points

    def write(self, out, c, text):
        folder = os.path.join(out, "spec", "dc", f"tt_code_in_{c}")
        os.makedirs(folder)
        with open(os.path.join(folder, "post.log"), "w") as f:
            f.write(text)

    def test_signed_errors(self):
        with tempfile.TemporaryDirectory() as out:
            self.write(out, 8.3, "mean_code = 8.1875\nerr_lsb = 0.1125\n")
            self.write(out, 23.7, "mean_code = 23.75\n")
            got = self.read(out, "tt")
            self.assertEqual([c for c, _ in got], [8.3, 23.7])
            self.assertAlmostEqual(got[0][1], -0.1125, places=9)    # below: negative
            self.assertAlmostEqual(got[1][1], 0.05, places=9)

    def test_garbled_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as out:
            self.write(out, 8.3, "mean_code = eight\n")
            self.write(out, 23.7, "mean_code = 23.75\n")
            with self.assertRaises(SystemExit):
                self.read(out, "tt")
        with tempfile.TemporaryDirectory() as out:
            self.write(out, 8.3, "mean_code = 8.3\n")
            with self.assertRaises(SystemExit):
                self.read(out, "tt")


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=1).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
