"""Tests of bench/post/dac_linearity.py, the DNL/INL calculation of the dac bench."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "dac_linearity.py"
CASE_STEP = ROOT / "tests" / "cases" / "dac_codes_step.txt"

sys.path.insert(0, str(SCRIPT.parent))
import dac_linearity as dl  # noqa: E402


def run(path=None, env_dir=None):
    """Run the script as signoff does; return (exit code, figures dict, stdout)."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    args = [sys.executable, str(SCRIPT)] + ([str(path)] if path is not None else [])
    p = subprocess.run(args, capture_output=True, text=True, env=env, check=False)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name.strip()] = float(value)
    return p.returncode, figs, p.stdout


def write(tmp_path, values, name="dac_codes.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{k} {v!r}\n" for k, v in enumerate(values)))
    return path


def test_ideal_ramp_is_zero(tmp_path):
    code, figs, _ = run(write(tmp_path, [2.0 + 3.1 * k for k in range(64)]))
    assert code == 0
    assert figs["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figs["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figs["inl_mid_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figs["lsb_uv"] == pytest.approx(3.1, rel=1e-6)
    assert figs["lsb_mt"] == pytest.approx(0.1, rel=1e-6)


def test_case_file_one_step_of_one_and_a_half_lsb():
    # tests/cases/dac_codes_step.txt: step 31 -> 32 is 1.5 codes; figures worked out by hand
    code, figs, _ = run(CASE_STEP)
    assert code == 0
    assert figs["dnl_lsb"] == pytest.approx(0.488189, abs=2e-6)
    assert figs["inl_lsb"] == pytest.approx(0.244094, abs=2e-6)
    assert figs["inl_mid_lsb"] == pytest.approx(0.236220, abs=2e-6)
    assert figs["lsb_uv"] == pytest.approx(3.124603, abs=2e-6)
    assert figs["lsb_mt"] == pytest.approx(0.100794, abs=2e-6)


def test_signs_of_dnl_and_inl():
    values = [v for _, v in (l.split() for l in CASE_STEP.read_text().splitlines()
                             if l and not l.startswith("*"))]
    lsb, dnl, inl = dl.linearity([float(v) for v in values])
    assert dnl[31] == pytest.approx(+0.488189, abs=2e-6)  # DNL of code 32 (index 31) is positive
    assert dnl[0] == pytest.approx(-0.007874, abs=2e-6)
    assert inl[31] == pytest.approx(-0.244094, abs=2e-6)  # below the end-point line before
    assert inl[32] == pytest.approx(+0.244094, abs=2e-6)  # above it after
    assert inl[0] == 0.0 and inl[63] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first,second,mid", [(+0.2, -0.4, 0.2), (-0.4, +0.2, 0.4)])
def test_unequal_errors_in_both_orders(tmp_path, first, second, mid):
    # code 20 and code 40 displaced (end points exact, LSB = 1 uV): DNL +-first at 20/21,
    # +-second at 40/41; the worst, 0.4, is picked whichever comes first and whatever its sign
    values = [float(k) for k in range(64)]
    values[20] += first
    values[40] += second
    code, figs, _ = run(write(tmp_path, values))
    assert code == 0
    assert figs["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figs["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figs["inl_mid_lsb"] == pytest.approx(mid, abs=1e-9)
    assert figs["lsb_uv"] == pytest.approx(1.0, abs=1e-12)


def test_reads_signoff_dir(tmp_path):
    write(tmp_path, [3.1 * k for k in range(64)])
    code, figs, _ = run(env_dir=tmp_path)
    assert code == 0 and figs["lsb_uv"] == pytest.approx(3.1)


def _fails(path=None, env_dir=None):
    code, _, out = run(path, env_dir)
    assert code != 0
    assert out.strip() == ""  # no figure printed


def test_missing_file_fails(tmp_path):
    _fails(tmp_path / "absent.txt")
    _fails(env_dir=tmp_path)  # SIGNOFF_DIR without dac_codes.txt


def test_no_signoff_dir_fails():
    _fails()


@pytest.mark.parametrize("n", [0, 63, 65])
def test_wrong_number_of_codes_fails(tmp_path, n):
    _fails(write(tmp_path, [3.1 * k for k in range(n)]))


def test_nan_fails(tmp_path):
    values = [3.1 * k for k in range(64)]
    values[17] = math.nan
    _fails(write(tmp_path, values))


def test_inf_fails(tmp_path):
    values = [3.1 * k for k in range(64)]
    values[63] = math.inf
    _fails(write(tmp_path, values))


def test_garbled_text_fails(tmp_path):
    path = write(tmp_path, [3.1 * k for k in range(64)])
    lines = path.read_text().splitlines()
    lines[30] = "30 3.1e-5x"
    path.write_text("\n".join(lines) + "\n")
    _fails(path)
    lines[30] = "Error: no such vector"
    path.write_text("\n".join(lines) + "\n")
    _fails(path)


def test_codes_out_of_order_fail(tmp_path):
    path = write(tmp_path, [3.1 * k for k in range(64)])
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    _fails(path)


def test_falling_output_fails(tmp_path):
    # a swapped polarity (output falls with the code) is not a DAC that meets its definition
    _fails(write(tmp_path, [-3.1 * k for k in range(64)]))


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "dac_codes.txt"
    path.write_bytes(bytes(range(256)))
    _fails(path)
