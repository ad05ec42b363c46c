import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402


def log(seconds):
    return f"Circuit: a bench\nsettle_us = 17.9\nTotal analysis time (seconds) = {seconds}\n"


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = Path(self.folder.name)
        runs = {
            "channel/tt/level10": log(100.5), "channel/tt/level90": log(300.25),
            "channel/tt/pixel": log(0.25), "channel/ff_hot/level10": log(80),
            "channel/ff_hot/level50": log(20.5),
            "ota_step/tt": log(20), "ota_step/ss_cold": log(31),
        }
        for path, text in runs.items():
            (self.spec / path).mkdir(parents=True)
            (self.spec / path / "run.log").write_text(text)
        # a level stopped at the fast settings and run again keeps both logs
        (self.spec / "channel/ff_hot/level50/run_fast.log").write_text(log(7))

    def tearDown(self):
        self.folder.cleanup()

    def test_levels_of_a_command_bench_add_up(self):
        table, missing = cpu_table.collect(self.spec)
        self.assertEqual(missing, [])
        self.assertAlmostEqual(table["channel"]["tt"], 401.0)
        self.assertAlmostEqual(table["channel"]["ff_hot"], 100.5 + 7.0)
        self.assertEqual(table["ota_step"], {"tt": 20.0, "ss_cold": 31.0})

    def test_grand_total(self):
        text = cpu_table.render(*cpu_table.collect(self.spec))
        self.assertTrue(text.splitlines()[-1].endswith("559.5"))
        self.assertIn("ota_step", text)

    def test_log_without_time_is_listed(self):
        (self.spec / "ota_step/ff_hot").mkdir()
        (self.spec / "ota_step/ff_hot/run.log").write_text("Circuit: a bench\nsettle_us = 17.9\n")
        table, missing = cpu_table.collect(self.spec)
        self.assertEqual(len(missing), 1)
        self.assertIn("ota_step/ff_hot/run.log", missing[0])
        text = cpu_table.render(table, missing)
        self.assertIn("no analysis time in ota_step/ff_hot", text)
        self.assertIsNone(table["ota_step"]["ff_hot"])
        ota = next(line for line in text.splitlines() if line.startswith("ota_step"))
        self.assertIn("n/a", ota)
        self.assertTrue(ota.endswith("51.0"))

    def test_point_with_one_timed_log_keeps_its_time(self):
        (self.spec / "channel/ff_hot/level90").mkdir()
        (self.spec / "channel/ff_hot/level90/run.log").write_text("stopped early\n")
        table, missing = cpu_table.collect(self.spec)
        self.assertAlmostEqual(table["channel"]["ff_hot"], 107.5)
        self.assertEqual(len(missing), 1)


class OneLog(unittest.TestCase):
    def test_last_line_counts(self):
        text = log(1.5) + "Total analysis time (seconds) = 7.25\n"
        self.assertEqual(cpu_table.analysis_seconds(text), 7.25)

    def test_missing_or_garbled_line_fails(self):
        for text in ("", "Total analysis time (seconds) = soon\n", "Total elapsed time (seconds) = 3.1\n"):
            with self.assertRaises(cpu_table.MissingTime):
                cpu_table.analysis_seconds(text)


if __name__ == "__main__":
    unittest.main()
