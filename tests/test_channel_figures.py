import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import channel_figures as figures  # noqa: E402

CASES = ROOT / "tests/cases"


def read(name):
    return figures.parse((CASES / name).read_text())


class KnownAnswers(unittest.TestCase):
    def test_code_error_at_90_percent(self):
        result = figures.frame(read("frame_90_known.log"), 0.36)
        self.assertEqual(result["code"], 77)
        self.assertAlmostEqual(result["ideal_lsb"], 76.8, places=6)
        self.assertAlmostEqual(result["error_lsb"], 0.2, places=6)

    def test_output_common_mode_of_each_window(self):
        result = figures.frame(read("frame_90_known.log"), 0.36)
        self.assertAlmostEqual(result["cm_reset_v"], 0.452)
        self.assertAlmostEqual(result["cm_signal_v"], 0.447)

    def test_negative_code_keeps_its_sign(self):
        result = figures.frame(read("frame_negative.log"), -0.014)
        self.assertEqual(result["code"], -3)
        self.assertAlmostEqual(result["error_lsb"], -3 + 0.014 / figures.LSB, places=6)

    def test_power_counts_every_supply(self):
        # 0.45 + 0.12 + 0.012 delivered, 0.01 taken back by the reference
        self.assertAlmostEqual(figures.power_uw(read("frame_90_known.log")), 0.572, places=6)

    def test_code_bits_most_significant_first(self):
        self.assertEqual(figures.code_of([0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2), 1)
        self.assertEqual(figures.code_of([1.2, 0, 0, 0, 0, 0, 0, 0, 0], 1.2), -256)
        self.assertEqual(figures.code_of([1.2] * 9, 1.2), -1)

    def test_code_bit_between_levels_fails(self):
        with self.assertRaises(figures.MeasurementError):
            figures.code_of([0.6] + [0] * 8, 1.2)


class ColumnChecks(unittest.TestCase):
    def test_clipped_swing_gives_no_error(self):
        result = figures.frame(read("frame_clipped.log"), 0.36)
        self.assertNotIn("error_lsb", result)
        self.assertTrue(any("swing" in check for check in result["checks"]))

    def test_unsettled_column_gives_no_error(self):
        result = figures.frame(read("frame_unsettled.log"), 0.36)
        self.assertNotIn("error_lsb", result)
        self.assertTrue(any("unsettled in the signal window" in check for check in result["checks"]))

    def test_reset_level_outside_window_gives_no_error(self):
        result = figures.frame(read("frame_reset_low.log"), 0.36)
        self.assertNotIn("error_lsb", result)
        self.assertTrue(any("reset level" in check for check in result["checks"]))


class BadInput(unittest.TestCase):
    def test_missing_field(self):
        with self.assertRaisesRegex(figures.MeasurementError, "vcol_signal"):
            read("frame_missing.log")

    def test_garbled_number(self):
        with self.assertRaises(figures.MeasurementError):
            read("frame_garbled.log")

    def test_field_printed_twice(self):
        with self.assertRaises(figures.MeasurementError):
            read("frame_twice.log")

    def test_empty_log(self):
        with self.assertRaises(figures.MeasurementError):
            figures.parse("")


class Combine(unittest.TestCase):
    def frames(self, errors):
        return {p: {"error_lsb": e, "power_uw": 0.5 + p / 1000} for p, e in zip((10, 50, 90), errors)}

    def test_worst_error_in_both_orders(self):
        self.assertAlmostEqual(figures.combine(self.frames([0.5, -1.5, 1.0]))["maxerr_lsb"], 1.5)
        self.assertAlmostEqual(figures.combine(self.frames([-1.5, 0.5, 1.0]))["maxerr_lsb"], 1.5)
        self.assertAlmostEqual(figures.combine(self.frames([1.0, 0.5, -1.75]))["maxerr_lsb"], 1.75)

    def test_power_is_the_largest_frame(self):
        self.assertAlmostEqual(figures.combine(self.frames([0, 0, 0]))["power_uw"], 0.59)

    def test_no_worst_error_when_a_level_failed_its_checks(self):
        frames = self.frames([0.1, 0.2, 0.3])
        del frames[50]["error_lsb"]
        result = figures.combine(frames)
        self.assertNotIn("maxerr_lsb", result)
        self.assertNotIn("err50_lsb", result)
        self.assertIn("err90_lsb", result)


if __name__ == "__main__":
    unittest.main()
