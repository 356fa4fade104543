import sys
import unittest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "review"))
import sink_mismatch  # noqa: E402

CELL = """.subckt haarfa_input VDD VSS
""" + "".join(f"XMS{side}{unit} GP CTL SD VSS sg13_lv_nmos w=288u l=3.5u ng=16\n" for side in "PN" for unit in "ABCD") + \
    "".join(f"XRD{side}{unit} A B VSS rppd w=36u l=25.1u\n" for side in "PN" for unit in "1234") + """XTAIL TAIL VBP VDD VDD sg13_lv_pmos w=360u l=1u ng=36
XRSP1 SUMP R1 VSS rppd w=15u l=28.6u
XCL ERR VSS cap_cmim w=40u l=40u
.ends haarfa_input
.subckt haarfa_fold VDD VSS
XMSPA D G S VSS sg13_lv_nmos w=1u l=1u
.ends haarfa_fold
"""


class SinkMismatchRun(unittest.TestCase):
    def test_only_the_sinks_keep_mismatch(self):
        lines = sink_mismatch.keep_only_sinks(CELL).splitlines()
        switched = [line.split()[0] for line in lines if line.endswith("mm_ok=0")]
        self.assertEqual(switched, ["XTAIL", "XRSP1", "XMSPA"])
        self.assertFalse(any(line.startswith("XCL") and "mm_ok" in line for line in lines))

    def test_missing_sinks_fail(self):
        with self.assertRaises(ValueError):
            sink_mismatch.keep_only_sinks(CELL.replace("XMSNB", "XMSNX"))

    def test_sigma_known_answer(self):
        self.assertAlmostEqual(sink_mismatch.sigma([1.0, -1.0, 1.0, -1.0]), (4 / 3) ** 0.5)
        self.assertAlmostEqual(sink_mismatch.sigma([2.0, 4.0]), 2 ** 0.5)
        with self.assertRaises(ValueError):
            sink_mismatch.sigma([1.0])

    def test_garbled_output_fails(self):
        with self.assertRaises(ValueError):
            sink_mismatch.figures("vos_cm0_mv = 1\nvos_mid_mv = 2\n")
        self.assertEqual(sink_mismatch.figures("vos_cm0_mv = 1\nvos_mid_mv = 2\nvos_vdd_mv = -3\n")["vos_vdd_mv"], -3)


if __name__ == "__main__":
    unittest.main()
