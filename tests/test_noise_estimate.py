# Tests of the noise estimate

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_estimate  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_estimate.py")
TERMS = """code_now = 3.200000e+01
sampled_in_na = 3.000000e+00
sampled_fb_na = 4.000000e+00
output_na = 2.000000e+00
"""


def test_known_answers():
    print("noise estimate: known answers")
    # code 32: the loop variance grows by 1 / (1 - 0.25), and the DC gain is 2
    assert noise_estimate.input_referred(32, 3, 4, 0) == pytest.approx(0.5 * 5 * (4 / 3) ** 0.5)
    assert noise_estimate.input_referred(32, 0, 0, 2) == pytest.approx(1.0)
    # code 63: nearly no recursion and unit gain
    assert noise_estimate.input_referred(63, 3, 4, 0) == pytest.approx(63 / 64 * 5 / (1 - 1 / 64 ** 2) ** 0.5)


def test_loop_and_output_terms_are_not_swapped():
    print("noise estimate: loop against output term")
    loop = noise_estimate.input_referred(8, 2, 0, 0)
    output = noise_estimate.input_referred(8, 0, 0, 2)
    assert output == pytest.approx(0.25)
    assert loop == pytest.approx(0.125 * 2 / (1 - 0.875 ** 2) ** 0.5)
    assert noise_estimate.input_referred(8, 0, 2, 0) == pytest.approx(loop)


def test_terms_are_read_by_name():
    print("noise estimate: reading terms")
    terms = noise_estimate.read_terms("other = 1\n" + TERMS)
    assert terms == {"code_now": 32, "sampled_in_na": 3, "sampled_fb_na": 4, "output_na": 2}


@pytest.mark.parametrize("text", [
    TERMS.replace("output_na = 2.000000e+00\n", ""),
    TERMS.replace("4.000000e+00", "nan"),
    TERMS.replace("4.000000e+00", "4.0.0"),
    TERMS.replace("3.000000e+00", "-3"),
    TERMS.replace("3.200000e+01", "0"),
    "",
])
def test_missing_or_garbled_terms_fail(text):
    print("noise estimate: bad terms")
    with pytest.raises(noise_estimate.TermError):
        noise_estimate.read_terms(text)


def test_command_prints_the_figure_or_fails(tmp_path):
    print("noise estimate: command line")
    good = tmp_path / "noise_terms.txt"
    good.write_text(TERMS)
    result = subprocess.run([sys.executable, SCRIPT, str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "estimate from .noise" in result.stdout
    assert "input_low_na = 3.055" in result.stdout
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "input_low_na" not in result.stdout
