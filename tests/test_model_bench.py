# Tests of the model bench measurements

import math
import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import distortion_bench  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = os.path.join(ROOT, "benches", "model.sp")


def step_outputs(loop, gain, inputs, start=0.0):
    outputs = [start]
    for x in inputs[:-1]:
        outputs.append(gain * x + loop * outputs[-1])
    return outputs


def step_inputs(code, full_scale=32e-6, before=6, after=8):
    return [0.25 * full_scale * code / 64] * before + [0.75 * full_scale * code / 64] * after


# pole figures

def test_known_recursion_gives_a_known_pole_error():
    inputs = step_inputs(32)
    transistor = step_outputs(0.5, 1.02, inputs)
    model = step_outputs(0.5 ** 1.1, 1.0, inputs)
    figures, _, _, failure = model_bench.step_figures("high", 32, transistor, model, inputs)
    assert failure is None
    assert figures["pole_error_high_code32_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["pole_code_error_high_code32_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["loop_error_high_code32_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["input_error_high_code32_pct"] == pytest.approx(2.0, abs=1e-6)


def test_factor_of_two_in_loop_gain_is_caught():
    inputs = step_inputs(32, full_scale=4e-6)
    transistor = step_outputs(0.5, 1.0, inputs)
    model = step_outputs(0.25, 1.0, inputs)
    figures, _, _, _ = model_bench.step_figures("low", 32, transistor, model, inputs)
    # ln 4 against ln 2
    assert figures["pole_error_low_code32_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["loop_error_low_code32_pct"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_records_give_the_opposite_sign():
    inputs = step_inputs(8)
    slow = step_outputs(0.88, 1.0, inputs)
    fast = step_outputs(0.86, 1.0, inputs)
    forward, _, _, _ = model_bench.step_figures("high", 8, slow, fast, inputs)
    backward, _, _, _ = model_bench.step_figures("high", 8, fast, slow, inputs)
    assert forward["pole_error_high_code8_pct"] > 10
    assert backward["pole_error_high_code8_pct"] < -10
    assert forward["pole_error_high_code8_pct"] == pytest.approx(
        100 * (math.log(1 / 0.86) / math.log(1 / 0.88) - 1), rel=1e-6)


def test_code63_prints_no_loop_or_input_figure():
    inputs = step_inputs(63)
    outputs = step_outputs(1 / 64, 1.0, inputs)
    figures, _, _, _ = model_bench.step_figures("high", 63, outputs, outputs, inputs)
    assert sorted(figures) == ["pole_error_high_code63_pct"]
    assert figures["pole_error_high_code63_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("loop,reason", [(-0.2, "not above 0"), (0.0, "not above 0"),
                                         (1.0, "not below 1"), (1.3, "not below 1")])
def test_loop_gain_outside_zero_to_one_has_no_pole(loop, reason):
    with pytest.raises(MeasureError, match=reason):
        model_bench.pole_frequency(loop, 2e6)
    inputs = step_inputs(63)
    transistor = step_outputs(loop, 1.0, inputs, start=1e-6)
    model = step_outputs(0.02, 1.0, inputs)
    figures, _, _, failure = model_bench.step_figures("high", 63, transistor, model, inputs)
    assert failure and failure.startswith("transistor step") and reason in failure
    assert "model step" not in failure
    assert "pole_error_high_code63_pct" not in figures


def test_overshooting_model_has_no_pole_either():
    inputs = step_inputs(63)
    transistor = step_outputs(0.01, 1.0, inputs)
    model = step_outputs(-0.03, 1.0, inputs)
    figures, _, fit_model, failure = model_bench.step_figures("high", 63, transistor, model, inputs)
    assert fit_model[1] == pytest.approx(-0.03, abs=1e-9)
    assert failure.startswith("model step") and "changes sign" in failure
    assert "pole_error_high_code63_pct" not in figures


def test_pole_frequency_of_a_known_loop():
    assert model_bench.pole_frequency(0.5, 2e6) == pytest.approx(2e6 * math.log(2) / (2 * math.pi))


# block records

def ideal_mocd_text():
    lines = ["vb_high 0.273", "vb_low 0.275"]
    for code in (0,) + model_bench.BITS + (63,):
        for rng in model_bench.RANGES:
            lines.append(f"keep_{rng}_{code} {1 - code / 64:.9f}")
    return "\n".join(lines) + "\n"


IDEAL_OUTPUT = "output_high_1 3.2e-6\noutput_high_9 28.8e-6\noutput_low_1 0.4e-6\noutput_low_9 3.6e-6\n"


def write_chain_record(path, params, rng, loop_residue, output_residue):
    """Open-chain record of exact recursions, values held around the end of each phase 1."""
    period = 1 / params[f"fclk_{rng}"]
    full_scale = params[f"fs_{rng}"]
    step = int(params["chain_step"])
    last = step + int(params["chain_after"])
    vin = 0.27
    shunt = (params["vcathode"] - vin) / params["rshunt"]
    feed = output = 0.0
    rows = []
    for k in range(last + 2):
        rows.append((feed, output))
        level = params["chain_before"] if k < step else params["chain_after_level"]
        x = level * full_scale + shunt
        feed = (1 + loop_residue) * (x + 1.1 * full_scale) - loop_residue * feed
        output = (1 + output_residue) * feed - output_residue * output
    lines = ["time feed iout vin"]
    for k, (feed, output) in enumerate(rows):
        for instant in (max(0.0, k - 0.499), k + 0.499):
            lines.append(f"{instant * period:.9e} {feed:.9e} {output - 1.1 * full_scale:.9e} {vin}")
    path.write_text("\n".join(lines) + "\n")


def write_ideal_blocks(folder, residue="residue_high 0\nresidue_low 0\n", chain=(0.0, 0.0, 0.0, 0.0)):
    params = model_bench.deck_params(DECK)
    (folder / "model_mocd.txt").write_text(ideal_mocd_text())
    (folder / "model_residue.txt").write_text(residue)
    for rng, loop_residue, output_residue in (("high",) + chain[:2], ("low",) + chain[2:]):
        write_chain_record(folder / f"model_chain_{rng}.txt", params, rng, loop_residue, output_residue)
    (folder / "model_residue_feedback.txt").write_text("residue_feedback_high 0.002\nresidue_feedback_low -0.001\n")
    (folder / "model_output.txt").write_text(IDEAL_OUTPUT)
    for rng, settle in (("high", 2e-6), ("low", 3e-6)):
        lines = ["time vb nb pb_drop"]
        for step in range(121):
            instant = step * 1e-7
            level = 0.0 if instant < 1e-6 + settle else 1.0
            lines.append(f"{instant:.6e} {0.27 * level} {0.5 * level} {0.4 * level}")
        (folder / f"model_wake_{rng}.txt").write_text("\n".join(lines) + "\n")


def test_keep_ratios_add_the_bits():
    measured = {f"keep_high_{code}": 1 - code / 64 for code in (0,) + model_bench.BITS}
    measured["keep_high_63"] = 0.017
    ratios = model_bench.keep_ratios(measured, "high")
    assert ratios[37] == pytest.approx(1 - 37 / 64)
    assert ratios[63] == 0.017
    assert len(ratios) == 63


def test_parameter_file_from_block_records(tmp_path):
    write_ideal_blocks(tmp_path, chain=(0.01, 0.004, -0.002, 0.0))
    (tmp_path / "model_output.txt").write_text(IDEAL_OUTPUT.replace("28.8e-6", "28.928e-6"))
    text = model_bench.model_parameters(str(tmp_path), 1e-6, model_bench.deck_params(DECK))
    assert "gain_error_high 5.000000000e-03" in text
    assert "gain_error_low 0.000000000e+00" in text
    assert "wake_high 1.900000e-06" in text
    assert "wake_low 2.900000e-06" in text
    values = dict(line.split() for line in text.splitlines() if not line.startswith("#"))
    assert float(values["residue_high"]) == pytest.approx(0.01, abs=1e-7)
    assert float(values["output_residue_high"]) == pytest.approx(0.004, abs=1e-7)
    assert float(values["residue_low"]) == pytest.approx(-0.002, abs=1e-7)
    assert float(values["output_residue_low"]) == pytest.approx(0.0, abs=1e-7)
    assert "keep_21_low 6.718750000e-01" in text


@pytest.mark.parametrize("loop_residue,output_residue", [(0.03, -0.01), (-0.01, 0.03)])
def test_chain_residues_in_both_orders(tmp_path, loop_residue, output_residue):
    params = model_bench.deck_params(DECK)
    write_chain_record(tmp_path / "model_chain_high.txt", params, "high", loop_residue, output_residue)
    found = model_bench.chain_residues(str(tmp_path), params, "high")
    assert found == pytest.approx((loop_residue, output_residue), abs=1e-7)


def test_missing_or_garbled_chain_record_fails(tmp_path):
    params = model_bench.deck_params(DECK)
    with pytest.raises(MeasureError, match="model_chain_low.txt"):
        model_bench.chain_residues(str(tmp_path), params, "low")
    (tmp_path / "model_chain_low.txt").write_text("time feed iout\n0 1 2\n1 1 2\n")
    with pytest.raises(MeasureError, match="lacks vin"):
        model_bench.chain_residues(str(tmp_path), params, "low")


def test_missing_block_record_fails(tmp_path):
    (tmp_path / "model_mocd.txt").write_text(ideal_mocd_text())
    with pytest.raises(MeasureError, match="model_output.txt"):
        model_bench.model_parameters(str(tmp_path), 1e-6, model_bench.deck_params(DECK))


@pytest.mark.parametrize("text", ["residue_high 0.01\n", "residue_high 0.01\nresidue_low abc\n",
                                  "residue_high 0.01\nresidue_low 0.1 0.2\n", "residue_high nan\nresidue_low 0\n"])
def test_garbled_block_record_fails(tmp_path, text):
    path = tmp_path / "model_residue.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_block_record(str(path), ["residue_high", "residue_low"])


# whole bench with the ideal model

def write_step_record(path, params, rng, code, loop):
    """Transistor record of an exact recursion, output changing at the end of each phase 1."""
    period = 1 / params[f"fclk_{rng}"]
    full_scale = params[f"fs_{rng}"]
    _, step, last = model_bench.step_window(params)
    vin = 0.27
    shunt = (params["vcathode"] - vin) / params["rshunt"]
    y, values = 0.0, []
    for k in range(last + 2):
        level = params["y_before"] if k < step else params["y_after"]
        values.append(y)
        if k >= 5:
            y = level * full_scale * code / 64 + shunt + loop * y
    lines = ["time iout vin"]
    for k, value in enumerate(values):
        for instant in (max(0.0, k - 0.499), k + 0.499):
            lines.append(f"{instant * period:.9e} {value:.9e} {vin}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("loop_scale,expect_zero", [(1.0, True), (0.5, False)])
def test_bench_end_to_end_with_the_ideal_model(tmp_path, capsys, loop_scale, expect_zero):
    params = model_bench.deck_params(DECK)
    write_ideal_blocks(tmp_path)
    for rng in model_bench.RANGES:
        for code in model_bench.CODES:
            write_step_record(tmp_path / f"model_step_{rng}_{code}.txt", params, rng, code,
                              loop_scale * (1 - code / 64))
    assert model_bench.main(["--deck", DECK, "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("model:"))
    assert len([name for name in printed if name.startswith("pole_error_")]) == 6
    for rng in model_bench.RANGES:
        for code in model_bench.CODES:
            error = float(printed[f"pole_error_{rng}_code{code}_pct"])
            if expect_zero:
                assert error == pytest.approx(0.0, abs=0.01)
            else:
                assert error < -5
        assert float(printed[f"pole_code_error_{rng}_code32_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["residue_feedback_high_pct"]) == pytest.approx(0.2)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_step_with_no_pole_leaves_out_its_figure_alone(tmp_path, capsys):
    params = model_bench.deck_params(DECK)
    write_ideal_blocks(tmp_path)
    for rng in model_bench.RANGES:
        for code in model_bench.CODES:
            loop = -0.03 if (rng, code) == ("high", 63) else 1 - code / 64
            write_step_record(tmp_path / f"model_step_{rng}_{code}.txt", params, rng, code, loop)
    assert model_bench.main(["--deck", DECK, "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if not line.startswith("model:"))
    assert "pole_error_high_code63_pct" not in printed
    assert len([name for name in printed if name.startswith("pole_error_")]) == 5
    assert "no pole_error_high_code63_pct" in captured.err and "transistor step" in captured.err


def test_bench_fails_on_a_missing_step_record(tmp_path, capsys):
    write_ideal_blocks(tmp_path)
    assert model_bench.main(["--deck", DECK, "--dir", str(tmp_path)]) == 1
    assert "model_step_high_8.txt" in capsys.readouterr().err


# distortion bench


def test_thd_of_a_known_second_harmonic():
    count, cycles = 1024, 7
    samples = [math.sin(2 * math.pi * cycles * n / count) + 0.01 * math.sin(4 * math.pi * cycles * n / count)
               for n in range(count)]
    assert distortion_bench.thd_dbc(samples, cycles) == pytest.approx(-40.0, abs=1e-6)
    doubled = [math.sin(2 * math.pi * cycles * n / count) + 0.02 * math.sin(4 * math.pi * cycles * n / count)
               for n in range(count)]
    assert distortion_bench.thd_dbc(doubled, cycles) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-6)


def test_thd_refuses_a_short_record():
    with pytest.raises(MeasureError):
        distortion_bench.thd_dbc([1.0] * 40, 7)


def test_cubic_fit_returns_known_coefficients():
    levels = [0.05 + 0.1 * k for k in range(10)]
    outputs = [32e-6 * (0.01 + 0.99 * u + 0.002 * u ** 2 - 0.003 * u ** 3) for u in levels]
    gain_error, square, cube = distortion_bench.nonlinearity(levels, outputs, 32e-6)
    assert gain_error == pytest.approx(-0.01, abs=1e-9)
    assert square == pytest.approx(0.002 / 0.99, rel=1e-6)
    assert cube == pytest.approx(-0.003 / 0.99, rel=1e-6)


@pytest.mark.parametrize("text", ["high 0.1 1e-6\n", "high 0.1 1e-6 2\n", "middle 0.1 1e-6\n", "high 0.1 abc\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "distortion_output.txt"
    path.write_text(text * 6)
    with pytest.raises(MeasureError):
        distortion_bench.read_sweep(str(path))


def test_missing_sweep_fails(tmp_path, capsys):
    assert distortion_bench.main(["--dir", str(tmp_path)]) == 1
    assert "distortion_output.txt" in capsys.readouterr().err
