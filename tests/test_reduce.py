"""Tests of layout/reduce.py, the merge of the extracted core's fingers and the test DAC's units."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "layout", "reduce.py")
CASE = os.path.join(HERE, "cases", "reduce_core.spice")
UNITS = os.path.join(HERE, "cases", "reduce_units.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce  # noqa: E402


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_merge_with_drain_and_source_either_way():
    with open(CASE) as fh:
        out = reduce.reduce(fh.readlines())
    mos = [d for d in devices(out) if "fet" in d[5]]
    assert len(mos) == 2
    merged = mos[0]
    assert merged[1:5] == ["d", "g", "s", "b"]
    params = dict(p.split("=") for p in merged[6:])
    assert float(params["w"]) == 80 and float(params["nf"]) == 2 and float(params["l"]) == 2
    assert float(params["ad"]) == pytest.approx(11.6)
    assert float(params["as"]) == pytest.approx(5.8)
    assert float(params["pd"]) == pytest.approx(80.58)


def test_other_length_and_passives_kept():
    with open(CASE) as fh:
        out = reduce.reduce(fh.readlines())
    assert any(line.startswith("X2 ") and "l=1 " in line for line in out)
    assert "X3 d vss vss sky130_fd_pr__res_high_po_1p41 l=12.25\n" in out
    assert "Cw0 d s 1.5e-15\n" in out
    assert out[-1].startswith(".ends")


def test_command_writes_file(tmp_path):
    target = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, SCRIPT, CASE, str(target)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "3 MOS fingers written as 2 devices" in run.stdout
    assert target.read_text().count("nf=") == 2


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=x w=1 l=0.15\n.ends x\n")
    run = subprocess.run([sys.executable, SCRIPT, str(bad), str(tmp_path / "o")], capture_output=True, text=True)
    assert run.returncode != 0 and "not a number" in run.stderr


def test_three_terminal_mos_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(["X0 d g s sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15\n"])


def test_not_a_netlist_fails(tmp_path):
    text = tmp_path / "text.spice"
    text.write_text("hello\n")
    run = subprocess.run([sys.executable, SCRIPT, str(text), str(tmp_path / "o")], capture_output=True, text=True)
    assert run.returncode != 0


def test_scale_suffixes_read():
    assert reduce.number("1.15074k") == pytest.approx(1150.74)
    assert reduce.number("2meg") == pytest.approx(2e6)
    assert reduce.number("3.5u") == pytest.approx(3.5e-6)
    assert reduce.number("-4e-3") == pytest.approx(-0.004)
    with pytest.raises(ValueError):
        reduce.number("1.2x")
    with pytest.raises(ValueError):
        reduce.number("k")


def test_fingers_with_suffixed_perimeters_merge():
    lines = ["X1 d g s b sky130_fd_pr__pfet_01v8 ad=1 pd=1.2k as=1 ps=1 w=10 l=1\n",
             "X2 s g d b sky130_fd_pr__pfet_01v8 ad=2 pd=1 as=1 ps=0.3k w=10 l=1\n"]
    params = dict(p.split("=") for p in devices(reduce.reduce(lines))[0][6:])
    assert float(params["pd"]) == pytest.approx(1500)
    assert float(params["ps"]) == pytest.approx(2)
    assert float(params["ad"]) == pytest.approx(2)
    assert float(params["as"]) == pytest.approx(3)


def units(path):
    with open(path) as fh:
        return reduce.reduce(fh.readlines(), units=True)


def test_units_merge_as_one_unit_times_m_with_drain_and_source_either_way():
    out = units(UNITS)
    bit = [d for d in devices(out) if d[1:5] == ["s", "g", "vdd", "vdd"]]
    assert len(bit) == 1
    params = dict(p.split("=") for p in bit[0][6:])
    assert float(params["w"]) == 2 and float(params["l"]) == 20
    assert params["m"] == "3" and params["mult"] == "3"
    assert float(params["ad"]) == pytest.approx(0.29)
    assert float(params["as"]) == pytest.approx((0.58 + 0.58 + 1.16) / 3)
    assert float(params["ps"]) == pytest.approx((4.58 + 4.58 + 8.58) / 3)
    assert "nf" not in params


def test_units_keep_a_lone_device_and_every_other_line():
    out = units(UNITS)
    assert "X3 o sel out vdd sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=1\n" in out
    assert "Cw0 s o 1.5e-15\n" in out and out[-1].startswith(".ends")
    dummy = [dict(p.split("=") for p in d[6:]) for d in devices(out) if d[1:5] == ["vdd"] * 4]
    assert len(dummy) == 1 and dummy[0]["m"] == "2"
    assert float(dummy[0]["as"]) == pytest.approx(950) and float(dummy[0]["ps"]) == pytest.approx(1150)


def test_units_command_writes_file(tmp_path):
    target = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, SCRIPT, "--units", UNITS, str(target)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "6 MOS fingers written as 3 devices" in run.stdout
    assert target.read_text().count(" m=3 mult=3") == 1


def test_units_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    with open(UNITS) as fh:
        bad.write_text(fh.read().replace("as=0.29", "as=0.2x9"))
    run = subprocess.run([sys.executable, SCRIPT, "--units", str(bad), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "not a number" in run.stderr


def test_units_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "--units", str(tmp_path / "none.spice"), str(tmp_path / "o")],
                         capture_output=True, text=True)
    assert run.returncode != 0


GROUND_CASE = [
    ".subckt blk vdd vss out a\n",
    "Cw0 a b 2f\n",
    "Cw1 a out 3f\n",
    "Cw2 b vss 1f\n",
    "Cw3 vdd vss 5f\n",
    "Cw4 b c 0.5f\n",
    "Cw5 c vdd 4f\n",
    ".ends blk\n",
]


def capacitors(lines):
    """Capacitance in fF by (net, net), summed over lines."""
    caps = {}
    for line in lines:
        if line[0] == "C":
            _, a, b, value = line.split()
            caps[(a, b)] = caps.get((a, b), 0.0) + reduce.number(value) * 1e15
    return caps


def fF(value):
    return pytest.approx(value, rel=1e-6, abs=0)


def test_couplings_between_inner_nets_grounded():
    caps = capacitors(reduce.ground_couplings(GROUND_CASE, ["out"]))
    assert caps[("a", "out")] == fF(3)
    assert caps[("vdd", "vss")] == fF(5)
    assert caps[("a", "vss")] == fF(2)
    assert caps[("b", "vss")] == fF(3.5)
    assert caps[("c", "vss")] == fF(0.5)
    assert ("a", "b") not in caps and ("b", "c") not in caps


def test_capacitance_to_vdd_stays_on_vdd():
    caps = capacitors(reduce.ground_couplings(GROUND_CASE, ["out"]))
    assert caps[("c", "vdd")] == fF(4)
    assert caps[("c", "vss")] == fF(0.5)


def test_unequal_totals_not_swapped():
    lines = [".subckt blk vss a b\n", "Cw0 a vss 1f\n", "Cw1 b vss 7f\n", ".ends blk\n"]
    caps = capacitors(reduce.ground_couplings(lines, []))
    assert caps[("a", "vss")] == fF(1) and caps[("b", "vss")] == fF(7)
    lines = [".subckt blk vss a b\n", "Cw0 b vss 7f\n", "Cw1 a vss 1f\n", ".ends blk\n"]
    caps = capacitors(reduce.ground_couplings(lines, []))
    assert caps[("a", "vss")] == fF(1) and caps[("b", "vss")] == fF(7)


def test_total_capacitance_of_each_net_kept():
    for keep in (["out"], []):
        caps = capacitors(reduce.ground_couplings(GROUND_CASE, keep))
        total_b = sum(c for nets, c in caps.items() if "b" in nets)
        assert total_b == fF(3.5)


def test_kept_net_keeps_its_coupling_either_order():
    lines = [".subckt blk vss out a\n", "Cw0 out a 3f\n", "Cw1 a out 1f\n", ".ends blk\n"]
    caps = capacitors(reduce.ground_couplings(lines, ["out"]))
    assert caps[("out", "a")] == fF(3)
    assert caps[("a", "out")] == fF(1)


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.ground_couplings([".subckt blk vss a\n", "Cw0 a b 2x\n", ".ends blk\n"], [])
    with pytest.raises(reduce.ReduceError):
        reduce.ground_couplings([".subckt blk vss a\n", "Cw0 a b\n", ".ends blk\n"], [])


def test_ground_option_writes_file(tmp_path):
    src = tmp_path / "blk.spice"
    src.write_text("".join(GROUND_CASE))
    dst = tmp_path / "blk_chain.spice"
    subprocess.run([sys.executable, SCRIPT, "--ground", "out", str(src), str(dst)], check=True)
    caps = capacitors(dst.read_text().splitlines(True))
    assert ("a", "b") not in caps
    assert caps[("b", "vss")] == fF(3.5)
