import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_tests  # noqa: E402

OPEN = "N/A   faults       no [[fault]] is listed for this run\n" \
       "SIGNOFF OPEN beadle (not signed off): 1 passed; open: spec; not applicable: logic\n"


class VerdictTest(unittest.TestCase):
    def test_open_with_summary_passes(self):
        self.assertTrue(run_tests.accepted(0, OPEN))

    def test_bare_pass_passes(self):
        self.assertTrue(run_tests.accepted(0, "SIGNOFF PASS\n"))

    def test_fail_fails(self):
        self.assertFalse(run_tests.accepted(1, "SIGNOFF FAIL beadle (not signed off): 0 passed; failed: spec\n"))

    def test_partial_fails(self):
        self.assertFalse(run_tests.accepted(0, "SIGNOFF PARTIAL beadle: --only left checks out\n"))

    def test_open_with_nonzero_exit_fails(self):
        self.assertFalse(run_tests.accepted(1, OPEN))

    def test_verdict_not_last_fails(self):
        self.assertFalse(run_tests.accepted(0, OPEN + "Traceback (most recent call last):\n"))

    def test_empty_or_garbled_fails(self):
        self.assertFalse(run_tests.accepted(0, ""))
        self.assertFalse(run_tests.accepted(0, "SIGNOFF OPENED\n"))


if __name__ == "__main__":
    unittest.main()
