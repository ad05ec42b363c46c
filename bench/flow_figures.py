"""Violations and worst slacks of the routed beadle_seq, from the flow's reports and our own checks."""
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow_1p08V_125C", "fast_1p32V_m40C")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
DERATE = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
FLOW_ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")

# Global density and 800 um window coverage of the kit's minimal deck. They are judged on the
# chip after its fill, and a block far smaller than the window always breaks them.
CHIP_DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{layer}.j/k" for layer in range(1, 6)]
    + [f"M{layer}Fil.h/k" for layer in range(1, 6)])


class FigureError(Exception):
    pass


def route_violations(report):
    """Counts the entries of the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    expect = "type"
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if expect == "type" and line.startswith("violation type: ") and line[16:].strip():
            count += 1
            expect = "srcs"
        elif expect == "srcs" and re.match(r"^\s+srcs:", line):
            expect = "bbox"
        elif expect == "bbox" and re.match(
                rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$", line):
            expect = "type"
        else:
            raise FigureError(f"DRC report line {number}: expected the {expect} of a violation, got '{line}'")
    if expect != "type":
        raise FigureError("DRC report ends inside a violation")
    return count


def last_route_violations(log):
    """The violation count that the detailed router printed after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError("the detailed route log has no violation count")
    return int(counts[-1])


def antenna_violations(log):
    """Violating nets from one check_antennas run."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FigureError(f"expected one antenna summary, found {len(nets)} net and {len(pins)} pin counts")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FigureError(f"antenna summary disagrees: {nets} nets and {pins} pins")
    return nets


def klayout_violations(lyrdb):
    """KLayout DRC markers as (block rules, chip density rules), from the report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FigureError(f"KLayout DRC report does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FigureError("KLayout DRC report has no categories or items")
    block, density = 0, 0
    for item in items:
        category = item.findtext("category", "").strip("'")
        multiplicity = item.findtext("multiplicity", "1")
        if not category or not multiplicity.isdigit():
            raise FigureError("KLayout DRC item without a rule or a count")
        if category in CHIP_DENSITY_RULES:
            density += int(multiplicity)
        else:
            block += int(multiplicity)
    return block, density


def flow_electrical(metrics):
    """Slew, capacitance and fanout violations that the flow's own finish report counts."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FigureError(f"flow metrics do not parse: {error}") from None
    counts = [values.get(key) if isinstance(values, dict) else None for key in FLOW_ELECTRICAL]
    if any(not isinstance(count, int) or isinstance(count, bool) or count < 0 for count in counts):
        raise FigureError(f"flow metrics lack a count of {', '.join(FLOW_ELECTRICAL)}")
    return sum(counts)


def corner_electrical(log, corner):
    """Slew, capacitance and fanout violators at one corner."""
    total = 0
    for check in ELECTRICAL:
        found = re.findall(rf"^{check}_violations (\S+)$", log, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FigureError(f"{corner}: cannot read the {check} violations from {found}")
        total += int(found[0])
    return total


def corner_slacks(log, corner):
    """Worst setup and hold slack in ns from one corner's STA log, after checking what it loaded."""
    libraries = re.findall(r"^library (\S+)$", log, re.M)
    if not libraries or any(not name.endswith("_" + corner) for name in libraries):
        raise FigureError(f"{corner}: the log loaded {libraries or 'no library'}")

    unit = re.findall(r"^\s*time 1(\w+)$", log, re.M)
    if len(unit) != 1 or unit[0] not in TIME_UNITS:
        raise FigureError(f"{corner}: cannot read the time unit")
    scale = TIME_UNITS[unit[0]]

    derates = re.findall(r"^derate (.*)$", log, re.M)
    if sorted(derates) != sorted(DERATE):
        raise FigureError(f"{corner}: the derate in force is {derates or 'none'}")

    setup_check = re.search(r"^check_setup begin$\n(.*?)^check_setup end$", log, re.M | re.S)
    if not setup_check:
        raise FigureError(f"{corner}: no check_setup section")
    if setup_check.group(1).strip():
        raise FigureError(f"{corner}: check_setup reports {setup_check.group(1).strip().splitlines()[0]}")

    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$((?:\n .+)*)", log, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", log, re.M)
    if not unannotated or not partial:
        raise FigureError(f"{corner}: no parasitic annotation report")
    pins = unannotated.group(2).split()
    if len(pins) != int(unannotated.group(1)):
        raise FigureError(f"{corner}: the unannotated drivers are not listed")
    open_pins = set(re.findall(r"^unconnected driver (\S+)$", log, re.M))
    missing = [pin for pin in pins if pin not in open_pins]
    if missing or int(partial.group(1)):
        raise FigureError(f"{corner}: nets without parasitics at {missing or partial.group(1) + ' partial drivers'}")

    slacks = {}
    for side, check in (("max", "setup"), ("min", "hold")):
        derated = slack_line(log, f"worst slack {side}", corner) * scale
        plain = slack_line(log, f"plain slack {side}", corner) * scale
        if not derated < plain:
            raise FigureError(f"{corner}: the derate left the worst {check} slack at {derated:.4f} against {plain:.4f} without it")
        slacks[side] = derated
    return slacks["max"], slacks["min"]


def slack_line(log, label, corner):
    found = re.findall(rf"^{label} (\S+)$", log, re.M)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise FigureError(f"{corner}: cannot read the {label} from {found}")
    return float(found[0])


def worst(values):
    """The corner with the least slack and that slack, from {corner: slack}."""
    if not values:
        raise FigureError("no corner to compare")
    corner = min(values, key=values.get)
    return corner, values[corner]


def figures(drc_report, route_log, lyrdb, metrics, antenna_log, sta_logs):
    """The three figures; sta_logs maps every corner of CORNERS to its log text."""
    missing = [corner for corner in CORNERS if corner not in sta_logs]
    if missing:
        raise FigureError("no STA log for " + ", ".join(missing))
    drc = route_violations(drc_report)
    if drc != last_route_violations(route_log):
        raise FigureError(f"the DRC report lists {drc} violations, the router's log counts another number")
    block, density = klayout_violations(lyrdb)
    electrical = flow_electrical(metrics)
    setup, hold = {}, {}
    for corner, log in sta_logs.items():
        setup[corner], hold[corner] = corner_slacks(log, corner)
        electrical += corner_electrical(log, corner)
    return {
        "violations": drc + block + antenna_violations(antenna_log) + electrical,
        "chip_density": density,
        "setup_slack_ns": worst(setup)[1],
        "hold_slack_ns": worst(hold)[1],
        "setup_corner": worst(setup)[0],
        "hold_corner": worst(hold)[0],
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--klayout-drc", required=True)
    parser.add_argument("--flow-metrics", required=True)
    parser.add_argument("--antenna-log", required=True)
    parser.add_argument("--sta", action="append", default=[], metavar="CORNER=LOG")
    args = parser.parse_args()
    try:
        sta_logs = {}
        for item in args.sta:
            corner, _, path = item.partition("=")
            sta_logs[corner] = read(path)
        result = figures(read(args.drc_report), read(args.route_log), read(args.klayout_drc),
                         read(args.flow_metrics), read(args.antenna_log), sta_logs)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}, "
          f"{result['chip_density']} chip density markers left to the chip", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
