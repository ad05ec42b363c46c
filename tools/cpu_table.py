#!/usr/bin/env python3
"""Analysis seconds of every bench at every corner of a sign-off run, from the ngspice logs it leaves.

ngspice's 'Total analysis time' is elapsed time, not CPU time, so on a loaded machine it overstates
the CPU that a run took. The true CPU total of CI is the `times` line that .ci/run prints."""
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class MissingTime(Exception):
    pass


def analysis_seconds(text):
    """Elapsed analysis seconds of one ngspice run, from the line that 'rusage time' prints last."""
    found = ANALYSIS.findall(text)
    if not found:
        raise MissingTime("no 'Total analysis time' line")
    try:
        return float(found[-1])
    except ValueError:
        raise MissingTime(f"cannot read '{found[-1]}'") from None


def collect(spec_folder):
    """{bench: {point: seconds}} over every run*.log below spec/BENCH/POINT (a frame run again after a
    stall keeps its first log as run_SETTINGS.log), and the logs without a time."""
    table, missing = {}, []
    for point in sorted(path for path in Path(spec_folder).glob("*/*") if path.is_dir()):
        logs = sorted(point.rglob("run*.log"))
        if not logs:
            continue
        total, timed = 0.0, 0
        for log in logs:
            try:
                total += analysis_seconds(log.read_text(errors="replace"))
                timed += 1
            except MissingTime as error:
                missing.append(f"{log.relative_to(spec_folder)}: {error}")
        # a point none of whose logs has a time is shown as n/a, never as zero
        table.setdefault(point.parent.name, {})[point.name] = total if timed else None
    return table, missing


def cell(row, point, width):
    if point not in row:
        return f"{'':>{width + 2}}"
    if row[point] is None:
        return f"{'n/a':>{width + 2}}"
    return f"{row[point]:>{width + 2}.1f}"


def render(table, missing):
    """A text table, a bench a row and a point a column, with row and grand totals."""
    points = sorted({point for row in table.values() for point in row})
    width = max([len(point) for point in points] + [8])
    header = f"{'bench':<16}" + "".join(f"{point:>{width + 2}}" for point in points) + f"{'sum':>10}"
    lines = [header]
    grand = 0.0
    for bench in sorted(table):
        row = table[bench]
        cells = "".join(cell(row, point, width) for point in points)
        known = sum(value for value in row.values() if value is not None)
        lines.append(f"{bench:<16}{cells}{known:>10.1f}")
        grand += known
    lines.append(f"{'total':<16}{'':>{(width + 2) * len(points)}}{grand:>10.1f}")
    lines += [f"no analysis time in {entry}" for entry in missing]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"no run folder {folder}", file=sys.stderr)
        return 1
    print(render(*collect(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
