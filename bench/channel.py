#!/usr/bin/env python3
"""Runs the channel's one-frame decks (by default 10, 50 and 90% of a 400 mV swing) in parallel."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_SWING = 0.4
RELEASE = 30e-6
FRAME_CYCLES = 288


# Simulator settings of the frames (options, longest time step), tried in this order. A frame at the
# fast settings sometimes stops with 'timestep too small' (see the channel note), and such a level is
# run again at the fine settings of the first sign-off runs, and then once more with the time step
# bounded at 10 ns, which changes the step sequence. `make channel-fine` runs the fine settings alone.
SETTINGS = {
    "fast": (".option xtrtol=7 chgtol=1e-15", "50n"),
    "fine": (".option chgtol=1e-16", "50n"),
    "finest": (".option chgtol=1e-16", "10n"),
}
STALL = "Timestep too small"


def stalled(code, log):
    """True when ngspice stopped on a time step collapse, the one failure that finer settings mend."""
    return code != 0 and STALL.lower() in log.lower()


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(title):
    levels = [ROOT / "design/integ_core.spice", ROOT / "design/channel.spice"]
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"]
                     + [f".include {path}" for path in levels]) + "\n"


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def wait(process):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def pixel_levels(base, swings):
    """Column reset level and the floating-diffusion steps that give each target swing."""
    folder = base / "pixel"
    deck = header("Beadle pixel transfer for the channel bench") + f"""
vvdd vdd 0 {{vdd}}
vvpix vpix 0 1.2
vrs rs 0 {{vddd}}
vvref vref 0 0.5
vfd fd 0 1.2
xpixel fd col rs vpix 0 pixel
xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
xrarray col sump vref sumn rb 0 vdd vdd 0 rarray
vsump sump 0 0.45
vsumn sumn 0 0.45
xcolload col ncol 0 colload
rirefn irefn 0 10meg
rirefp vdd irefp 10meg
.control
dc vfd 1.2 0.5 -0.002
wrdata transfer.txt v(col)
rusage time
.endc
.end
"""
    code, _ = wait(run(folder, deck))
    table = folder / "transfer.txt"
    if code != 0 or not table.exists():
        raise SystemExit(f"pixel transfer run failed, see {folder / 'run.log'}")
    points = [tuple(float(v) for v in line.split()[:2]) for line in table.read_text().split("\n") if line.strip()]
    reset = points[0][1]
    steps = {}
    for percent, swing in swings.items():
        target = reset - swing
        for (fd_a, col_a), (fd_b, col_b) in zip(points, points[1:]):
            if col_b <= target <= col_a:
                fd = fd_a + (target - col_a) * (fd_b - fd_a) / (col_b - col_a)
                steps[percent] = 1.2 - fd
                break
        else:
            raise SystemExit(f"the pixel cannot reach a column level of {target:.3f} V")
    return reset, steps


def stimulus(period, release, stop):
    """d_source lines for the logic: clock rising at period/4 + k period, reset released at release."""
    if not (period > 0 and 0 <= release < stop):
        raise ValueError(f"no stimulus for period {period}, release {release}, stop {stop}")
    events = [(release, 1, 1)]
    rise = period / 4
    while rise <= stop:
        events += [(rise, 0, 1), (rise + period / 2, 0, 0)]
        rise += period
    state = [0, 0]
    lines = ["0 0s 0s"]
    for time, which, level in sorted(events):
        state[which] = level
        lines.append(f"{time:.9e} {state[0]}s {state[1]}s")
    return "\n".join(lines) + "\n"


def clock_source(period, stop, high, rise=5e-9, segments=10):
    """PWL lines of the analog clock: edges at period/4 + k period and half a period later, each a
    straight ramp of length rise cut into equal segments. The corners are breakpoints, which keep the
    time steps short where the comparator's clock buffer switches."""
    if not (period > 0 and stop > 0 and high > 0 and 0 < rise < period / 2 and segments >= 1):
        raise ValueError(f"no clock for period {period}, stop {stop}, high {high}, rise {rise}")
    points = [(0.0, 0.0)]
    start = period / 4
    while start <= stop:
        for begin, low_to_high in ((start, True), (start + period / 2, False)):
            for index in range(segments + 1):
                fraction = index / segments
                points.append((begin + fraction * rise, high * (fraction if low_to_high else 1 - fraction)))
        start += period
    pairs = [f"{time:.9e} {volts:.6f}" for time, volts in points]
    lines = ["vclk clk_source 0 pwl("]
    lines += [f"+ {' '.join(pairs[i:i + 6])}" for i in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def parse_levels(text):
    """Target swing in volts for each percentage of a comma-separated list."""
    try:
        percents = [int(item) for item in text.split(",")]
    except ValueError:
        raise ValueError(f"--levels takes whole percentages, not {text!r}") from None
    if len(set(percents)) != len(percents) or not all(0 < percent <= 100 for percent in percents):
        raise ValueError(f"--levels takes distinct percentages from 1 to 100, not {text!r}")
    return {percent: percent / 100 * FULL_SWING for percent in percents}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", type=float, default=500e3)
    parser.add_argument("--levels", default=os.environ.get("BEADLE_LEVELS", "10,50,90"),
                        help="percentages of a 400 mV swing")
    args = parser.parse_args()
    try:
        levels = parse_levels(args.levels)
    except ValueError as error:
        raise SystemExit(str(error))
    period = 1 / args.clock
    base = Path(os.environ["SIGNOFF_DIR"])
    cosim = ROOT / "build/cosim/beadle_cosim.so"
    if not cosim.exists():
        raise SystemExit(f"missing {cosim}: run make cosim")

    reset, steps = pixel_levels(base, levels)
    print(f"pixel_reset_v = {reset:.5f}")

    stop = RELEASE + (FRAME_CYCLES + 3) * period
    frame = (ROOT / "bench/channel_frame.sp").read_text().split("\n", 1)[1]
    chosen = os.environ.get("BEADLE_FRAME_SETTINGS")
    if chosen is not None and chosen not in SETTINGS:
        raise SystemExit(f"BEADLE_FRAME_SETTINGS is {chosen!r}, not one of {', '.join(SETTINGS)}")
    ladder = [chosen] if chosen else list(SETTINGS)

    def launch(percent, settings):
        deck = header(f"Beadle channel frame at {percent}%") + "\n".join([
            f".param period={period:.6e} t_stop={stop:.6e} fd_step={steps[percent]:.6f}",
            f'.model logic d_cosim simulation="{cosim}"',
            SETTINGS[settings][0],
            f".csparam max_step={SETTINGS[settings][1]}",
            frame])
        folder = base / f"level{percent}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stimulus.txt").write_text(stimulus(period, RELEASE, stop))
        (folder / "clock.sp").write_text(clock_source(period, stop, float(os.environ["SIGNOFF_VDDD"])))
        return run(folder, deck)

    outcomes = {percent: (None, "", 0.0, 0) for percent in levels}
    waiting = list(levels)
    for step, settings in enumerate(ladder):
        processes = {percent: launch(percent, settings) for percent in waiting}
        waiting = []
        for percent, process in processes.items():
            code, cpu = wait(process)
            folder = base / f"level{percent}"
            log = (folder / "run.log").read_text(errors="replace")
            outcomes[percent] = (code, log, outcomes[percent][2] + cpu, step + 1)
            if stalled(code, log) and step + 1 < len(ladder):
                (folder / "run.log").rename(folder / f"run_{settings}.log")
                print(f"# level {percent}%: stopped at the {settings} settings, run again at the {ladder[step + 1]} ones")
                waiting.append(percent)
        if not waiting:
            break

    frames, failed = {}, []
    for percent, (code, log, cpu, runs) in outcomes.items():
        print(f"cpu{percent}_s = {cpu:.1f}")
        print(f"runs{percent} = {runs}")
        if code != 0:
            failed.append(f"level {percent}%: ngspice exit {code}")
            continue
        try:
            frames[percent] = channel_figures.frame(channel_figures.parse(log), levels[percent])
        except channel_figures.MeasurementError as error:
            failed.append(f"level {percent}%: {error}")
            continue
        result = frames[percent]
        print(f"code{percent} = {result['code']}")
        print(f"ideal{percent}_lsb = {result['ideal_lsb']:.3f}")
        print(f"swing{percent}_mv = {result['swing_v'] * 1e3:.2f}")
        print(f"reset{percent}_v = {result['reset_v']:.4f}")
        print(f"cm_reset{percent}_v = {result['cm_reset_v']:.4f}")
        print(f"cm_signal{percent}_v = {result['cm_signal_v']:.4f}")
        for check in result["checks"]:
            print(f"# level {percent}%: no code error printed, {check}")
    if failed:
        for line in failed:
            print(f"# {line}", file=sys.stderr)
        return 1

    for name, value in channel_figures.combine(frames).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
