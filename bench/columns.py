#!/usr/bin/env python3
"""Runs the three decks of one mismatch sample in turn and prints the column's figures."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import columns_figures as figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("static", "ota", "comp")


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(name):
    title, body = (ROOT / f"bench/columns_{name}.sp").read_text().split("\n", 1)
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      (ROOT / "bench/columns_front.sp").read_text(),
                      body])


def simulate(folder, name):
    """Runs one deck in its own folder and returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck(name))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise figures.MeasurementError(f"ngspice failed on the {name} deck, see {folder / 'run.log'}")
    return usage.ru_utime + usage.ru_stime


def read(path, columns):
    if not path.exists():
        raise figures.MeasurementError(f"missing {path}")
    return figures.read_table(path.read_text(), columns)


def measure(base):
    cpu = sum(simulate(base / name, name) for name in DECKS)
    supply = float(os.environ["SIGNOFF_VDD"])
    bias_columns = ["v(rb)", "i(vrarray)", "v(vref)"]

    parts = figures.static(read(base / "static/static.txt", figures.STATIC_COLUMNS))
    ota = read(base / "ota/ota.txt", ["time", "v(outn)-v(outp)", "v(xota.q)"])
    ota_offset = figures.cycle_average(ota["time"], ota["v(outn)-v(outp)"], ota["v(xota.q)"],
                                       supply / 2, figures.OTA_SETTLE)
    comp_offset = figures.threshold(figures.decisions((base / "comp/run.log").read_text(errors="replace")))
    figures.same_bias([parts,
                       figures.bias(read(base / "ota/ota_bias.txt", bias_columns), 0),
                       figures.bias(read(base / "comp/comp_bias.txt", bias_columns), 0)])
    result = figures.sample_figures(parts, ota_offset, comp_offset)
    result["cpu_s"] = cpu
    return result


def main():
    try:
        result = measure(Path(os.environ["SIGNOFF_DIR"]))
    except figures.MeasurementError as error:
        print(f"# {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
