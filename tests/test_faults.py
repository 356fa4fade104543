import subprocess
import sys
import unittest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "tests" / "faults"))
import make_patches  # noqa: E402


class PlantedFaults(unittest.TestCase):
    def test_patches_are_current_and_apply(self):
        for name in make_patches.FAULTS:
            with self.subTest(name=name):
                path = ROOT / "tests" / "faults" / f"{name}.patch"
                self.assertEqual(path.read_text(), make_patches.patch(name), "run python3 tests/faults/make_patches.py")
                self.assertIn("deliberate test bug", path.read_text().lower()[:200])
                done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
