import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from benchrun import CASES, ROOT, run

FOUR_KT = 4 * 1.380649e-23 * 300.15


def shares(case):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / case, Path(folder) / "noise.txt")
        return subprocess.run([sys.executable, str(ROOT / "bench" / "noise_shares.py"), folder], capture_output=True, text=True)


class NoiseBench(unittest.TestCase):
    def test_known_resistors(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = run("noise", "noise_standin.spice", folder=folder)
            expected = 1e9 * math.sqrt(FOUR_KT * (1e3 + 1e3 + 5e3))
            self.assertAlmostEqual(figures["vn_nv"], expected, delta=0.02 * expected)
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "noise_shares.py"), folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(f"share_rnx_nv = {1e9 * math.sqrt(FOUR_KT * 5e3):.3g}"[:18], done.stdout)

    def test_shares_referred_to_the_input(self):
        done = shares("noise_known.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        # output noise over a gain of 2, largest first, one line a device
        self.assertEqual(lines[0], "share_xfold_xplp_nv = 40")
        self.assertEqual(lines[1], "share_xin_xmsp_nv = 30")
        self.assertEqual(lines[2], "share_xin_xrsp_nv = 20")
        self.assertEqual(lines[3], "share_rsp_nv = 10")
        self.assertEqual(lines[-1], f"shares_rss_nv = {math.sqrt(40 ** 2 + 30 ** 2 + 20 ** 2 + 10 ** 2):.4g}")

    def test_garbled_or_missing_input_fails(self):
        for case in ("noise_garbled.txt", "noise_no_total.txt"):
            with self.subTest(case=case):
                self.assertNotEqual(shares(case).returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "bench" / "noise_shares.py"), folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
