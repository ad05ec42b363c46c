#!/usr/bin/env python3
"""The project's test command: unit tests of the measurement code, then sign-off of each configuration."""
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402


def unit_tests():
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), top_level_dir=str(ROOT))
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    return result.testsRun - failed, failed


def signoff(config):
    print(f"== signoff run {config}", flush=True)
    process = subprocess.run(["signoff", "run", str(config)], cwd=ROOT, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(process.stdout, flush=True)
    spec = ROOT / "build/signoff" / config.stem / "spec"
    if spec.is_dir():
        print(f"== analysis seconds (elapsed, not CPU) of the ngspice runs of {config}")
        print(cpu_table.render(*cpu_table.collect(spec)), flush=True)
    else:
        print(f"== no run folder {spec.relative_to(ROOT)}, so no table of analysis seconds")
    return accepted(process.returncode, process.stdout)


def accepted(returncode, output):
    """A run counts as passed when it exits 0 and its last line is a PASS or OPEN verdict."""
    lines = output.strip().splitlines()
    verdict = lines[-1] if lines else ""
    return returncode == 0 and re.match(r"SIGNOFF (PASS|OPEN)( |$)", verdict) is not None


def main():
    passed, failed = unit_tests()
    configs = sorted(p.relative_to(ROOT) for p in (ROOT / "signoff").glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    for config in configs:
        if signoff(config):
            passed += 1
        else:
            failed += 1
    print("== open items (signoff/pending)")
    print((ROOT / "signoff/pending").read_text())
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
