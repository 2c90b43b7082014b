#!/usr/bin/env python3
"""THD of the MAHSI model at 70 % of full scale, with the output path's nonlinearity from transistor sweeps."""

import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, solve3  # noqa: E402
from model_bench import FULL_SCALE, RANGES, compile_model, run_model  # noqa: E402

FCLK = {"high": 2e6, "low": 250e3}
CODE = 32
SWING = 0.70
CYCLES = 7
COUNT = 1024
SETTLE = 64
HARMONICS = (2, 3, 4, 5)


# Output path sweep

def read_sweep(path):
    """Levels (in full scales) and outputs (A) of each range from the deck's sweep record."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read sweep record {path}: {err}")
    sweep = {rng: ([], []) for rng in RANGES}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in sweep:
            raise MeasureError(f"{os.path.basename(path)} line {number} is not 'range level output': {line!r}")
        try:
            level, output = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{os.path.basename(path)} line {number} is not numeric: {line!r}")
        if not (math.isfinite(level) and math.isfinite(output)):
            raise MeasureError(f"{os.path.basename(path)} line {number} is not finite")
        sweep[fields[0]][0].append(level)
        sweep[fields[0]][1].append(output)
    for rng, (levels, _) in sweep.items():
        if len(levels) < 5:
            raise MeasureError(f"{os.path.basename(path)} has {len(levels)} {rng}-range levels, the cubic fit needs 5")
    return sweep


def fit_cubic(levels, values):
    """Least-squares b0 + b1 u + b2 u^2 + b3 u^3 through (u, value) pairs."""
    rows = [[u ** power for power in range(4)] for u in levels]
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(4)] for i in range(4)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(4)]
    try:
        return solve3(matrix, vector)
    except MeasureError:
        raise MeasureError("the cubic fit is singular: the levels do not spread")


def nonlinearity(levels, outputs, full_scale):
    """Gain error and the coefficients of u^2 and u^3 against the linear term, u in full scales."""
    offset, linear, square, cube = fit_cubic(levels, [value / full_scale for value in outputs])
    if linear <= 0:
        raise MeasureError("the output path does not rise with its level")
    return linear - 1.0, square / linear, cube / linear


# Sine through the model

def sine_inputs(code, full_scale, total):
    """Input of every period, a sine whose output swings SWING of full scale around half of it."""
    fraction = code / 64.0
    omega = 2 * math.pi * CYCLES / COUNT
    response = abs(1.0 / (1.0 - (1.0 - fraction) * cmath.exp(-1j * omega)))
    amplitude = SWING / 2 * full_scale / response
    return [0.5 * full_scale * fraction + amplitude * math.sin(omega * n) for n in range(total)]


def thd_dbc(samples, cycles=CYCLES):
    """Harmonics 2 to 5 against the fundamental of a record holding exactly `cycles` periods."""
    count = len(samples)
    if count < 2 * cycles * max(HARMONICS) + 1:
        raise MeasureError(f"{count} samples are too few for harmonic {max(HARMONICS)} of {cycles} cycles")

    def power(harmonic):
        term = sum(value * cmath.exp(-2j * math.pi * harmonic * cycles * n / count) for n, value in enumerate(samples))
        return abs(term) ** 2

    fundamental = power(1)
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    distortion = sum(power(harmonic) for harmonic in HARMONICS)
    if distortion <= 0:
        return -300.0
    return 10 * math.log10(distortion / fundamental)


def swing_fs(samples, full_scale, cycles=CYCLES):
    count = len(samples)
    term = sum(value * cmath.exp(-2j * math.pi * cycles * n / count) for n, value in enumerate(samples))
    return 4 * abs(term) / count / full_scale


def stimulus_text(rng, inputs):
    period_ns = 1e9 / FCLK[rng]
    events = [(0.0, "period", period_ns), (0.0, "range", 1 if rng == "high" else 0), (0.0, "code", CODE),
              (0.0, "start", 1), (period_ns + 1.0, "en", 1)]
    events += [(k * period_ns + 5.0, "input", value) for k, value in enumerate(inputs)]
    events += [((k + 0.48) * period_ns, "sample", 0) for k in range(len(inputs))]
    events.sort(key=lambda event: event[0])
    return "".join(f"{time:.3f} {kind} {value:.9e}\n" for time, kind, value in events)


def bench(folder):
    print("distortion: fitting the output path sweep", flush=True)
    sweep = read_sweep(os.path.join(folder, "distortion_output.txt"))
    lines = ["# MAHSI model parameters: output path nonlinearity from the distortion sweep"]
    for rng in RANGES:
        gain_error, square, cube = nonlinearity(*sweep[rng], FULL_SCALE[rng])
        print(f"distortion: {rng} range, gain error {100 * gain_error:.4f} %, u^2 {square:.3e}, u^3 {cube:.3e}",
              flush=True)
        lines += [f"gain_error_{rng} {gain_error:.9e}", f"nonlinearity_2_{rng} {square:.9e}",
                  f"nonlinearity_3_{rng} {cube:.9e}"]
    parameter_file = os.path.join(folder, "distortion_params.txt")
    with open(parameter_file, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print("distortion: compiling the model in Icarus", flush=True)
    vvp = compile_model(folder)
    figures = {}
    total = SETTLE + COUNT
    for rng in RANGES:
        inputs = sine_inputs(CODE, FULL_SCALE[rng], total)
        samples, seconds = run_model(vvp, folder, f"distortion_run_{rng}", stimulus_text(rng, inputs), parameter_file)
        if len(samples["iout"]) != total:
            raise MeasureError(f"the {rng}-range model run gave {len(samples['iout'])} samples, not {total}")
        record = samples["iout"][SETTLE:]
        print(f"distortion: {rng} range, model run {seconds:.2f} s of CPU", flush=True)
        figures[f"swing_{rng}_fs"] = swing_fs(record, FULL_SCALE[rng])
        figures[f"thd_{rng}_dbc"] = thd_dbc(record)
    figures["thd_dbc"] = max(figures[f"thd_{rng}_dbc"] for rng in RANGES)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the run folder with the sweep record")
    args = parser.parse_args(argv)
    try:
        figures = bench(args.dir)
    except MeasureError as err:
        print(f"distortion_bench: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"distortion_bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
