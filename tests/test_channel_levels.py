import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import channel  # noqa: E402


class Levels(unittest.TestCase):
    def test_default_levels(self):
        levels = channel.parse_levels("10,50,90")
        self.assertEqual(list(levels), [10, 50, 90])
        self.assertAlmostEqual(levels[10], 0.04)
        self.assertAlmostEqual(levels[90], 0.36)

    def test_full_swing_is_400_mv(self):
        self.assertAlmostEqual(channel.parse_levels("100")[100], 0.4)

    def test_garbled_list_fails(self):
        for text in ("", "ten", "10;50", "50,", "10.5"):
            with self.assertRaises(ValueError, msg=text):
                channel.parse_levels(text)

    def test_out_of_range_or_repeated_fails(self):
        for text in ("0", "101", "-10", "50,50"):
            with self.assertRaises(ValueError, msg=text):
                channel.parse_levels(text)


class Clock(unittest.TestCase):
    @staticmethod
    def points(text):
        numbers = " ".join(line[1:] for line in text.splitlines()[1:] if line.startswith("+")).replace(")", "").split()
        values = [float(number) for number in numbers]
        return list(zip(values[0::2], values[1::2]))

    def test_edges_match_the_stimulus(self):
        points = self.points(channel.clock_source(2e-6, 5e-6, 1.2))
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertEqual(points[1], (0.5e-6, 0.0))
        self.assertAlmostEqual(points[11][0], 0.505e-6)
        self.assertAlmostEqual(points[11][1], 1.2)
        self.assertAlmostEqual(points[12][0], 1.5e-6)
        self.assertAlmostEqual(points[12][1], 1.2)
        self.assertAlmostEqual(points[22][1], 0.0)
        self.assertAlmostEqual(points[23][0], 2.5e-6)

    def test_ramp_is_straight_and_cut_in_ten(self):
        points = self.points(channel.clock_source(2e-6, 5e-6, 1.08))
        rise = points[1:12]
        self.assertEqual(len(rise), 11)
        for (t0, v0), (t1, v1) in zip(rise, rise[1:]):
            self.assertAlmostEqual(t1 - t0, 0.5e-9)
            self.assertAlmostEqual(v1 - v0, 0.108)
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))

    def test_one_megahertz(self):
        points = self.points(channel.clock_source(1e-6, 3e-6, 1.2))
        self.assertEqual(points[1], (0.25e-6, 0.0))
        self.assertAlmostEqual(points[23][0], 1.25e-6)

    def test_bad_timing_fails(self):
        for args in ((0, 5e-6, 1.2), (2e-6, 5e-6, 0), (2e-6, 5e-6, 1.2, 2e-6)):
            with self.assertRaises(ValueError):
                channel.clock_source(*args)


class Stall(unittest.TestCase):
    STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 0.000444559, timestep = 6.25e-20: cause unrecorded.\n"

    def test_time_step_collapse_is_a_stall(self):
        self.assertTrue(channel.stalled(1, "Circuit: frame\n" + self.STOPPED))

    def test_clean_run_is_not(self):
        self.assertFalse(channel.stalled(0, "Circuit: frame\ncode_bits = 0 0 0 0 0 0 0 0 0\n"))

    def test_other_failures_are_not_run_again(self):
        self.assertFalse(channel.stalled(1, "Error on line 12: unknown subckt: channel\n"))
        self.assertFalse(channel.stalled(139, ""))


class Stimulus(unittest.TestCase):
    @staticmethod
    def rows(text):
        return [(float(line.split()[0]), line.split()[1], line.split()[2]) for line in text.splitlines()]

    def test_clock_edges_and_release(self):
        rows = self.rows(channel.stimulus(2e-6, 30e-6, 40e-6))
        self.assertEqual(rows[0], (0.0, "0s", "0s"))
        rises = [t for (t, clock, _), (_, before, _) in zip(rows[1:], rows) if clock == "1s" and before == "0s"]
        falls = [t for (t, clock, _), (_, before, _) in zip(rows[1:], rows) if clock == "0s" and before == "1s"]
        self.assertAlmostEqual(rises[0], 0.5e-6)
        self.assertAlmostEqual(falls[0], 1.5e-6)
        self.assertAlmostEqual(rises[1] - rises[0], 2e-6)
        self.assertEqual(len(rises), 20)
        release = [row for row in rows if row[0] == 30e-6]
        self.assertEqual(release, [(30e-6, "0s", "1s")])
        self.assertTrue(all(reset == "0s" for t, _, reset in rows if t < 30e-6))
        self.assertTrue(all(reset == "1s" for t, _, reset in rows if t >= 30e-6))

    def test_one_megahertz_halves_the_period(self):
        rows = self.rows(channel.stimulus(1e-6, 30e-6, 40e-6))
        rises = [t for (t, clock, _), (_, before, _) in zip(rows[1:], rows) if clock == "1s" and before == "0s"]
        self.assertAlmostEqual(rises[0], 0.25e-6)
        self.assertAlmostEqual(rises[1] - rises[0], 1e-6)

    def test_times_rise(self):
        times = [row[0] for row in self.rows(channel.stimulus(2e-6, 30e-6, 100e-6))]
        self.assertEqual(times, sorted(times))

    def test_bad_timing_fails(self):
        for period, release, stop in ((0, 30e-6, 40e-6), (-2e-6, 30e-6, 40e-6), (2e-6, 50e-6, 40e-6)):
            with self.assertRaises(ValueError):
                channel.stimulus(period, release, stop)


if __name__ == "__main__":
    unittest.main()
