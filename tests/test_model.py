"""Tests of the model (model/equations.py) and of its measurements (model/measure.py, agree)."""
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, ROOT)
from model import agree, bench, equations, measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.switch import decide  # noqa: E402

SLOPE = 2 * 0.97 * 60 * 31e-6  # V/mT: k 0.97, A 60, 31 uV/mT, settled
BLOCK_VALUES = {"ip": 1e-4, "vth_high": 6.6e-3, "vth_low": -6.6e-3, "clamp_step": 0.0,
                "preamp_gain": 8.0, "offset": 0.2e-3}


def write_table(path, names, rows):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in rows:
            fh.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def sweep(points_per_decade=20, start=100.0, stop=100e6):
    count = round(math.log10(stop / start) * points_per_decade)
    return [start * 10 ** (i / points_per_decade) for i in range(count + 1)]


def single_pole(freq, corner):
    return [1 / math.sqrt(1 + (f / corner) ** 2) for f in freq]


def write_run(folder, values=BLOCK_VALUES, gain=60.0, k=0.9, corner=250e3, en=10e-9,
              corner_open=None):
    """Tables and values as blocks.spice and dac.spice write them, for a single-pole amplifier."""
    freq = sweep()
    h = single_pole(freq, corner)
    h_open = single_pole(freq, corner_open or corner)
    hin = 31e-6
    write_table(folder / "ac_closed.dat", ["frequency", "hout", "hin"],
                [(f, gain * hin * x, hin) for f, x in zip(freq, h)])
    write_table(folder / "ac_open.dat", ["frequency", "hout", "hin", "hab"],
                [(f, gain * hin * x, hin, k * gain * hin * x) for f, x in zip(freq, h_open)])
    write_table(folder / "noise_closed.dat", ["frequency", "onoise_spectrum"],
                [(f, gain * x * en) for f, x in zip(freq, h)])
    with open(folder / "blocks.out", "w") as fh:
        for name, value in values.items():
            fh.write(f"{name} {value:.9g}\n")
    with open(folder / "dac.out", "w") as fh:
        fh.write(f"inject_code63 {-2.5e-3 + 63 * 3.1e-6:.9g} {-2.5e-3 - 63 * 3.1e-6:.9g}\n")


# equations

def test_operate_point_known_answer():
    assert equations.switch_point_mt(-7.2e-3, 0.0, SLOPE) == pytest.approx(1.995, abs=0.005)
    assert equations.switch_point_mt(7.2e-3, 0.0, SLOPE) == pytest.approx(-1.995, abs=0.005)


def test_slope_is_twice_k_a_s():
    assert equations.slope_v_per_mt(0.97, 60, 1.0, 31e-6) == pytest.approx(SLOPE)


def test_positive_offset_moves_both_points_down():
    vos = 0.3e-3
    shift_op = equations.switch_point_mt(-7.2e-3, vos, SLOPE) - equations.switch_point_mt(
        -7.2e-3, 0.0, SLOPE)
    shift_rp = equations.switch_point_mt(7.2e-3, vos, SLOPE) - equations.switch_point_mt(
        7.2e-3, 0.0, SLOPE)
    assert shift_op == pytest.approx(-vos / SLOPE)
    assert shift_rp == pytest.approx(-vos / SLOPE)


def test_offset_at_ab_signs():
    # the clamp's step adds to V(a) - V(b), the comparator's offset is subtracted
    assert equations.offset_at_ab_v(0.5e-3, 0.1e-3) == pytest.approx(-0.4e-3)


def test_vab_decides_as_switch():
    # state low: high decided exactly where model.switch.decide operates
    bop = equations.switch_point_mt(-7.2e-3, 0.1e-3, SLOPE)
    brp = equations.switch_point_mt(7.2e-3, 0.1e-3, SLOPE)
    for field in (bop - 0.01, bop + 0.01):
        assert (equations.vab_v(field, -7.2e-3, 0.1e-3, SLOPE) > 0) == decide(
            False, field, bop, brp)
    for field in (brp - 0.01, brp + 0.01):
        assert (equations.vab_v(field, 7.2e-3, 0.1e-3, SLOPE) > 0) == decide(
            True, field, bop, brp)


def test_sensitivity_and_drift():
    assert equations.sensitivity_v_per_mt(100e-6, 27) == pytest.approx(31e-6)
    assert equations.sensitivity_v_per_mt(100e-6, 127) == pytest.approx(31e-6 * 1.08)


def test_settled_fraction():
    assert equations.settled_fraction(1e9, 1e9) == pytest.approx(1.0)
    half = math.log(2) / (2 * math.pi * equations.PHASE_S)
    assert equations.settled_fraction(half, half) == pytest.approx(1 / 3)


def test_noise_known_answer():
    slope = 2 * 60 * 31e-6
    assert equations.noise_mt(10e-9, 200e3, 200e3, 1.0, 60, slope) == pytest.approx(
        0.10202, rel=1e-3)


@pytest.mark.parametrize("closed, opened", [(300e3, 400e3), (400e3, 300e3)])
def test_noise_takes_k_and_both_phases(closed, opened):
    # 10 nV/rtHz x sqrt(700 kHz) x 0.88 x 60 / (2 x 0.88 x 60 x 31 uV/mT)
    slope = 2 * 0.88 * 60 * 31e-6
    assert equations.noise_mt(10e-9, closed, opened, 0.88, 60, slope) == pytest.approx(
        10e-9 * math.sqrt(700e3) / (2 * 31e-6), rel=1e-6)


def test_settled_fraction_unequal_poles():
    closed = math.exp(-2 * math.pi * 30e3 * equations.PHASE_S)
    opened = math.exp(-2 * math.pi * 300e3 * equations.PHASE_S)
    expected = (1 - closed) * (1 - opened) / (1 - closed * opened)
    assert equations.settled_fraction(30e3, 300e3) == pytest.approx(expected)
    assert equations.settled_fraction(300e3, 30e3) == pytest.approx(expected)
    assert expected < 0.95


def test_trip_code():
    assert equations.trip_code(2.0, -2.0, 0.1) == 20
    assert equations.trip_code(2.0, -2.0, 0.11) == 19
    assert equations.trip_code(7.0, -7.0, 0.1) is None


def params(**change):
    base = dict(gain=60.0, f3db_closed_hz=1e9, f3db_open_hz=1e9, bn_closed_hz=200e3,
                bn_open_hz=200e3, k=0.97, vth_high_v=7.2e-3, vth_low_v=-7.2e-3,
                comparator_offset_v=0.0, clamp_step_v=0.0, ip_a=100e-6, temp_c=27.0,
                en_v=10e-9, lsb_v=3.1e-6)
    base.update(change)
    return equations.Parameters(**base)


def test_predict_symmetric():
    figures = equations.predict(params())
    assert figures["bop_mt"] == pytest.approx(1.9953, abs=1e-3)
    assert figures["brp_mt"] == pytest.approx(-1.9953, abs=1e-3)
    assert figures["bsum_mt"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lsb_mt"] == pytest.approx(0.1)
    assert figures["trip_code"] == 20
    assert figures["test_trip_mt"] == pytest.approx(1.95)


@pytest.mark.parametrize("high, low", [(7.3e-3, -7.1e-3), (7.1e-3, -7.3e-3)])
def test_bsum_of_asymmetric_threshold(high, low):
    figures = equations.predict(params(vth_high_v=high, vth_low_v=low))
    assert figures["bsum_mt"] == pytest.approx(0.2e-3 / SLOPE, rel=1e-3)
    assert figures["bop_mt"] == pytest.approx(-low / SLOPE, rel=1e-3)


def test_predict_offset_shifts_sum():
    figures = equations.predict(params(comparator_offset_v=0.5e-3))
    assert figures["bop_mt"] + figures["brp_mt"] == pytest.approx(2 * 0.5e-3 / SLOPE, rel=1e-3)


# measurements

def test_f3db_and_noise_bandwidth_single_pole():
    freq = sweep()
    h = single_pole(freq, 250e3)
    assert measure.f3db_hz(freq, h) == pytest.approx(250e3, rel=0.01)
    assert measure.noise_bandwidth_hz(freq, h) == pytest.approx(math.pi / 2 * 250e3, rel=0.02)


def test_short_sweep_fails():
    freq = sweep(stop=1e6)
    with pytest.raises(MeasureError):
        measure.noise_bandwidth_hz(freq, single_pole(freq, 250e3))
    freq = sweep(stop=100e3)
    with pytest.raises(MeasureError):
        measure.f3db_hz(freq, single_pole(freq, 250e3))


def test_at_frequency_outside_sweep_fails():
    with pytest.raises(MeasureError):
        measure.at_frequency([1e3, 1e4], [1.0, 2.0], 1e5)


def test_read_parameters_known_answer(tmp_path):
    write_run(tmp_path)
    p, extra = bench.read_parameters(tmp_path, 27.0)
    assert p.gain == pytest.approx(60.0)
    assert p.k == pytest.approx(0.9)
    assert p.f3db_closed_hz == pytest.approx(250e3, rel=0.01)
    assert p.bn_open_hz == pytest.approx(math.pi / 2 * 250e3, rel=0.02)
    assert p.en_v == pytest.approx(10e-9, rel=1e-3)
    assert p.lsb_v == pytest.approx(3.1e-6)
    assert p.comparator_offset_v == pytest.approx(0.2e-3)
    assert extra["preamp_gain"] == pytest.approx(8.0)


def test_read_parameters_every_field(tmp_path):
    # every value unequal, so a swapped, doubled or misread one shows
    values = {"ip": 101e-6, "vth_high": 7.3e-3, "vth_low": -7.1e-3, "clamp_step": 40e-6,
              "preamp_gain": 8.0, "offset": 0.2e-3}
    write_run(tmp_path, values=values, corner=250e3, corner_open=300e3)
    p, _ = bench.read_parameters(tmp_path, 100.0)
    assert p.ip_a == pytest.approx(101e-6)
    assert p.vth_high_v == pytest.approx(7.3e-3)
    assert p.vth_low_v == pytest.approx(-7.1e-3)
    assert p.clamp_step_v == pytest.approx(40e-6)
    assert p.comparator_offset_v == pytest.approx(0.2e-3)
    assert p.temp_c == 100.0
    assert p.f3db_closed_hz == pytest.approx(250e3, rel=0.01)
    assert p.f3db_open_hz == pytest.approx(300e3, rel=0.01)
    assert p.bn_closed_hz == pytest.approx(math.pi / 2 * 250e3, rel=0.02)
    assert p.bn_open_hz == pytest.approx(math.pi / 2 * 300e3, rel=0.02)

    # B_OP by hand: -(V_th,low + clamp step - offset) / (2 k A s S_I I_p) at 100 C
    sensitivity = 310 * (1 + 800e-6 * 73) * 101e-6 * 1e-3
    settled = equations.settled_fraction(p.f3db_closed_hz, p.f3db_open_hz)
    slope = 2 * 0.9 * 60 * settled * sensitivity
    figures = equations.predict(p)
    assert figures["bop_mt"] == pytest.approx((7.1e-3 - 40e-6 + 0.2e-3) / slope, rel=1e-6)
    assert figures["brp_mt"] == pytest.approx((-7.3e-3 - 40e-6 + 0.2e-3) / slope, rel=1e-6)


@pytest.mark.parametrize("case", ["model_values_nan.out", "model_values_no_offset.out",
                                  "model_values_garbled.out"])
def test_bad_values_fail(tmp_path, case):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), tmp_path / "blocks.out")
    with pytest.raises(MeasureError):
        bench.read_parameters(tmp_path, 27.0)


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "noise_closed.dat")
    with pytest.raises(MeasureError):
        bench.read_parameters(tmp_path, 27.0)


def test_one_chop_state_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "dac.out").write_text("inject_code63 -0.0023\n")
    with pytest.raises(MeasureError):
        bench.read_parameters(tmp_path, 27.0)


def test_noise_on_other_frequencies_fails(tmp_path):
    write_run(tmp_path)
    freq = sweep(points_per_decade=10)
    write_table(tmp_path / "noise_closed.dat", ["frequency", "onoise_spectrum"],
                [(f, 1e-6) for f in freq])
    with pytest.raises(MeasureError):
        bench.read_parameters(tmp_path, 27.0)


def test_log_failures():
    assert measure.log_failures(os.path.join(CASES, "model_log_failed_measure.log"))
    assert measure.log_failures(os.path.join(CASES, "model_log_klu.log"))
    assert measure.log_failures(os.path.join(CASES, "model_log_stopped.log")) == []
    with pytest.raises(MeasureError):
        measure.log_failures(os.path.join(CASES, "no_such.log"))


def test_environment_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        bench.environment()


# agree: the chain's operate point on the narrow ramp

def ramp_table(trip_mt, start=1.6, stop=2.4, vdd=1.8):
    """-4.5 mT for 25 us, then a ramp at 0.02 mT a period; out rises at trip_mt (None: never)."""
    rows, t = [], 0.0
    while t <= 425e-6:
        field = -4.5 if t < 25.2e-6 else start + (stop - start) * (t - 25.2e-6) / 400e-6
        high = trip_mt is not None and t >= 25.2e-6 and field >= trip_mt
        rows.append((t, field, vdd if high else 0.0, vdd))
        t += 0.5e-6
    return {name: [row[i] for row in rows]
            for i, name in enumerate(["time", "v(bmt)", "v(out)", "v(vdd)"])}


def test_agree_operate_point():
    assert agree.operate_point(ramp_table(2.03), 1.55, 2.45) == pytest.approx(2.03, abs=0.002)


def test_agree_edge_at_ramp_start_is_no_trip():
    assert agree.operate_point(ramp_table(1.0), 1.55, 2.45) is None


def test_agree_no_edge():
    assert agree.operate_point(ramp_table(None), 1.55, 2.45) is None


def test_agree_field_outside_window_fails():
    with pytest.raises(MeasureError):
        agree.operate_point(ramp_table(2.03), 3.0, 3.5)
