"""Code error, swing, settling and power of one channel frame, from what the frame deck prints."""
import re

LSB = 0.6 / 128
RESET_WINDOW = (0.615, 0.785)
SWING_TOLERANCE = 0.05
SETTLE_LIMIT = 1e-3
CODE_BITS = 9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = {
    "t0_reset": 1, "t0_signal": 1, "t_valid": 1,
    "vcol_reset": 1, "vcol_signal": 1, "vcol_reset_first": 1, "vcol_signal_first": 1,
    "cm_reset": 1, "cm_signal": 1, "code_bits": CODE_BITS, "logic_level": 1,
    "supply_vdd": 2, "supply_vddh": 2, "supply_vddd": 2, "supply_vref": 2,
}


class MeasurementError(Exception):
    pass


def parse(text):
    """Reads the frame deck's 'name = numbers' lines; every field must be there exactly once."""
    record = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z0-9_]+) = (.*)$", line.strip())
        if not match or match.group(1) not in FIELDS:
            continue
        name, values = match.group(1), match.group(2).split()
        if name in record:
            raise MeasurementError(f"{name} printed twice")
        if len(values) != FIELDS[name] or not all(re.fullmatch(NUMBER, v) for v in values):
            raise MeasurementError(f"{name}: cannot read '{match.group(2)}'")
        record[name] = [float(v) for v in values]
    missing = sorted(set(FIELDS) - set(record))
    if missing:
        raise MeasurementError("missing " + ", ".join(missing))
    return {k: (v[0] if FIELDS[k] == 1 else v) for k, v in record.items()}


def code_of(bits, logic_level):
    """Two's-complement code from the output bit voltages, most significant first."""
    value = 0
    for volts in bits:
        if not (-0.1 * logic_level < volts < 1.1 * logic_level):
            raise MeasurementError(f"code bit at {volts} V is off the logic levels")
        if abs(volts - logic_level / 2) < 0.1 * logic_level:
            raise MeasurementError(f"code bit at {volts} V is between levels")
        value = (value << 1) | (volts > logic_level / 2)
    if value >= 1 << (len(bits) - 1):
        value -= 1 << len(bits)
    return value


def power_uw(record):
    # a source that delivers power carries a negative current in ngspice
    return sum(-volts * amps for volts, amps in
               (record[k] for k in ("supply_vdd", "supply_vddh", "supply_vddd", "supply_vref"))) * 1e6


def frame(record, swing_target):
    """Figures of one frame; 'error_lsb' is left out when a check on the column fails."""
    code = code_of(record["code_bits"], record["logic_level"])
    swing = record["vcol_reset"] - record["vcol_signal"]
    result = {"code": code, "swing_v": swing, "reset_v": record["vcol_reset"],
              "cm_reset_v": record["cm_reset"], "cm_signal_v": record["cm_signal"],
              "ideal_lsb": swing / LSB, "power_uw": power_uw(record), "checks": []}
    if abs(swing - swing_target) > SWING_TOLERANCE * abs(swing_target):
        result["checks"].append(f"swing {swing * 1e3:.1f} mV is not within 5% of {swing_target * 1e3:.0f} mV")
    if not RESET_WINDOW[0] <= record["vcol_reset"] <= RESET_WINDOW[1]:
        result["checks"].append(f"reset level {record['vcol_reset']:.4f} V is outside {RESET_WINDOW}")
    for phase in ("reset", "signal"):
        step = abs(record[f"vcol_{phase}_first"] - record[f"vcol_{phase}"])
        if step > SETTLE_LIMIT:
            result["checks"].append(f"column unsettled in the {phase} window: first cycle {step * 1e3:.2f} mV off")
    if not result["checks"]:
        result["error_lsb"] = code - result["ideal_lsb"]
    return result


def combine(frames):
    """Channel figures from the frames of each level, keyed by percent."""
    figures = {}
    for percent, result in sorted(frames.items()):
        if "error_lsb" in result:
            figures[f"err{percent}_lsb"] = result["error_lsb"]
    errors = [abs(figures[f"err{p}_lsb"]) for p in frames if f"err{p}_lsb" in figures]
    if len(errors) == len(frames):
        figures["maxerr_lsb"] = max(errors)
    figures["power_uw"] = max(result["power_uw"] for result in frames.values())
    return figures
