# Tests of the bench measurements

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def ideal_outputs(inputs, fraction, start):
    outputs = [start]
    for x in inputs[:-1]:
        outputs.append(x + (1 - fraction) * outputs[-1])
    return outputs


# recursion gap

def test_gap_is_zero_for_the_ideal_recursion():
    inputs = [1e-6] * 3 + [4e-6] * 10
    outputs = ideal_outputs(inputs, 0.5, 2e-6)
    assert measure.recursion_gap(outputs, inputs, 0.5, 4e-6) == pytest.approx(0, abs=1e-9)


def test_gap_sees_a_gain_error_of_two():
    inputs = [0.0] + [1e-6] * 20
    outputs = ideal_outputs(inputs, 0.5, 0.0)
    doubled = [2 * y for y in outputs]
    # final value 2 uA against 4 uA, 2 uA apart on a 4 uA full scale
    assert measure.recursion_gap(doubled, inputs, 0.5, 4e-6) == pytest.approx(50, rel=1e-3)


def test_gap_sees_a_late_sample():
    inputs = [0.0] * 2 + [1e-6] * 10
    outputs = ideal_outputs(inputs, 0.5, 0.0)
    late = [outputs[0]] + outputs[:-1]
    assert measure.recursion_gap(late, inputs, 0.5, 4e-6) == pytest.approx(25, rel=1e-3)


def test_gap_uses_the_fraction():
    inputs = [1e-6] * 12
    outputs = ideal_outputs(inputs, 0.5, 2e-6)
    assert measure.recursion_gap(outputs, inputs, 0.25, 4e-6) > 5


def test_gap_refuses_short_or_unequal_lists():
    with pytest.raises(measure.MeasureError):
        measure.recursion_gap([1.0], [1.0], 0.5, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.recursion_gap([1.0, 2.0], [1.0], 0.5, 1.0)


# gain and offset

def test_gain_error_sign_and_size():
    # code 32 has an ideal gain of 2
    assert measure.gain_error(1e-6, 2e-6, 2e-6, 4.04e-6, 32) == pytest.approx(2.0, rel=1e-6)
    assert measure.gain_error(2e-6, 4.04e-6, 1e-6, 2e-6, 32) == pytest.approx(2.0, rel=1e-6)
    assert measure.gain_error(1e-6, 2e-6, 2e-6, 3.96e-6, 32) == pytest.approx(-2.0, rel=1e-6)


def test_gain_error_refuses_equal_levels_and_bad_codes():
    with pytest.raises(measure.MeasureError):
        measure.gain_error(1e-6, 2e-6, 1e-6, 2e-6, 32)
    with pytest.raises(measure.MeasureError):
        measure.gain_error(1e-6, 2e-6, 2e-6, 4e-6, 0)


def test_offset_from_two_levels_in_either_order():
    # y = 2 x + 0.4 uA on a 4 uA full scale
    assert measure.offset_error(1e-6, 2.4e-6, 2e-6, 4.4e-6, 4e-6) == pytest.approx(10, rel=1e-6)
    assert measure.offset_error(2e-6, 4.4e-6, 1e-6, 2.4e-6, 4e-6) == pytest.approx(10, rel=1e-6)
    assert measure.offset_error(1e-6, 1.6e-6, 2e-6, 3.6e-6, 4e-6) == pytest.approx(-10, rel=1e-6)


# settling

def test_settle_time_finds_the_last_entry_into_the_band():
    instants = [k * 1.0 for k in range(12)]
    outputs = [0, 50, 90, 98, 99.5, 100.5, 103, 100.2, 100, 100, 100, 100]
    # 103 leaves the 1% band at t=6, so it settles at t=7, 2 after the start at 5
    assert measure.settle_time(instants, outputs, 5.0) == pytest.approx(2.0)


def test_settle_time_fails_without_settling():
    instants = [k * 1.0 for k in range(6)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(instants, [0, 10, 20, 30, 40, 50], 0.0)


# records and decks

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_record_reads_named_columns(tmp_path):
    path = write(tmp_path, "r.txt", " time iout vin\n 0 1e-6 0.1\n 1e-6 2e-6 0.2\n")
    data = measure.read_record(path, ["time", "vin"])
    assert data["vin"] == [0.1, 0.2]
    assert measure.value_at(data["time"], data["vin"], 0.5e-6) == pytest.approx(0.15)


@pytest.mark.parametrize("text", ["", " time iout\n 0 1\n", " time iout\n 0 1\n 1 x\n",
                                  " time iout\n 0 1\n 1 2 3\n", " time iout\n 1 1\n 0 2\n"])
def test_garbled_records_fail(tmp_path, text):
    path = write(tmp_path, "r.txt", text)
    with pytest.raises(measure.MeasureError):
        measure.read_record(path, ["time", "iout"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_record(str(tmp_path / "none.txt"), ["time"])


def test_sample_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_deck_params_take_numbers_and_suffixes(tmp_path):
    path = write(tmp_path, "d.sp", "* t\n.param fclk_high=2meg fs_high=32u x={a+b}\n.PARAM code=32\n")
    params = measure.deck_params(path)
    assert params["fclk_high"] == pytest.approx(2e6)
    assert params["fs_high"] == pytest.approx(32e-6)
    assert params["code"] == 32
    assert "x" not in params


def test_step_bench_end_to_end(tmp_path, capsys):
    fclk, full_scale, fraction = 2e6, 32e-6, 0.5
    deck = write(tmp_path, "run.sp", "* t\n.param code=32 vcathode=0.2 rshunt=10meg sample_lead=0.02\n"
                 ".param x_before=0.1 x_after=0.4 period_step=4 periods_after=8\n"
                 ".param fclk_high=2meg fs_high=32u\n")
    # ideal filter with the input node at 0.2 V, so no shunt current
    period = 1 / fclk
    lines = [" time iout vin"]
    level = 0.1 * full_scale / fraction
    for k in range(14):
        x = (0.1 if k < 4 else 0.4) * full_scale
        lines.append(f" {k * period:.9e} {level:.9e} 0.2")
        lines.append(f" {(k + 0.999) * period:.9e} {level:.9e} 0.2")
        level = x + (1 - fraction) * level
    record = write(tmp_path, "step_high.txt", "\n".join(lines) + "\n")
    assert measure.main(["step", "--deck", deck, "--record", record, "--range", "high"]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "error_high_pct"
    assert float(value) == pytest.approx(0, abs=1e-6)


def test_step_bench_fails_on_a_missing_param(tmp_path, capsys):
    deck = write(tmp_path, "run.sp", "* t\n.param code=32\n")
    record = write(tmp_path, "step_high.txt", " time iout vin\n 0 0 0\n 1 0 0\n")
    assert measure.main(["step", "--deck", deck, "--record", record, "--range", "high"]) == 1


# whole benches on records of an ideal filter

def filter_record(path, fclk, levels, fraction, full_scale, gain=1.0, offset=0.0, start=None):
    """Write a record of an ideal filter: the output of period k holds from its start."""
    period = 1 / fclk
    output = start if start is not None else 0.0
    lines = [" time iout vin vb"]
    for k, level in enumerate(levels):
        shown = gain * output + offset
        lines.append(f" {k * period:.12e} {shown:.12e} 0.2 0.16")
        lines.append(f" {(k + 0.999) * period:.12e} {shown:.12e} 0.2 0.16")
        output = level * full_scale + (1 - fraction) * output
    path.write_text("\n".join(lines) + "\n")


GAIN_DECK = ("* t\n.param vcathode=0.2 rshunt=10meg sample_lead=0.02 y_before=0.25 y_after=0.75\n"
             ".param en_period=1 wake_periods=12 wake_periods_fast=7 settle=10\n"
             ".param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u\n")


@pytest.mark.parametrize("gain", [1.0, 1.015, 0.98])
def test_gain_bench_reads_a_known_gain(tmp_path, capsys, gain):
    deck = tmp_path / "run.sp"
    deck.write_text(GAIN_DECK)
    for code in (8, 16, 32, 48, 63):
        n = 10
        fraction = code / 64
        first = 1 + (12 if code <= 16 else 7) + n
        levels = [0.25 * fraction] * first + [0.75 * fraction] * (n + 2)
        filter_record(tmp_path / f"gain_{code}.txt", 250e3, levels, fraction, 4e-6, gain=gain,
                      start=0.25 * 4e-6)
    assert measure.main(["gain", "--deck", str(deck), "--dir", str(tmp_path), "--range", "low"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(figures) == [f"error_code{c}_pct" for c in (16, 32, 48, 63, 8)]
    for value in figures.values():
        assert float(value) == pytest.approx(100 * (gain - 1), abs=0.02)


def test_gain_bench_needs_the_faster_codes_wait(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(GAIN_DECK.replace(" wake_periods_fast=7", ""))
    with pytest.raises(measure.MeasureError):
        measure.bench_gain(type("Args", (), {"deck": str(deck), "dir": str(tmp_path), "range": "low"}))


def test_gain_bench_fails_on_a_missing_record(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(GAIN_DECK)
    assert measure.main(["gain", "--deck", str(deck), "--dir", str(tmp_path), "--range", "low"]) == 1


def test_offset_bench_reads_a_known_offset(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text(GAIN_DECK.replace("wake_periods=12", "wake_periods=7")
                    + ".param code=63 settle=6 y_before=0.2 y_after=0.8\n")
    fraction = 63 / 64
    levels = [0.2 * fraction] * 14 + [0.8 * fraction] * 8
    filter_record(tmp_path / "offset.txt", 2e6, levels, fraction, 32e-6, offset=-0.96e-6)
    assert measure.main(["offset", "--deck", str(deck), "--dir", str(tmp_path), "--range", "high"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "offset_pct"
    assert float(value) == pytest.approx(-3.0, abs=0.01)


def test_wake_bench_counts_from_enable(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param en_period=1 periods_after=16 sample_lead=0.02 fclk_high=2meg\n")
    for quarter in range(4):
        # output reaches its final value from period 6 on
        levels = [0.0] * 5 + [0.9] * 13
        filter_record(tmp_path / f"wake_{quarter}.txt", 2e6, levels, 1.0, 32e-6)
    assert measure.main(["wake", "--deck", str(deck), "--dir", str(tmp_path), "--range", "high"]) == 0
    lines = capsys.readouterr().out.splitlines()
    settle = [float(line.split(" = ")[1]) for line in lines if line.startswith("settle_us")]
    # first sample in the band is at the end of phase 1 of period 6
    expected = [(6.48 - 1 - q / 4) * 0.5 for q in range(4)]
    assert settle == pytest.approx(expected, abs=1e-3)
    excess = [float(line.split(" = ")[1]) for line in lines if line.startswith("in_excess_mv")]
    assert excess == pytest.approx([40.0] * 4)


def test_wake_bench_reads_the_code16_peak_after_run(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param en_period=1 periods_after=16 sample_lead=0.02 fclk_low=250k fs_low=4u\n")
    for quarter in range(4):
        filter_record(tmp_path / f"wake_{quarter}.txt", 250e3, [0.0] * 5 + [0.9] * 13, 1.0, 4e-6)
    # code 16 overshoots to 1.5 FS in period 8, after RUN at period 6, and 3 FS before RUN
    record = [(k, 3.0 if k == 4 else 1.5 if k == 8 else 0.9) for k in range(18)]
    lines = [" time iout vin vb"]
    for k, value in record:
        lines.append(f" {k * 4e-6:.12e} {value * 4e-6:.12e} 0.2 0.16")
        lines.append(f" {(k + 0.999) * 4e-6:.12e} {value * 4e-6:.12e} 0.2 0.16")
    (tmp_path / "wake_code16.txt").write_text("\n".join(lines) + "\n")
    args = ["wake", "--deck", str(deck), "--dir", str(tmp_path), "--range", "low"]
    assert measure.main(args + ["--peak-code16"]) == 0
    peak = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("peak_code16_fs")]
    assert peak == pytest.approx([1.5])
    (tmp_path / "wake_code16.txt").unlink()
    assert measure.main(args + ["--peak-code16"]) == 1
    assert measure.main(args) == 0


def test_wake_bench_reads_the_settled_wake(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param en_period=1 periods_after=14 sample_lead=0.02 fclk_high=2meg\n"
                    ".param settled_periods=40 settled_lead=20n\n")
    for quarter in range(4):
        filter_record(tmp_path / f"wake_{quarter}.txt", 2e6, [0.0] * 5 + [0.9] * 13, 1.0, 32e-6)
    # after 40 periods of power-down the output reaches its final value in period 47
    filter_record(tmp_path / "wake_settled.txt", 2e6, [0.0] * 46 + [0.9] * 10, 1.0, 32e-6)
    args = ["wake", "--deck", str(deck), "--dir", str(tmp_path), "--range", "high"]
    assert measure.main(args + ["--settled"]) == 0
    settled = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("settled_settle_us")]
    assert settled == pytest.approx([(47.48 - 40) * 0.5 + 0.02])
    # a wake that never settles, or a deck without the power-down's length, is no figure
    filter_record(tmp_path / "wake_settled.txt", 2e6, [0.0] * 46 + [0.9, 0.0] * 5, 1.0, 32e-6)
    assert measure.main(args + ["--settled"]) == 1
    deck.write_text("* t\n.param en_period=1 periods_after=14 sample_lead=0.02 fclk_high=2meg\n")
    assert measure.main(args + ["--settled"]) == 1


def ramp_record(path, clear_low):
    """Write a supply start of an ideal filter: the supply ramps over 2 us, CLEAR_N is low
    at the instants for which clear_low is true, and the output settles from period 6 on."""
    period = 0.5e-6
    lines = [" time iout vin vb supply clear"]
    for k, level in enumerate([0.0] * 6 + [0.9] * 12):
        for t in (k * period, (k + 0.999) * period):
            supply = min(1.2, 0.6e6 * t)
            clear = 0.0 if clear_low(t) else supply
            lines.append(f" {t:.12e} {level * 32e-6:.12e} 0.2 0.16 {supply:.12e} {clear:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_wake_bench_reads_the_supply_ramp(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param en_period=1 periods_after=12 sample_lead=0.02 fclk_high=2meg\n")
    for quarter in range(4):
        filter_record(tmp_path / f"wake_{quarter}.txt", 2e6, [0.0] * 5 + [0.9] * 13, 1.0, 32e-6)
    args = ["wake", "--deck", str(deck), "--dir", str(tmp_path), "--range", "high"]

    print("a clear that rises twice is released at its second rise")
    ramp_record(tmp_path / "wake_ramp.txt", lambda t: t < 0.4e-6 or 0.9e-6 < t < 1.2e-6)
    assert measure.main(args + ["--ramp"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if line.startswith("ramp_"))
    # the output enters its band at the end of phase 1 of period 6, counted from t = 0
    assert float(figures["ramp_settle_us"]) == pytest.approx(6.48 * 0.5, abs=1e-3)
    # the first sample with the clear high for good is at 1.4995 us
    assert float(figures["ramp_release_v"]) == pytest.approx(0.6 * 1.4995, abs=1e-3)

    print("a clear that never rises fails, one that never fell reports the supply at the start")
    ramp_record(tmp_path / "wake_ramp.txt", lambda t: True)
    assert measure.main(args + ["--ramp"]) == 1
    ramp_record(tmp_path / "wake_ramp.txt", lambda t: False)
    assert measure.main(args + ["--ramp"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if line.startswith("ramp_"))
    assert float(figures["ramp_release_v"]) == pytest.approx(0.0)

    print("a record without the supply columns, or none at all, fails")
    filter_record(tmp_path / "wake_ramp.txt", 2e6, [0.9] * 18, 1.0, 32e-6)
    assert measure.main(args + ["--ramp"]) == 1
    (tmp_path / "wake_ramp.txt").unlink()
    assert measure.main(args + ["--ramp"]) == 1
    assert measure.main(args) == 0


# start-up

def test_last_exit_finds_the_last_time_outside_the_band():
    times = [k * 1e-7 for k in range(100)]
    values = [1.0 if t < 2e-6 else 0.5 for t in times]
    values[40] = 0.6
    # the last point outside 1% of 0.5 is at 4 us, counted from 1 us
    assert measure.last_exit(times, values, 1e-6) == pytest.approx(3e-6)


def test_last_exit_is_zero_when_settled_at_the_start():
    times = [k * 1e-7 for k in range(100)]
    assert measure.last_exit(times, [0.3] * 100, 1e-6) == 0.0


def test_last_exit_fails_when_still_moving():
    times = [k * 1e-7 for k in range(100)]
    values = [1.0 + k for k in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.last_exit(times, values, 0.0)


def test_startup_bench_prints_three_starts_a_range(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param t_en_zero=20n t_en_powerdown=1u t_ramp_long=1m\n")
    for rng, delay in (("high", 1e-6), ("low", 8e-6)):
        for name, start in (("zero", 20e-9), ("powerdown", 1e-6), ("ramp", 1e-3)):
            times = [start + k * 0.1e-6 for k in range(-5, 400)]
            lines = [" time vb vref in ip"]
            for t in times:
                on = t >= start + delay
                lines.append(f" {t:.12e} {0.27 if on else 0.0} 0.9 {4.4e-6 if on else 0} {4.4e-6 if on else 0}")
            (tmp_path / f"startup_{rng}_{name}.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["startup", "--deck", str(deck), "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    high = [float(line.split(" = ")[1]) for line in lines if line.startswith("high_us")]
    low = [float(line.split(" = ")[1]) for line in lines if line.startswith("low_us")]
    assert len(high) == 3 and len(low) == 3
    assert max(high) == pytest.approx(0.9, abs=0.11)
    assert max(low) == pytest.approx(7.9, abs=0.11)


def test_startup_that_never_settles_reports_its_record_as_a_lower_bound(tmp_path, capsys):
    deck = tmp_path / "run.sp"
    deck.write_text("* t\n.param t_en_zero=20n t_en_powerdown=1u t_ramp_long=1m\n")
    for rng in ("high", "low"):
        for name, start in (("zero", 20e-9), ("powerdown", 1e-6), ("ramp", 1e-3)):
            times = [start + k * 0.1e-6 for k in range(-5, 400)]
            lines = [" time vb vref in ip"]
            for t in times:
                # the high range's VB creeps up to the end of every record
                vb = 0.27 * (t - times[0]) / (times[-1] - times[0]) if rng == "high" else 0.27
                lines.append(f" {t:.12e} {vb} 0.9 4.4e-6 4.4e-6")
            (tmp_path / f"startup_{rng}_{name}.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["startup", "--deck", str(deck), "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    high = [float(line.split(" = ")[1]) for line in out.splitlines() if line.startswith("high_us")]
    assert max(high) == pytest.approx(39.9, abs=0.11)
    assert "a lower bound" in out


# extrapolation of a settling output

def test_settled_value_is_exact_for_a_geometric_settling():
    final, ratio = 3.0e-6, 7 / 8
    samples = [final - 2e-6 * ratio ** k for k in (10, 11, 12)]
    assert measure.settled_value(samples) == pytest.approx(final, rel=1e-9)


def test_settled_value_keeps_a_settled_output():
    assert measure.settled_value([1.0, 1.0, 1.0]) == 1.0


def test_settled_value_keeps_the_last_sample_when_steps_grow():
    assert measure.settled_value([1.0, 1.1, 1.3]) == 1.3


def test_settled_value_needs_three_samples():
    with pytest.raises(measure.MeasureError):
        measure.settled_value([1.0, 2.0])


# recursion fit

def recursion_samples(gain, loop, offset, inputs, start=0.0):
    outputs = [start]
    for x in inputs[:-1]:
        outputs.append(gain * x + loop * outputs[-1] + offset)
    return outputs


def test_fit_returns_a_known_recursion():
    inputs = [1e-6] * 6 + [3e-6] * 12
    outputs = recursion_samples(1.02, 0.86, 5e-9, inputs, start=4e-6)
    gain, loop, offset, residual = measure.fit_recursion(outputs, inputs)
    assert gain == pytest.approx(1.02, rel=1e-9)
    assert loop == pytest.approx(0.86, rel=1e-9)
    assert offset == pytest.approx(5e-9, rel=1e-6)
    assert residual < 1e-15


def test_fit_sees_a_gain_of_two():
    inputs = [1e-6] * 6 + [3e-6] * 12
    outputs = recursion_samples(1.0, 0.5, 0.0, inputs, start=2e-6)
    doubled = [2 * y for y in outputs]
    gain, loop, _, _ = measure.fit_recursion(doubled, inputs)
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert loop == pytest.approx(0.5, rel=1e-9)


def test_fit_sees_a_late_sample():
    inputs = [1e-6] * 6 + [3e-6] * 12
    outputs = recursion_samples(1.0, 0.875, 0.0, inputs, start=8e-6)
    late = [outputs[0]] + outputs[:-1]
    gain, loop, _, residual = measure.fit_recursion(late, inputs)
    # one period late, the step lands a sample early in the fit
    assert gain < 0.8
    assert residual > 1e-7


def test_fit_refuses_one_input_level_and_short_lists():
    with pytest.raises(measure.MeasureError):
        measure.fit_recursion([1.0, 1.5, 1.75, 1.875, 1.9375, 1.97], [1.0] * 6)
    with pytest.raises(measure.MeasureError):
        measure.fit_recursion([1.0, 2.0, 3.0], [1.0, 2.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.fit_recursion([1.0] * 6, [1.0] * 5)


# settling fit

def test_fitted_level_finds_the_final_value_early():
    samples = [3.0 + 2.0 * 0.875 ** k for k in range(8)]
    assert measure.fitted_level(samples) == pytest.approx(3.0, rel=1e-9)


def test_fitted_level_sees_a_level_twice_as_high():
    samples = [6.0 - 4.0 * 0.8 ** k for k in range(8)]
    assert measure.fitted_level(samples) == pytest.approx(6.0, rel=1e-9)
    assert measure.fitted_level([2 * y for y in samples]) == pytest.approx(12.0, rel=1e-9)


def test_fitted_level_refuses_few_or_growing_samples():
    with pytest.raises(measure.MeasureError):
        measure.fitted_level([1.0, 1.5, 1.75])
    with pytest.raises(measure.MeasureError):
        measure.fitted_level([1.0 * 1.1 ** k for k in range(8)])


def write_code8_records(folder, gain, offset):
    """Records of a code-8 loop whose settled output is gain * 8 * x + offset."""
    for rng, fclk, full_scale in (("high", 2e6, 32e-6), ("low", 250e3, 4e-6)):
        period = 1 / fclk
        vin = 0.25
        shunt = (1.2 - vin) / 10e6
        output = 0.0
        lines = ["time iout vin"]
        for k in range(26):
            level = 0.25 if k < 16 else 0.75
            x = level * 8 / 64 * full_scale + shunt
            final = gain * 8 * x + offset * full_scale
            lines.append(f"{k * period:.9e} {output:.9e} {vin}")
            lines.append(f"{(k + 0.99) * period:.9e} {output:.9e} {vin}")
            output = final + 0.875 * (output - final)
        (folder / f"code8_{rng}.txt").write_text("\n".join(lines) + "\n")


CODE8_DECK = """* code 8 test deck
.param code=8 range_hi=1 settle=8
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.25 y_after=0.75 en_period=1 wake_periods=7
"""


def test_code8_bench_reads_gain_and_offset(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CODE8_DECK)
    write_code8_records(tmp_path, 0.98, 0.03)
    figures = measure.bench_code8(type("Args", (), {"deck": str(deck), "dir": str(tmp_path)}))
    for rng in ("high", "low"):
        assert figures[f"gain_error_{rng}_pct"] == pytest.approx(-2.0, abs=1e-4)
        assert figures[f"offset_{rng}_pct"] == pytest.approx(3.0, abs=1e-4)


def test_code8_bench_fails_on_a_missing_record(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CODE8_DECK)
    write_code8_records(tmp_path, 1.0, 0.0)
    (tmp_path / "code8_low.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_code8(type("Args", (), {"deck": str(deck), "dir": str(tmp_path)}))
