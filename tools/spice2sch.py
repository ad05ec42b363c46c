#!/usr/bin/env python3
"""Types out an xschem schematic of a leaf cell from its hand-written SPICE subcircuit.

Each device becomes a kit symbol with a net label on every pin, and the comment above the
device line is placed beside it, so the schematic carries the reasons for the sizes.
"""
import re
import sys
from pathlib import Path

KIT = "sg13g2_pr"
# pin offsets of the symbols, in the order of the SPICE node list
PINS = {
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_lv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rhigh": [("P", 0, -30), ("M", 0, 30)],
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "capa": [("p", 0, -30), ("m", 0, 30)],
}
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 260


class FormatError(Exception):
    pass


def parse(text):
    """Returns (name, ports, devices); each device is (kind, name, nodes, params, comment)."""
    subckt = None
    devices = []
    comment = []
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            comment = []
            continue
        if line.startswith("*"):
            comment.append(line.lstrip("* ").strip())
            continue
        if line.startswith("+"):
            raise FormatError(f"line {number}: continuation lines are not allowed")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt:
                raise FormatError(f"line {number}: a second .subckt")
            subckt = (words[1], words[2:])
        elif head == ".ends":
            ended = True
        elif subckt is None or ended:
            raise FormatError(f"line {number}: device outside the subcircuit")
        elif head.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1]
            nodes = plain[:-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 4:
                devices.append((model, words[0][1:], nodes, params, " ".join(comment)))
            elif model == "rhigh" and len(nodes) == 3:
                params["body"] = nodes[2]
                devices.append((model, words[0][1:], nodes[:2], params, " ".join(comment)))
            elif model == "cap_cmim" and len(nodes) == 2:
                devices.append((model, words[0][1:], nodes, params, " ".join(comment)))
            else:
                raise FormatError(f"line {number}: unknown device '{line}'")
            if params.get("m", "1") != "1":
                raise FormatError(f"line {number}: m other than 1")
        elif head.startswith("c") and len(words) == 4:
            devices.append(("capa", words[0], words[1:3], {"value": words[3]}, " ".join(comment)))
        else:
            raise FormatError(f"line {number}: not a leaf device line '{line}'")
        comment = []
    if subckt is None or not ended:
        raise FormatError("no complete .subckt")
    return subckt[0], subckt[1], devices


def symbol_line(kind, name, params, x, y):
    if kind == "capa":
        attributes = f"name={name}\nvalue={params['value']}\nm=1"
        return f"C {{capa.sym}} {x} {y} 0 0 {{{attributes}}}"
    keys = {"sg13_lv_nmos": ["w", "l", "ng", "m"], "sg13_lv_pmos": ["w", "l", "ng", "m"],
            "rhigh": ["w", "l", "m", "b", "body"], "cap_cmim": ["w", "l", "m"]}[kind]
    fields = [f"name={name}"] + [f"{k}={params[k]}" for k in keys if k in params]
    fields += [f"model={kind}", "spiceprefix=X"]
    return f"C {{{KIT}/{kind}.sym}} {x} {y} 0 0 {{" + "\n".join(fields) + "}"


def schematic(text):
    cell, ports, devices = parse(text)
    out = ["v {xschem version=3.4.5 file_version=1.2}",
           f"G {{}}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{cell}: typed out by tools/spice2sch.py from design/{cell}.spice; edit that file}} "
           f"0 -160 0 0 0.4 0.4 {{}}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}")
    for index, (kind, name, nodes, params, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        out.append(symbol_line(kind, name, params, x, y))
        for (_, px, py), node in zip(PINS[kind], nodes):
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=l_{name}_{px}_{py} lab={node}}}")
        if comment:
            safe = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{safe}}} {x + 40} {y - 75} 0 0 0.18 0.18 {{}}")
    return cell, "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: spice2sch.py CELL.spice OUT.sch\n")
        return 2
    try:
        cell, text = schematic(Path(argv[1]).read_text())
    except (FormatError, OSError) as error:
        sys.stderr.write(f"spice2sch: {argv[1]}: {error}\n")
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
