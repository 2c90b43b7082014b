#!/usr/bin/env python3
"""Pole of the MAHSI real-number model against the transistors' step responses."""

import argparse
import math
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, deck_params, fit_recursion, input_current, last_exit,  # noqa: E402
                     phase1_ends, read_record, require, value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RANGES = ("high", "low")
CODES = (8, 32, 63)
BITS = (1, 2, 4, 8, 16, 32)
FULL_SCALE = {"high": 32e-6, "low": 4e-6}
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
CLEAR_SETTLE_NS = 5.0
CHAIN_BEFORE = 4


# Block records

def read_block_record(path, names):
    """Read 'name value' lines of a block part and return the named values."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read block record {path}: {err}")
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{os.path.basename(path)} line {number} is not 'name value': {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{os.path.basename(path)} line {number} is not numeric: {line!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{os.path.basename(path)} line {number} is not finite")
        values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{os.path.basename(path)} lacks {', '.join(missing)}")
    return values


def keep_ratios(measured, rng):
    """KEEP ratio of every code 1 .. 63 from code 0, each bit alone and the codes measured directly.

    The ladder's branch currents do not depend on where the other bits steer them, because KEEP and
    LOSS sit at the same voltage, so a code's loss is the sum of its bits' losses.
    """
    zero = measured[f"keep_{rng}_0"]
    loss = {bit: zero - measured[f"keep_{rng}_{bit}"] for bit in BITS}
    ratios = {}
    for code in range(1, 64):
        direct = measured.get(f"keep_{rng}_{code}")
        ratios[code] = direct if direct is not None else zero - sum(loss[bit] for bit in BITS if code & bit)
    return ratios


def output_gain_error(output, rng):
    """Gain error of the output path from its outputs at 0.1 and 0.9 of full scale."""
    slope = (output[f"output_{rng}_9"] - output[f"output_{rng}_1"]) / (0.8 * FULL_SCALE[rng])
    return slope - 1.0


def residue_figures(folder):
    """Residues of the input and feedback cells after a step, in %."""
    names = [f"residue_{rng}" for rng in RANGES]
    input_cell = read_block_record(os.path.join(folder, "model_residue.txt"), names)
    feedback_names = [f"residue_feedback_{rng}" for rng in RANGES]
    feedback_cell = read_block_record(os.path.join(folder, "model_residue_feedback.txt"), feedback_names)
    figures = {}
    for rng in RANGES:
        figures[f"residue_input_{rng}_pct"] = 100.0 * input_cell[f"residue_{rng}"]
        figures[f"residue_feedback_{rng}_pct"] = 100.0 * feedback_cell[f"residue_feedback_{rng}"]
    return figures


def chain_residues(folder, params, rng):
    """Residues of the open chain (both cells to the divider feed, and the output path after it).

    The chain's step is read at the end of every phase 1. The divider feed h follows
    h(k+1) = a x(k) + b h(k) + c, so the loop's residue is -b, and the output y follows
    y(k) = a' h(k) + b' y(k - 1) + c', so the output path's residue is -b'.
    """
    record = read_record(os.path.join(folder, f"model_chain_{rng}.txt"), ["time", "feed", "iout", "vin"])
    step = int(params["chain_step"])
    last = step + int(params["chain_after"])
    instants = phase1_ends(params, rng, step - CHAIN_BEFORE, last - step + CHAIN_BEFORE + 1)
    feeds = [value_at(record["time"], record["feed"], t) for t in instants]
    outputs = [value_at(record["time"], record["iout"], t) for t in instants]
    inputs = []
    for period, instant in zip(range(step - CHAIN_BEFORE, last + 1), instants):
        level = params["chain_before"] if period < step else params["chain_after_level"]
        inputs.append(input_current(params, rng, level, value_at(record["time"], record["vin"], instant)))
    _, loop_memory, _, _ = fit_recursion(feeds, inputs)
    _, output_memory, _, _ = fit_recursion(outputs, feeds[1:] + [feeds[-1]])
    return -loop_memory, -output_memory


def wake_time(folder, rng, release):
    """Time from the release of power-down until VB, NB and the drop to PB stay within 1 %."""
    record = read_record(os.path.join(folder, f"model_wake_{rng}.txt"), ["time", "vb", "nb", "pb_drop"])
    return max(last_exit(record["time"], record[column], release) for column in ("vb", "nb", "pb_drop"))


def model_parameters(folder, release, params):
    """Parameters of the model from the block parts, as the text of a parameter file."""
    mocd_names = [f"keep_{rng}_{code}" for rng in RANGES for code in (0,) + BITS + (63,)]
    mocd = read_block_record(os.path.join(folder, "model_mocd.txt"), mocd_names)
    output = read_block_record(os.path.join(folder, "model_output.txt"),
                               [f"output_{rng}_{tenths}" for rng in RANGES for tenths in (1, 9)])
    lines = ["# MAHSI model parameters from the block parts of the model bench"]
    for rng in RANGES:
        lines.append(f"full_scale_{rng} {FULL_SCALE[rng]:.6e}")
        loop_residue, output_residue = chain_residues(folder, params, rng)
        lines.append(f"residue_{rng} {loop_residue:.9e}")
        lines.append(f"output_residue_{rng} {output_residue:.9e}")
        lines.append(f"gain_error_{rng} {output_gain_error(output, rng):.9e}")
        lines.append(f"wake_{rng} {wake_time(folder, rng, release):.6e}")
        for code, ratio in keep_ratios(mocd, rng).items():
            lines.append(f"keep_{code}_{rng} {ratio:.9e}")
    return "\n".join(lines) + "\n"


# Pole figures

def pole_frequency(loop, fclk):
    """Pole of y(n+1) = g x(n) + L y(n) + c, fclk ln(1/L) / 2 pi.

    A fitted L outside (0, 1) has no real lowpass pole, so it is an error and the figure is not
    printed.
    """
    if loop <= 0:
        raise MeasureError(f"the fitted L of {loop:.5g} is not above 0: the step error changes sign from one "
                           "period to the next (the cells overshoot by more than the loop keeps), "
                           "which no lowpass pole gives")
    if loop >= 1:
        raise MeasureError(f"the fitted L of {loop:.5g} is not below 1, so the step does not settle")
    return fclk * math.log(1.0 / loop) / (2 * math.pi)


def pole_error_pct(model_loop, transistor_loop, fclk=1.0):
    return 100.0 * (pole_frequency(model_loop, fclk) / pole_frequency(transistor_loop, fclk) - 1.0)


def step_figures(rng, code, transistor_outputs, model_outputs, inputs):
    """Figures of one step: the model's pole against the transistors', and the transistors' L and g.

    Returns the figures, both fits and the reason a pole figure is missing, or None.
    """
    transistor = fit_recursion(transistor_outputs, inputs)
    model = fit_recursion(model_outputs, inputs)
    figures = {}
    if code in (8, 32):
        figures[f"loop_error_{rng}_code{code}_pct"] = 100.0 * (transistor[1] / (1 - code / 64.0) - 1)
        figures[f"input_error_{rng}_code{code}_pct"] = 100.0 * (transistor[0] - 1)
    reasons = []
    for name, loop in (("transistor", transistor[1]), ("model", model[1])):
        try:
            pole_frequency(loop, 1.0)
        except MeasureError as err:
            reasons.append(f"{name} step: {err}")
    if reasons:
        return figures, transistor, model, "; ".join(reasons)
    figures[f"pole_error_{rng}_code{code}_pct"] = pole_error_pct(model[1], transistor[1])
    if code == 32:
        figures[f"pole_code_error_{rng}_code32_pct"] = pole_error_pct(model[1], 1 - code / 64.0)
    return figures, transistor, model, None


# Transistor steps

def step_window(params):
    first = int(params["en_period"] + params["wake_periods"]) + 1
    step = int(params["en_period"] + params["wake_periods"] + params["periods_before"])
    last = step + int(params["periods_after"])
    return first, step, last


def step_inputs(params, rng, code, record):
    """Input current of every period 0 .. last, at the end of its phase 1, from the transistor record."""
    _, step, last = step_window(params)
    instants = phase1_ends(params, rng, 0, last + 1)
    inputs = []
    for period, instant in enumerate(instants):
        level = params["y_before"] if period < step else params["y_after"]
        vin = value_at(record["time"], record["vin"], instant)
        inputs.append(input_current(params, rng, level * code / 64.0, vin))
    return instants, inputs


# Model runs

def compile_model(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    sources = [os.path.join(ROOT, "model", "mahsi_model_bench.sv"), os.path.join(ROOT, "model", "mahsi_model.sv"),
               os.path.join(ROOT, "rtl", "controller.sv")] + [os.path.join(kit, name) for name in KIT_MODELS]
    target = os.path.join(folder, "model_bench.vvp")
    log = os.path.join(folder, "model_iverilog.log")
    with open(log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "mahsi_model_bench", "-o", target]
                                + sources, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model did not compile, see {log}")
    return target


def stimulus_text(params, rng, code, instants, inputs):
    """Events of one model run: the bench's clock, enable and inputs, and a sample at every instant."""
    period_ns = 1e9 / params[f"fclk_{rng}"]
    events = [(0.0, "period", period_ns), (0.0, "range", 1 if rng == "high" else 0), (0.0, "code", code),
              (0.0, "start", 1), (params["en_period"] * period_ns + 1.0, "en", 1)]
    # hold each input from the start of its period, so the model takes it at the end of phase 1
    events += [(k * period_ns + CLEAR_SETTLE_NS, "input", value) for k, value in enumerate(inputs)]
    events += [(instant * 1e9, "sample", 0) for instant in instants]
    events.sort(key=lambda event: event[0])
    return "".join(f"{time:.3f} {kind} {value:.9e}\n" for time, kind, value in events)


def run_model(vvp, folder, name, stimulus, parameter_file):
    stimulus_path = os.path.join(folder, f"{name}_stimulus.txt")
    samples_path = os.path.join(folder, f"{name}.txt")
    with open(stimulus_path, "w") as handle:
        handle.write(stimulus)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", vvp, f"+params={parameter_file}", f"+stimulus={stimulus_path}",
                             f"+samples={samples_path}"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or "mahsi_model_bench:" not in result.stdout:
        raise MeasureError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_record(samples_path, ["time", "iout"]), seconds


# Bench

def bench(deck, folder):
    params = deck_params(deck)
    require(params, ["vcathode", "rshunt", "sample_lead", "y_before", "y_after", "en_period", "wake_periods",
                     "periods_before", "periods_after", "fclk_high", "fs_high", "fclk_low", "fs_low", "t_release",
                     "chain_step", "chain_after", "chain_before", "chain_after_level"])
    first, _, last = step_window(params)

    print("model: parameters from the block parts", flush=True)
    parameter_file = os.path.join(folder, "model_params.txt")
    with open(parameter_file, "w") as handle:
        handle.write(model_parameters(folder, params["t_release"], params))

    print("model: compiling in Icarus", flush=True)
    vvp = compile_model(folder)

    # report each cell's own residue, although the model takes the open chain's
    figures, missing = residue_figures(folder), []
    for rng in RANGES:
        for code in CODES:
            name = f"{rng} range, code {code}"
            record = read_record(os.path.join(folder, f"model_step_{rng}_{code}.txt"), ["time", "iout", "vin"])
            instants, inputs = step_inputs(params, rng, code, record)
            transistor = [value_at(record["time"], record["iout"], t) for t in instants[first:]]

            samples, seconds = run_model(vvp, folder, f"model_run_{rng}_{code}",
                                         stimulus_text(params, rng, code, instants, inputs), parameter_file)
            if len(samples["iout"]) != len(instants):
                raise MeasureError(f"model run {name} gave {len(samples['iout'])} samples, not {len(instants)}")
            model = samples["iout"][first:]
            print(f"model: {name}, model run {seconds:.2f} s of CPU", flush=True)

            found, fit_transistor, fit_model, failure = step_figures(rng, code, transistor, model,
                                                                     inputs[first:last + 1])
            print(f"model: {name}, transistors g {fit_transistor[0]:.5f} and L {fit_transistor[1]:.5f}, "
                  f"model g {fit_model[0]:.5f} and L {fit_model[1]:.5f}", flush=True)
            figures.update(found)
            if failure:
                missing.append(f"no pole_error_{rng}_code{code}_pct, {name}: {failure}")
    for rng in RANGES:
        loop_residue, output_residue = chain_residues(folder, params, rng)
        figures[f"residue_chain_{rng}_pct"] = 100.0 * loop_residue
        figures[f"residue_output_{rng}_pct"] = 100.0 * output_residue
    return figures, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="the bench deck as run, for its parameters")
    parser.add_argument("--dir", required=True, help="the run folder with the block and step records")
    args = parser.parse_args(argv)
    try:
        figures, missing = bench(args.deck, args.dir)
    except MeasureError as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1
    # a step with no lowpass pole leaves its row without a figure, and every other figure stands
    for reason in missing:
        print(f"model_bench: {reason}", file=sys.stderr)
    failures = []
    for name, value in figures.items():
        if not math.isfinite(value):
            failures.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"model_bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
