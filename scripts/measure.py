#!/usr/bin/env python3
"""Figures of the MAHSI benches from sampled output records."""

import argparse
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# Deck parameters

def deck_params(path):
    """Return the numeric .param values of a deck, later lines winning."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"cannot read deck {path}: {err}")
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
            try:
                params[name.lower()] = spice_number(value)
            except MeasureError:
                pass
    return params


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    return value


# Records written by wrdata

def read_record(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read record {path}: {err}")
    if not lines:
        raise MeasureError(f"record {path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"record {path} lacks {', '.join(missing)}")
    index = [header.index(name) for name in columns]
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"record {path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            for name, column in zip(columns, index):
                data[name].append(float(fields[column]))
        except ValueError:
            raise MeasureError(f"record {path} line {number} is not numeric")
    if len(data[columns[0]]) < 2:
        raise MeasureError(f"record {path} has fewer than two points")
    times = data[columns[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"record {path} goes back in time")
    return data


def value_at(times, values, instant):
    """Linear interpolation of a record at one instant inside it."""
    if instant < times[0] or instant > times[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    weight = (instant - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def sample_instants(first, period, count):
    return [first + k * period for k in range(count)]


# Figures

def recursion_gap(outputs, inputs, fraction, full_scale):
    """Largest gap between sampled outputs and y(k+1) = x(k) + (1 - a) y(k), in % of full scale.

    outputs[k] is the output sampled at the end of phase 1 of period k, inputs[k] the input
    current sampled in that phase. The ideal starts from the first measured output.
    """
    if len(outputs) != len(inputs) or len(outputs) < 2:
        raise MeasureError("recursion needs equal output and input lists of two or more samples")
    if not 0 < fraction <= 1 or full_scale <= 0:
        raise MeasureError("fraction must lie in (0, 1] and full scale must be positive")
    ideal = outputs[0]
    worst = 0.0
    for k in range(1, len(outputs)):
        ideal = inputs[k - 1] + (1 - fraction) * ideal
        worst = max(worst, abs(outputs[k] - ideal))
    return 100.0 * worst / full_scale


def fit_recursion(outputs, inputs):
    """Least-squares fit of y(k+1) = g x(k) + L y(k) + c to sampled outputs and inputs.

    Returns (g, L, c) and the largest residual. The inputs must take at least two
    levels, or g and c cannot be told apart.
    """
    if len(outputs) != len(inputs) or len(outputs) < 5:
        raise MeasureError("the fit needs equal output and input lists of five or more samples")
    rows = [(inputs[k], outputs[k], 1.0) for k in range(len(outputs) - 1)]
    targets = outputs[1:]
    if max(x for x, _, _ in rows) - min(x for x, _, _ in rows) <= 1e-12 * max(abs(x) for x, _, _ in rows + [(1.0, 0, 0)]):
        raise MeasureError("the inputs take one level only, so g and c cannot be told apart")
    # scale each column to unit size so the normal equations stay well conditioned
    scales = [max(abs(row[j]) for row in rows) or 1.0 for j in range(3)]
    matrix = [[sum(row[i] * row[j] for row in rows) / (scales[i] * scales[j]) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) / scales[i] for i in range(3)]
    solution = solve3(matrix, vector)
    g, loop, c = (value / scale for value, scale in zip(solution, scales))
    residual = max(abs(target - (g * x + loop * y + c)) for (x, y, _), target in zip(rows, targets))
    return g, loop, c, residual


def solve3(matrix, vector):
    """Gaussian elimination with partial pivoting on a square system."""
    a = [row[:] + [value] for row, value in zip(matrix, vector)]
    size = len(a)
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-12:
            raise MeasureError("the fit is singular: the record does not fix g, L and c")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, size):
            factor = a[r][col] / a[col][col]
            for c in range(col, size + 1):
                a[r][c] -= factor * a[col][c]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (a[r][size] - sum(a[r][c] * result[c] for c in range(r + 1, size))) / a[r][r]
    return result


def gain_error(input_low, output_low, input_high, output_high, code):
    """DC gain from two input levels against 64/code, in %."""
    if input_high == input_low:
        raise MeasureError("the two input levels are equal")
    if not 1 <= code <= 63:
        raise MeasureError(f"code {code} outside 1..63")
    gain = (output_high - output_low) / (input_high - input_low)
    return 100.0 * (gain * code / 64.0 - 1.0)


def offset_error(input_low, output_low, input_high, output_high, full_scale):
    """Output at zero input from two input levels, in % of full scale."""
    if input_high == input_low:
        raise MeasureError("the two input levels are equal")
    slope = (output_high - output_low) / (input_high - input_low)
    return 100.0 * (output_low - slope * input_low) / full_scale


def settle_time(instants, outputs, start, tolerance=0.01, tail=3):
    """Time from start to the first sample after which every sample stays within
    tolerance of the final value (the mean of the last tail samples)."""
    if len(outputs) < tail + 1:
        raise MeasureError("too few samples to find a final value")
    final = sum(outputs[-tail:]) / tail
    if final == 0:
        raise MeasureError("final value is zero")
    band = abs(final) * tolerance
    settled = None
    for instant, value in zip(instants, outputs):
        if abs(value - final) > band:
            settled = None
        elif settled is None:
            settled = instant
    if settled is None or settled == instants[-tail]:
        raise MeasureError("the output never settled within the record")
    return settled - start


# Benches

def require(params, keys):
    missing = [key for key in keys if key not in params]
    if missing:
        raise MeasureError(f"deck lacks .param {', '.join(missing)}")


def phase1_ends(params, rng, first, count):
    """Instants just before the end of phase 1 of periods first .. first + count - 1."""
    period = 1.0 / params[f"fclk_{rng}"]
    return [(k + 0.5 - params["sample_lead"]) * period for k in range(first, first + count)]


def input_current(params, rng, level, vin):
    """Photodiode source current plus its shunt current into IN."""
    return level * params[f"fs_{rng}"] + (params["vcathode"] - vin) / params["rshunt"]


def bench_step(args):
    params = deck_params(args.deck)
    require(params, ["code", "vcathode", "rshunt", "sample_lead", "x_before", "x_after",
                     "period_step", "periods_after", f"fclk_{args.range}", f"fs_{args.range}"])
    record = read_record(args.record, ["time", "iout", "vin"])
    first = int(params["period_step"])
    count = int(params["periods_after"]) + 1
    instants = phase1_ends(params, args.range, first - 1, count + 1)
    times = record["time"]
    outputs = [value_at(times, record["iout"], t) for t in instants[1:]]
    levels = [params["x_before"]] + [params["x_after"]] * count
    inputs = [input_current(params, args.range, level, value_at(times, record["vin"], t))
              for level, t in zip(levels, instants)]
    fraction = params["code"] / 64.0
    # the ideal starts in the steady state of the level before the step
    seeded = [inputs[0] / fraction] + outputs
    gap = recursion_gap(seeded, inputs, fraction, params[f"fs_{args.range}"])
    return {f"error_{args.range}_pct": gap}


def settled_value(samples):
    """Final value of a first-order settling from its last three samples (Aitken's extrapolation).

    The last sample is taken as it is where the steps are too small to extrapolate or do not
    shrink geometrically.
    """
    if len(samples) != 3:
        raise MeasureError("extrapolation needs three samples")
    first, second, third = samples
    step, last_step = second - first, third - second
    scale = max(abs(value) for value in samples)
    if scale == 0 or abs(last_step) <= 1e-6 * scale:
        return third
    ratio = last_step / step if step != 0 else 0.0
    if not 0 < ratio < 0.98:
        return third
    return third + last_step * ratio / (1 - ratio)


def fitted_level(samples):
    """Final value of a first-order settling y(n+1) = L y(n) + b fitted over all samples.

    Returns b / (1 - L), so a level can be read long before it has settled.
    """
    if len(samples) < 4:
        raise MeasureError("the settling fit needs four or more samples")
    xs, ys = samples[:-1], samples[1:]
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= (1e-9 * max(abs(v) for v in samples)) ** 2 * count:
        return samples[-1]
    loop = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if not 0 <= loop < 0.99:
        raise MeasureError(f"the samples settle with a ratio of {loop:.3f}, not as a first-order loop")
    return (mean_y - loop * mean_x) / (1 - loop)


def two_level_samples(params, rng, record, first_sample, settle, code):
    """Settled outputs and inputs of the two levels of a gain or offset run."""
    times = record["time"]
    result = []
    for period, level in ((first_sample, params["y_before"]), (first_sample + settle, params["y_after"])):
        instants = phase1_ends(params, rng, period - 2, 3)
        outputs = [value_at(times, record["iout"], t) for t in instants]
        source = input_current(params, rng, level * code / 64.0, value_at(times, record["vin"], instants[-1]))
        result.append((source, settled_value(outputs)))
    return result


def bench_gain(args):
    params = deck_params(args.deck)
    codes = [8, 16, 32, 48, 63]
    require(params, ["vcathode", "rshunt", "sample_lead", "y_before", "y_after", "en_period",
                     "wake_periods", "wake_periods_fast", "settle", f"fclk_{args.range}", f"fs_{args.range}"])
    figures = {}
    settle = int(params["settle"])
    for code in codes:
        record = read_record(os.path.join(args.dir, f"gain_{code}.txt"), ["time", "iout", "vin"])
        # codes 8 and 16 wait longer after EN than the faster codes (deck)
        wake = params["wake_periods"] if code <= 16 else params["wake_periods_fast"]
        first = int(params["en_period"] + wake) + settle
        (x1, y1), (x2, y2) = two_level_samples(params, args.range, record, first, settle, code)
        figures[f"error_code{code}_pct"] = gain_error(x1, y1, x2, y2, code)
    return figures


def bench_offset(args):
    params = deck_params(args.deck)
    require(params, ["code", "vcathode", "rshunt", "sample_lead", "y_before", "y_after", "en_period",
                     "wake_periods", "settle", f"fclk_{args.range}", f"fs_{args.range}"])
    record = read_record(os.path.join(args.dir, "offset.txt"), ["time", "iout", "vin"])
    code = int(params["code"])
    settle = int(params["settle"])
    first = int(params["en_period"] + params["wake_periods"]) + settle
    (x1, y1), (x2, y2) = two_level_samples(params, args.range, record, first, settle, code)
    return {"offset_pct": offset_error(x1, y1, x2, y2, params[f"fs_{args.range}"])}


def bench_code8(args):
    params = deck_params(args.deck)
    require(params, ["vcathode", "rshunt", "sample_lead", "y_before", "y_after", "en_period",
                     "wake_periods", "settle", "fclk_high", "fs_high", "fclk_low", "fs_low"])
    settle = int(params["settle"])
    first = int(params["en_period"] + params["wake_periods"])
    figures = {}
    for rng in ("high", "low"):
        record = read_record(os.path.join(args.dir, f"code8_{rng}.txt"), ["time", "iout", "vin"])
        times = record["time"]
        levels = []
        for start, level in ((first, params["y_before"]), (first + settle, params["y_after"])):
            instants = phase1_ends(params, rng, start, settle)
            outputs = [value_at(times, record["iout"], t) for t in instants]
            source = input_current(params, rng, level * 8 / 64.0, value_at(times, record["vin"], instants[-1]))
            levels.append((source, fitted_level(outputs)))
        (x1, y1), (x2, y2) = levels
        figures[f"gain_error_{rng}_pct"] = gain_error(x1, y1, x2, y2, 8)
        figures[f"offset_{rng}_pct"] = offset_error(x1, y1, x2, y2, params[f"fs_{rng}"])
    return figures


def last_exit(times, values, start, tolerance=0.01):
    """Time from start until a waveform last leaves the band around its final value."""
    final = values[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    band = abs(final) * tolerance
    last = None
    for instant, value in zip(times, values):
        if instant >= start and abs(value - final) > band:
            last = instant
    if last is not None and last >= times[-1] - 0.1 * (times[-1] - start):
        raise MeasureError("the waveform had not settled by the last tenth of the record")
    return 0.0 if last is None else last - start


def bench_startup(args):
    params = deck_params(args.deck)
    require(params, ["t_en_zero", "t_en_powerdown", "t_ramp_long"])
    starts = {"zero": params["t_en_zero"], "powerdown": params["t_en_powerdown"], "ramp": params["t_ramp_long"]}
    figures = {}
    for rng in ("high", "low"):
        worst = []
        for name, start in starts.items():
            record = read_record(os.path.join(args.dir, f"startup_{rng}_{name}.txt"),
                                 ["time", "vb", "vref", "in", "ip"])
            times = []
            for column in ("vb", "vref", "in", "ip"):
                try:
                    times.append(last_exit(record["time"], record[column], start))
                except MeasureError as err:
                    # a start that never settles is slower than its record, not unmeasured
                    times.append(record["time"][-1] - start)
                    print(f"startup: {rng} range, {name} start, {column}: {err}; the figure is the "
                          f"record's length after the start, a lower bound", flush=True)
            worst.append(1e6 * max(times))
        figures[f"{rng}_us"] = worst
    return figures


def bench_wake(args):
    params = deck_params(args.deck)
    require(params, ["en_period", "periods_after", "sample_lead", f"fclk_{args.range}"])
    period = 1.0 / params[f"fclk_{args.range}"]
    first = int(params["en_period"]) + 1
    count = int(params["periods_after"]) - 1
    settle, excess = [], []
    for quarter in range(4):
        record = read_record(os.path.join(args.dir, f"wake_{quarter}.txt"), ["time", "iout", "vin", "vb"])
        start = (params["en_period"] + quarter / 4.0) * period
        instants = phase1_ends(params, args.range, first, count)
        outputs = [value_at(record["time"], record["iout"], t) for t in instants]
        settle.append(1e6 * settle_time(instants, outputs, start))
        after = [vin - vb for t, vin, vb in zip(record["time"], record["vin"], record["vb"]) if t >= start]
        if not after:
            raise MeasureError(f"wake_{quarter}.txt ends before enable")
        excess.append(1e3 * max(after))
    figures = {"settle_us": settle, "in_excess_mv": excess}
    if args.peak_code16:
        figures["peak_code16_fs"] = peak_after_run(params, args.range, args.dir)
    if args.ramp:
        figures["ramp_settle_us"], figures["ramp_release_v"] = ramp_start(params, args.range, args.dir)
    if args.settled:
        figures["settled_settle_us"] = settled_start(params, args.range, args.dir)
    return figures


def settled_start(params, rng, folder):
    """Settling after an enable that follows settled_periods of power-down with the
    clock running, in us. EN rises settled_lead before the rising edge that starts
    period settled_periods, and the samples are those of the following periods.
    """
    require(params, ["settled_periods", "settled_lead"])
    period = 1.0 / params[f"fclk_{rng}"]
    first = int(params["settled_periods"])
    start = first * period - params["settled_lead"]
    record = read_record(os.path.join(folder, "wake_settled.txt"), ["time", "iout", "vin", "vb"])
    instants = phase1_ends(params, rng, first, int(params["periods_after"]))
    outputs = [value_at(record["time"], record["iout"], t) for t in instants]
    return 1e6 * settle_time(instants, outputs, start)


def ramp_start(params, rng, folder):
    """Settling from the start of a supply ramp with EN high, in us, and the supply at the
    last release of the controller's clear, in V.

    The clear counts as released once CLEAR_N stays above half the supply to the end of
    the record, so a clear that never went low reports the supply at the first sample.
    """
    name = "wake_ramp.txt"
    record = read_record(os.path.join(folder, name), ["time", "iout", "vin", "vb", "supply", "clear"])
    count = int(params["en_period"] + params["periods_after"]) - 1
    instants = phase1_ends(params, rng, 1, count)
    outputs = [value_at(record["time"], record["iout"], t) for t in instants]
    settle = 1e6 * settle_time(instants, outputs, record["time"][0])
    released = 0
    for index, (supply, clear) in enumerate(zip(record["supply"], record["clear"])):
        if clear < supply / 2:
            released = index + 1
    if released == len(record["time"]):
        raise MeasureError(f"{name}: the clear is still asserted at the end")
    return settle, record["supply"][released]


def peak_after_run(params, rng, folder):
    """Largest sampled output after RUN in the code-16 wake, in full scales.

    RUN rises at the fifth rising clock edge after EN, which is period en_period + 5
    for an enable at the start of a period.
    """
    record = read_record(os.path.join(folder, "wake_code16.txt"), ["time", "iout", "vin", "vb"])
    first = int(params["en_period"]) + 5
    count = int(params["periods_after"]) - 5
    if count < 1:
        raise MeasureError("the wake record ends before RUN")
    instants = phase1_ends(params, rng, first, count)
    return max(value_at(record["time"], record["iout"], t) for t in instants) / params[f"fs_{rng}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    step = sub.add_parser("step", help="gap to the ideal recursion after an input step")
    step.add_argument("--deck", required=True)
    step.add_argument("--record", required=True)
    step.add_argument("--range", required=True, choices=["low", "high"])
    for name, text in (("gain", "DC gain against 64/code at five codes"),
                       ("offset", "output at zero input from two levels"),
                       ("wake", "settling after enable in four enable phases")):
        bench = sub.add_parser(name, help=text)
        bench.add_argument("--deck", required=True)
        bench.add_argument("--dir", required=True)
        bench.add_argument("--range", required=True, choices=["low", "high"])
        if name == "wake":
            bench.add_argument("--peak-code16", action="store_true",
                               help="also read the code-16 wake and print its largest output after RUN")
            bench.add_argument("--ramp", action="store_true",
                               help="also read the start with the supply ramping while EN is high")
            bench.add_argument("--settled", action="store_true",
                               help="also read the wake from a settled power-down")
    code8 = sub.add_parser("code8", help="gain and offset at code 8 from two fitted levels")
    code8.add_argument("--deck", required=True)
    code8.add_argument("--dir", required=True)
    startup = sub.add_parser("startup", help="bias settling after each of three starts")
    startup.add_argument("--deck", required=True)
    startup.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    benches = {"step": bench_step, "gain": bench_gain, "offset": bench_offset, "wake": bench_wake,
               "startup": bench_startup, "code8": bench_code8}
    try:
        figures = benches[args.bench](args)
    except MeasureError as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    lines = []
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                print(f"measure: {name} is not finite", file=sys.stderr)
                return 1
            lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
