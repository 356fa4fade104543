import sys
import unittest

from benchrun import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


class MergeFingers(unittest.TestCase):
    def test_known_fingers(self):
        merged = merge.merge((CASES / "merge_fingers.spice").read_text().splitlines(True))
        found = devices(merged)
        self.assertEqual(len(found), 2)
        pmos = dict(field.split("=") for field in found[0][6:])
        self.assertEqual(found[0][1:6], ["A", "G", "S", "VDD", "sg13_lv_pmos"])
        self.assertAlmostEqual(float(pmos["w"]), 30e-6)
        self.assertEqual(pmos["ng"], "3")
        # the turned finger's source area lies on A, its drain area on S
        self.assertAlmostEqual(float(pmos["ad"]), 17e-12)
        self.assertAlmostEqual(float(pmos["as"]), 19e-12)
        self.assertAlmostEqual(float(pmos["pd"]), 20e-6)
        self.assertAlmostEqual(float(pmos["ps"]), 22e-6)
        self.assertEqual(found[1][5], "sg13_lv_nmos")
        self.assertTrue(any(line.startswith("X4 A B VSS rppd") for line in merged))
        self.assertTrue(any(line.startswith("Cw0 A VSS") for line in merged))
        self.assertFalse(any(line.startswith("X0 ") for line in merged))

    def test_missing_width_fails(self):
        lines = (CASES / "merge_fingers.spice").read_text().replace(" w=10u", "", 1).splitlines(True)
        with self.assertRaises(ValueError):
            merge.merge(lines)

    def test_no_subcircuit_fails(self):
        lines = [line for line in (CASES / "merge_fingers.spice").read_text().splitlines(True)
                 if not line.startswith(".subckt")]
        with self.assertRaises(ValueError):
            merge.merge(lines)


if __name__ == "__main__":
    unittest.main()
