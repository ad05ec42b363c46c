"""Full scale, offset and model parameters of one mismatch sample, from what the columns decks write."""
import math
import re

LSB = 0.6 / 128
FULL_SCALE = 0.6
# change of the integrator state (outn - outp) for one count: 2 (I_n + I_p) T / Cint = 25 mV
STATE_STEP = 2 * 25e-9 * 2e-6 / 4e-12
OTA_SETTLE = 2e-6
SAME_BIAS = 1e-5

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasurementError(Exception):
    pass


def read_table(text, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError("empty table")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError("table lacks " + ", ".join(missing))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasurementError(f"cannot read table line {number}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasurementError("table has no data")
    return {name: [row[names.index(name)] for row in rows] for name in columns}


STATIC_COLUMNS = ["v(vinp)", "v(vinn)", "v(sump)", "v(sumn)", "i(vsump)", "i(vsumn)",
                  "v(rb)", "i(vrarray)", "v(vref)", "i(virefn)", "i(virefp)"]


def static(table):
    """DAC unit currents, Rin of each side and Rb from two DC points of the static deck.

    The first point has the inputs at the summing-node level and d = 1, so sump carries the NMOS
    unit and sumn the PMOS unit. The second raises both inputs, and the change of the summing-node
    currents is the Rin current alone.
    """
    if len(table["v(vinp)"]) != 2:
        raise MeasurementError("the static deck must give exactly two DC points")
    result = {}
    for side, unit in (("p", "in"), ("n", "ip")):
        drop = [table[f"v(vin{side})"][k] - table[f"v(sum{side})"][k] for k in range(2)]
        current = table[f"i(vsum{side})"]
        if current[1] == current[0]:
            raise MeasurementError(f"no Rin current change on side {side}")
        resistance = (drop[1] - drop[0]) / (current[1] - current[0])
        if not resistance > 0:
            raise MeasurementError(f"Rin of side {side} reads {resistance} Ohm")
        result[f"rin_{side}"] = resistance
        # the source on sump takes what the NMOS unit leaves, the one on sumn what the PMOS unit gives
        unit_current = current[0] - drop[0] / resistance
        result[unit] = -unit_current if side == "p" else unit_current
    # both probes carry the reference current from the bias towards the DAC
    result["irefn"] = table["i(virefn)"][0]
    result["irefp"] = table["i(virefp)"][0]
    result.update(bias(table, 0))
    return result


def bias(table, row):
    """Rb current, Rb and the amplifier's offset (v(rb) - v(vref)) at one row of a table."""
    current = table["i(vrarray)"][row]
    if not current > 0:
        raise MeasurementError(f"Rb current reads {current} A")
    return {"ib": current, "rb": table["v(rb)"][row] / current,
            "vrb_offset": table["v(rb)"][row] - table["v(vref)"][row]}


def same_bias(records):
    """Every deck of a sample must see the same Rb current, or they did not draw the same bias."""
    reference = records[0]["ib"]
    for record in records[1:]:
        if abs(record["ib"] - reference) > SAME_BIAS * reference:
            raise MeasurementError(f"Rb current {record['ib']} A differs from {reference} A: "
                                   "the decks of this sample drew different mismatch")


def crossings(time, value, level):
    """Times at which value rises through level, interpolated between points."""
    found = []
    for k in range(1, len(time)):
        if value[k - 1] < level <= value[k]:
            fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def segment_integral(time, value, start, stop):
    """Integral of the piecewise-linear waveform from start to stop."""
    def at(moment):
        for k in range(1, len(time)):
            if time[k] >= moment:
                fraction = (moment - time[k - 1]) / (time[k] - time[k - 1])
                return value[k - 1] + fraction * (value[k] - value[k - 1])
        raise MeasurementError("time outside the waveform")
    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, at(stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def cycle_average(time, value, clock, level, start):
    """Average of value over the whole clock periods after start (rising edges through level)."""
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasurementError("time does not increase")
    edges = [t for t in crossings(time, clock, level) if t >= start]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising edges after {start} s: the OTA did not oscillate")
    return segment_integral(time, value, edges[0], edges[-1]) / (edges[-1] - edges[0])


DECISION = re.compile(rf"^decision (\d+) ({NUMBER.pattern}) ({NUMBER.pattern}) ({NUMBER.pattern})$")


def decisions(text):
    """The comparator deck's 'decision k x level supply' lines, as (x, d)."""
    found = []
    for line in text.splitlines():
        match = DECISION.match(line.strip())
        if not match:
            continue
        index, applied, level, supply = int(match.group(1)), *map(float, match.group(2, 3, 4))
        if index != len(found):
            raise MeasurementError(f"decision {index} out of order")
        if level > 0.9 * supply:
            found.append((applied, 1))
        elif level < 0.1 * supply:
            found.append((applied, 0))
        else:
            raise MeasurementError(f"decision {index}: d at {level} V is between levels")
    if not found:
        raise MeasurementError("no comparator decisions")
    return found


def threshold(found, resolution=1e-4):
    """Input at which d turns from 0 to 1, between the highest x giving 0 and the lowest giving 1."""
    zeros = [x for x, d in found if d == 0]
    ones = [x for x, d in found if d == 1]
    if not zeros or not ones:
        raise MeasurementError("the threshold lies outside the search range")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise MeasurementError(f"d = 0 at {low} V but d = 1 at {high} V: the decisions disagree")
    if high - low > resolution:
        raise MeasurementError(f"the search ended {high - low} V wide")
    return (low + high) / 2


def sample_figures(parts, ota_offset, comp_offset):
    """Figures of one sample.

    ota_offset is the OTA's inp - inn in the follower. In the integrator inp is sumn, so the
    summing nodes settle at v(sump) - v(sumn) = -ota_offset. comp_offset is the comparator's
    inp - inn at its threshold, and in the channel inp is outn.
    """
    full_scale = (parts["in"] + parts["ip"]) * (parts["rin_p"] + parts["rin_n"])
    summing = -ota_offset
    # a column-referred offset plus the shift of the final integrator state
    column = summing + (parts["in"] - parts["ip"]) * (parts["rin_p"] - parts["rin_n"]) / 2
    state = summing + comp_offset
    figures = {
        "fullscale_err_pct": 100 * (full_scale / FULL_SCALE - 1),
        "offset_raw_lsb": -column / LSB - state / STATE_STEP,
        "dac_in_na": parts["in"] * 1e9,
        "dac_ip_na": parts["ip"] * 1e9,
        "rinp_rb": parts["rin_p"] / parts["rb"],
        "rinn_rb": parts["rin_n"] / parts["rb"],
        "ib_na": parts["ib"] * 1e9,
        "irefn_na": parts["irefn"] * 1e9,
        "irefp_na": parts["irefp"] * 1e9,
        "vrb_offset_mv": parts["vrb_offset"] * 1e3,
        "ota_offset_mv": ota_offset * 1e3,
        "comp_offset_mv": comp_offset * 1e3,
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError("a figure is not finite")
    return figures
