import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import columns  # noqa: E402
import columns_figures as figures  # noqa: E402

CASES = ROOT / "tests/cases"


def static_case(name):
    return figures.read_table((CASES / name).read_text(), figures.STATIC_COLUMNS)


def parts(unit_n=12.5e-9, unit_p=12.5e-9, rin_p=12e6, rin_n=12e6):
    return {"in": unit_n, "ip": unit_p, "rin_p": rin_p, "rin_n": rin_n, "rb": 10e6,
            "ib": 50e-9, "vrb_offset": 0.0, "irefn": 10e-9, "irefp": 10e-9}


def follower(offset, period=0.55e-6, stop=6e-6, settle=2e-6):
    """Ripple locked to a square clock, far off before settle, on an uneven time grid."""
    time, value, clock = [], [], []
    t, k = 0.0, 0
    while t <= stop:
        time.append(t)
        phase = (t % period) / period
        ripple = 2e-3 * math.sin(2 * math.pi * phase) + 1e-3 * math.cos(4 * math.pi * phase)
        value.append((offset if t >= settle else 0.05) + ripple)
        clock.append(0.9 if phase < 0.5 else 0.0)
        t += 1e-9 if k % 2 else 1.7e-9
        k += 1
    return time, value, clock


class Static(unittest.TestCase):
    def test_known_units_and_resistors(self):
        result = figures.static(static_case("columns_static_known.txt"))
        self.assertAlmostEqual(result["rin_p"] / 12e6, 1, places=9)
        self.assertAlmostEqual(result["rin_n"] / 12.5e6, 1, places=9)
        # unequal units, so a swapped side or a lost Rin current shows
        self.assertAlmostEqual(result["in"] / 12.5e-9, 1, places=9)
        self.assertAlmostEqual(result["ip"] / 12.6e-9, 1, places=9)
        self.assertAlmostEqual(result["rb"] / 10e6, 1, places=9)
        self.assertAlmostEqual(result["vrb_offset"], 1e-3, places=12)
        self.assertAlmostEqual(result["irefn"] / 10e-9, 1, places=9)
        self.assertAlmostEqual(result["irefp"] / 10.1e-9, 1, places=9)

    def test_full_scale_of_the_known_case(self):
        result = figures.sample_figures(figures.static(static_case("columns_static_known.txt")), 0, 0)
        # (12.5 + 12.6) nA x (12 + 12.5) MOhm = 614.95 mV against 600 mV
        self.assertAlmostEqual(result["fullscale_err_pct"], 2.491667, places=5)
        self.assertAlmostEqual(result["rinp_rb"], 1.2, places=9)
        self.assertAlmostEqual(result["rinn_rb"], 1.25, places=9)

    def test_one_point_fails(self):
        with self.assertRaises(figures.MeasurementError):
            figures.static(static_case("columns_static_one_point.txt"))

    def test_garbled_table_fails(self):
        with self.assertRaises(figures.MeasurementError):
            static_case("columns_static_garbled.txt")

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(figures.MeasurementError, "v\\(bogus\\)"):
            figures.read_table((CASES / "columns_static_known.txt").read_text(), ["i(vrarray)", "v(bogus)"])

    def test_empty_table_fails(self):
        with self.assertRaises(figures.MeasurementError):
            figures.read_table("", ["v(rb)"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.MeasurementError):
                columns.read(Path(folder) / "static.txt", figures.STATIC_COLUMNS)


class OtaOffset(unittest.TestCase):
    def test_whole_periods_after_settling(self):
        time, value, clock = follower(-3e-3)
        average = figures.cycle_average(time, value, clock, 0.45, figures.OTA_SETTLE)
        self.assertAlmostEqual(average, -3e-3, delta=5e-6)

    def test_positive_offset(self):
        time, value, clock = follower(+7e-3, period=0.71e-6)
        self.assertAlmostEqual(figures.cycle_average(time, value, clock, 0.45, 2e-6), 7e-3, delta=5e-6)

    def test_no_oscillation_fails(self):
        time, value, _ = follower(-3e-3)
        with self.assertRaisesRegex(figures.MeasurementError, "did not oscillate"):
            figures.cycle_average(time, value, [0.0] * len(time), 0.45, 2e-6)

    def test_time_going_back_fails(self):
        with self.assertRaises(figures.MeasurementError):
            figures.cycle_average([0, 2e-6, 1e-6, 3e-6], [0, 0, 0, 0], [0, 1, 0, 1], 0.5, 0)


class ComparatorOffset(unittest.TestCase):
    def test_known_threshold(self):
        found = figures.decisions((CASES / "columns_comp_known.log").read_text())
        self.assertEqual(len(found), 12)
        self.assertEqual(found[0], (0.0, 1))
        self.assertEqual(found[1], (-0.064, 0))
        self.assertAlmostEqual(figures.threshold(found), -12.34375e-3, places=9)

    def test_decisions_that_disagree_fail(self):
        found = figures.decisions((CASES / "columns_comp_disagree.log").read_text())
        with self.assertRaisesRegex(figures.MeasurementError, "disagree"):
            figures.threshold(found)

    def test_unfinished_search_fails(self):
        found = figures.decisions((CASES / "columns_comp_short.log").read_text())
        with self.assertRaisesRegex(figures.MeasurementError, "wide"):
            figures.threshold(found)

    def test_threshold_outside_the_range_fails(self):
        with self.assertRaisesRegex(figures.MeasurementError, "outside"):
            figures.threshold([(0.0, 1), (-0.064, 1), (-0.096, 1)])

    def test_level_between_rails_fails(self):
        with self.assertRaisesRegex(figures.MeasurementError, "between levels"):
            figures.decisions((CASES / "columns_comp_between.log").read_text())

    def test_no_decisions_fail(self):
        with self.assertRaises(figures.MeasurementError):
            figures.decisions("Circuit: beadle\n")

    def test_decisions_out_of_order_fail(self):
        with self.assertRaisesRegex(figures.MeasurementError, "order"):
            figures.decisions("decision 0 0 0.9 0.9\ndecision 2 -0.064 0 0.9\n")


class RawOffset(unittest.TestCase):
    def test_ota_offset_sign(self):
        # inp - inn = +1 LSB puts sump 1 LSB below sumn: the column reads 1 LSB high and the
        # final state shifts by 4.6875 / 25 of a count
        result = figures.sample_figures(parts(), figures.LSB, 0)
        self.assertAlmostEqual(result["offset_raw_lsb"], 1.1875, places=9)

    def test_comparator_offset_sign(self):
        result = figures.sample_figures(parts(), 0, figures.STATE_STEP)
        self.assertAlmostEqual(result["offset_raw_lsb"], -1.0, places=9)

    def test_unit_and_rin_mismatch_together(self):
        result = figures.sample_figures(parts(13e-9, 12e-9, 13e6, 11e6), 0, 0)
        self.assertAlmostEqual(result["offset_raw_lsb"], -1e-3 / figures.LSB, places=9)
        self.assertAlmostEqual(result["fullscale_err_pct"], 0.0, places=9)

    def test_state_step_is_25_mv(self):
        self.assertAlmostEqual(figures.STATE_STEP, 0.025, places=12)


class SameBias(unittest.TestCase):
    def test_equal_draws_pass(self):
        figures.same_bias([{"ib": 50e-9}, {"ib": 50e-9 * (1 + 2e-7)}, {"ib": 50e-9 * (1 - 2e-7)}])

    def test_other_draw_fails_in_either_place(self):
        for records in ([{"ib": 50e-9}, {"ib": 50.05e-9}, {"ib": 50e-9}],
                        [{"ib": 50e-9}, {"ib": 50e-9}, {"ib": 49.95e-9}],
                        [{"ib": 49.95e-9}, {"ib": 50e-9}, {"ib": 50e-9}]):
            with self.assertRaises(figures.MeasurementError):
                figures.same_bias(records)

    def test_no_rb_current_fails(self):
        with self.assertRaises(figures.MeasurementError):
            figures.bias({"i(vrarray)": [0.0], "v(rb)": [0.5], "v(vref)": [0.5]}, 0)


if __name__ == "__main__":
    unittest.main()
