import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
LINES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LOCKIN_BENCHES = {"top_78k": 78.125e3, "top_250k": 250e3, "top_1m25": 1.25e6}
CODES = range(32)


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_lines(path):
    if not path.is_file():
        raise InputError(f"no file {path}")
    return path.read_text().splitlines()


def printed_figures(path):
    figures = {}
    for line in read_lines(path):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


# MODEL SWEEP
def read_sweep(path):
    lines = read_lines(path)
    if not lines or lines[0].split() != ["freq_hz", "mag_err_db", "phase_err_deg"]:
        raise InputError(f"{path}: first line is not 'freq_hz mag_err_db phase_err_deg'")
    points, failures = [], []
    for row, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {row}"
        if len(fields) >= 2 and fields[1] == "failed":
            failures.append((number(fields[0], where), " ".join(fields[2:])))
        elif len(fields) == 3:
            points.append(tuple(number(field, where) for field in fields))
        else:
            raise InputError(f"{where}: cannot read '{line}'")
    if not points:
        raise InputError(f"{path}: no model point")
    return sorted(points), failures


def transistor_point(spec, bench, corner):
    path = spec / bench / corner / "post.log"
    figures = printed_figures(path)
    values = []
    for name in ("mag_err_db", "phase_err_deg"):
        if name not in figures:
            raise InputError(f"{path}: no {name}")
        values.append(number(figures[name], f"{path} {name}"))
    return values


def frequency_text(hertz):
    return f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz"


def lockin(arguments):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    skipped = []
    for corner in arguments.corners:
        points, failures = read_sweep(arguments.sweep / f"{corner}.txt")
        skipped += [(corner, hertz, reason) for hertz, reason in failures]
        hertz = [point[0] for point in points]
        colour = COLOURS.get(corner)
        magnitude.plot(hertz, [point[1] for point in points], color=colour, label=f"{corner} model")
        phase.plot(hertz, [point[2] for point in points], color=colour)
        for bench, frequency in LOCKIN_BENCHES.items():
            mag_err, phase_err = transistor_point(arguments.spec, bench, corner)
            magnitude.plot(frequency, mag_err, "o", color=colour, markersize=4)
            phase.plot(frequency, phase_err, "o", color=colour, markersize=4)
            print(f"{corner} {bench}: mag_err_db = {mag_err:.3f}, phase_err_deg = {phase_err:.2f}")

    magnitude.plot([], [], "o", color="grey", markersize=4, label="transistors")
    magnitude.set_ylabel("magnitude error (dB)")
    phase.set_ylabel("phase error (deg)")
    phase.set_xlabel("signal frequency (Hz)")
    phase.set_xscale("log")
    phase.set_xlim(10e3, 2e6)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, ncol=2)
    if skipped:
        text = "model failed at " + ", ".join(f"{frequency_text(hertz)} ({corner})" for corner, hertz, _ in skipped)
        figure.text(0.01, 0.01, text, fontsize=6)
        for corner, hertz, reason in skipped:
            print(f"{corner}: model failed at {hertz:g} Hz: {reason}")
    figure.tight_layout(rect=(0, 0.03 if skipped else 0, 1, 1))
    figure.savefig(arguments.out)


# GAIN AGAINST TRIM CODE
def read_gains(path):
    figures = printed_figures(path)
    gains = []
    for code in CODES:
        name = f"gain_code_{code}"
        if name not in figures:
            raise InputError(f"{path}: no {name}")
        gains.append(number(figures[name], f"{path} {name}"))
    return gains


def trim(arguments):
    figure, (gain_axes, step_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    for corner in arguments.corners:
        gains = read_gains(arguments.runs / corner / "spec" / "trim_codes" / corner / "run.log")
        steps = [(gains[code + 1] / gains[code] - 1) * 100 for code in CODES[:-1]]
        if min(steps) <= 0:
            raise InputError(f"{corner}: the gain falls from one code to the next")
        style = dict(color=COLOURS.get(corner), linestyle=LINES.get(corner), linewidth=1)
        gain_axes.plot(list(CODES), gains, label=corner, **style)
        step_axes.plot([code + 0.5 for code in CODES[:-1]], steps, **style)
        print(f"{corner}: gain {gains[0]:.4f} at code 0, {gains[16]:.4f} at code 16, {gains[31]:.4f} at code 31, "
              f"step {min(steps):.4f} to {max(steps):.4f} %, largest from code {steps.index(max(steps))}")
    gain_axes.axhline(40, color="grey", linewidth=0.8, linestyle="--")
    gain_axes.set_ylabel("static gain")
    step_axes.set_ylabel("step to next (%)")
    step_axes.set_xlabel("trim code")
    step_axes.set_xlim(0, 31)
    for axes in (gain_axes, step_axes):
        axes.grid(True, linewidth=0.3)
    gain_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)


def main():
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="plot", required=True)
    lockin_parser = commands.add_parser("lockin")
    lockin_parser.add_argument("--sweep", type=Path, required=True, help="folder of the model's CORNER.txt")
    lockin_parser.add_argument("--spec", type=Path, required=True, help="spec folder of a signoff run")
    lockin_parser.add_argument("--out", type=Path, required=True)
    lockin_parser.add_argument("--corners", nargs="+", default=CORNERS)
    trim_parser = commands.add_parser("trim")
    trim_parser.add_argument("--runs", type=Path, required=True, help="folder of the trim_codes runs")
    trim_parser.add_argument("--out", type=Path, required=True)
    trim_parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args()
    try:
        {"lockin": lockin, "trim": trim}[arguments.plot](arguments)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
