#!/usr/bin/env python3
"""Writes the frame-log cases of the channel measurement's tests (the frame_*.log files here)."""
from pathlib import Path


def bits(code, level=1.2):
    value = code & 0x1FF
    return " ".join(f"{level if (value >> (8 - i)) & 1 else 0.0:.4f}" for i in range(9))


def log(code, reset=0.68, signal=0.32, reset_first=None, signal_first=None, drop=None):
    rows = {
        "t0_reset": "6.8e-05", "t0_signal": "3.32e-04", "t_valid": "5.96e-04",
        "vcol_reset": f"{reset}", "vcol_signal": f"{signal}",
        "vcol_reset_first": f"{reset if reset_first is None else reset_first}",
        "vcol_signal_first": f"{signal if signal_first is None else signal_first}",
        "cm_reset": "0.452", "cm_signal": "0.447",
        "code_bits": bits(code), "logic_level": "1.2",
        "supply_vdd": "0.9 -5.0e-07", "supply_vddh": "1.2 -1.0e-07",
        "supply_vddd": "1.2 -1.0e-08", "supply_vref": "0.5 2.0e-08",
    }
    lines = ["Circuit: beadle channel frame", "Note: a line ngspice prints"]
    lines += [f"{key} = {value}" for key, value in rows.items() if key != drop]
    return "\n".join(lines) + "\n"


CASES = {
    "frame_90_known.log": log(77),
    "frame_negative.log": log(-3, reset=0.66, signal=0.674),
    "frame_clipped.log": log(64, reset=0.58, signal=0.28),
    "frame_unsettled.log": log(77, signal_first=0.3232),
    "frame_reset_low.log": log(77, reset=0.60, signal=0.24),
    "frame_missing.log": log(77, drop="vcol_signal"),
    "frame_garbled.log": log(77).replace("vcol_reset = 0.68", "vcol_reset = 0.68V?"),
    "frame_twice.log": log(77) + "vcol_reset = 0.70\n",
}

if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    for name, text in CASES.items():
        (here / name).write_text(text)
