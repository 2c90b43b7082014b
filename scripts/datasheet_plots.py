#!/usr/bin/env python3
"""Datasheet plots from the records of a sign-off run at tt."""

import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, deck_params, read_record, value_at  # noqa: E402
from model_bench import step_inputs, step_window  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RANGES = ("high", "low")
FULL_SCALE = {"high": 32e-6, "low": 4e-6}
CLOCK = {"high": 2e6, "low": 250e3}
FIGURE = re.compile(r"error_code(\d+)_pct\s*=\s*([-+0-9.eE]+)")
FIT = re.compile(r"model: (high|low) range, code (\d+), transistors g ([-0-9.]+) and L ([-0-9.]+)")


def small_figure(title, label):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, label, fontsize=6, color="gray")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(path)
    plt.close(figure)
    print(f"datasheet plots: wrote {path}", flush=True)


# Step responses, transistors and model
def step_plot(folder, label, path):
    params = deck_params(os.path.join(folder, "run.sp"))
    figure, axes = small_figure("Step from 0.25 to 0.75 FS: transistors (dots), model (line)", label)
    for axis, rng in zip(axes, RANGES):
        for code, colour in zip((8, 32, 63), ("C0", "C1", "C2")):
            record = read_record(os.path.join(folder, f"model_step_{rng}_{code}.txt"), ["time", "iout", "vin"])
            instants, _ = step_inputs(params, rng, code, record)
            transistor = [value_at(record["time"], record["iout"], t) / FULL_SCALE[rng] for t in instants]
            model = read_record(os.path.join(folder, f"model_run_{rng}_{code}.txt"), ["time", "iout"])["iout"]
            first = step_window(params)[0]
            periods = range(first, len(instants))
            axis.plot(periods, transistor[first:], ".", color=colour, label=f"code {code}")
            axis.plot(periods, [value / FULL_SCALE[rng] for value in model[first:]], "-", color=colour,
                      linewidth=0.8)
        axis.set_title(f"{rng} range", fontsize=9)
        axis.set_xlabel("clock period")
        axis.set_ylabel("output (FS)")
        axis.legend(fontsize=7)
    save(figure, path)


# Gain and pole against code
def model_curves(parameter_path, rng):
    values = {}
    for line in open(parameter_path):
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            values[fields[0]] = float(fields[1])
    residue = values[f"residue_{rng}"]
    gain_error = values[f"gain_error_{rng}"]
    codes, gains, poles = [], [], []
    for code in range(1, 64):
        loop = (1 + residue) * values[f"keep_{code}_{rng}"] - residue
        codes.append(code)
        gains.append(100.0 * ((1 + residue) * (1 + gain_error) / (1 - loop) / (64.0 / code) - 1))
        poles.append(CLOCK[rng] * math.log(1 / loop) / (2 * math.pi) if 0 < loop < 1 else float("nan"))
    return codes, gains, poles


def bench_figures(folder):
    found = {}
    for log in glob.glob(os.path.join(folder, "*.log")):
        for code, value in FIGURE.findall(open(log).read()):
            found[int(code)] = float(value)
    if not found:
        raise MeasureError(f"no gain figures in {folder}")
    return found


def gain_pole_plot(model_folder, gain_folders, label, path):
    fits = {}
    for match in FIT.finditer(open(os.path.join(model_folder, "post.log")).read()):
        fits[(match.group(1), int(match.group(2)))] = float(match.group(4))
    figure, axes = small_figure("DC gain error and pole against code: model (line), transistors (dots)", label)
    for rng, colour in zip(RANGES, ("C0", "C1")):
        codes, gains, poles = model_curves(os.path.join(model_folder, "model_params.txt"), rng)
        axes[0].plot(codes, gains, "-", color=colour, linewidth=0.8, label=f"{rng} range, model")
        measured = bench_figures(gain_folders[rng])
        axes[0].plot(list(measured), list(measured.values()), "o", color=colour, label=f"{rng} range, gain bench")
        axes[1].semilogy(codes, poles, "-", color=colour, linewidth=0.8, label=f"{rng} range, model")
        fitted = [(code, CLOCK[rng] * math.log(1 / loop) / (2 * math.pi))
                  for (name, code), loop in fits.items() if name == rng and 0 < loop < 1]
        axes[1].semilogy([c for c, _ in fitted], [p for _, p in fitted], "o", color=colour,
                         label=f"{rng} range, transistor steps")
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("gain error (%)")
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("pole (Hz)")
    axes[1].legend(fontsize=6)
    save(figure, path)


# Wake-up at code 63
def wake_plot(folders, label, path):
    figure, axes = small_figure("Wake-up at code 63, 0.9 FS applied, EN at the end of period 1", label)
    for axis, rng in zip(axes, RANGES):
        record = read_record(os.path.join(folders[rng], "wake_0.txt"), ["time", "iout"])
        axis.plot([t * 1e6 for t in record["time"]], [i / FULL_SCALE[rng] for i in record["iout"]], linewidth=0.6)
        axis.set_title(f"{rng} range", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("output (FS)")
        axis.set_ylim(-1.5, 2.5)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/mahsi/spec", help="spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="the run that made the records")
    parser.add_argument("--output", default="doc/img")
    args = parser.parse_args(argv)
    spec = args.spec
    try:
        step_plot(os.path.join(spec, "model", "tt"), args.label, os.path.join(args.output, "step_responses.png"))
        gain_pole_plot(os.path.join(spec, "model", "tt"),
                       {rng: os.path.join(spec, f"gain_{rng}", "tt") for rng in RANGES},
                       args.label, os.path.join(args.output, "gain_pole.png"))
        wake_plot({rng: os.path.join(spec, f"wake_{rng}", "tt") for rng in RANGES},
                  args.label, os.path.join(args.output, "wake.png"))
    except (MeasureError, OSError, KeyError, ValueError) as err:
        print(f"datasheet plots: {err}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
