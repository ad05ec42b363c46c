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


if __name__ == "__main__":
    unittest.main()
