import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "plots.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))
import chain  # noqa: E402
import plots  # noqa: E402

CELLS = "* The cells of bench {bench}\n* core, extracted by the project\n* core\n* tdac\n"
OLD_TESTMODE = {"start_high": 1, "release_ok": 1, "bop_mag_mt": 2.0119, "trip_code": 20,
                "trip_mt": 1.95, "trip_err_mt": -0.0619}


def loop_table(first, second, bop, brp):
    """A trip run whose ramps come in the given order ("up", "down"); out rises at bop on the
    rising ramp and falls at brp on the falling one."""
    cols = {"time": [], "v(bmt)": [], "v(out)": [], "v(vdd)": []}
    out = 0.0 if first == "up" else 1.8
    def add(field):
        nonlocal out
        if 0 < bop <= field <= 2.95 or field >= 4.5:
            out = 1.8
        if -2.95 <= field <= brp < 0 or field <= -4.5:
            out = 0.0
        for name, value in zip(cols, (len(cols["time"]) * 1e-6, field, out, 1.8)):
            cols[name].append(value)
    for ramp in (first, second):
        for _ in range(4):
            add(-4.5 if ramp == "up" else 4.5)
        for k in range(27):
            add(1.45 + 0.05 * k if ramp == "up" else -1.45 - 0.05 * k)
    return cols


def write_run(folder, trip_dat=CASES / "plots_loop.dat", testmode=None, samples=2):
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"name": "shaft_trip", "version": "1.6c",
                                                    "verdict": "OPEN"}))
    def run(bench, name, post):
        path = folder / "spec" / bench / name
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(CELLS.format(bench=bench))
        (path / "post.log").write_text("".join(f"{key} = {value:.6g}\n"
                                               for key, value in post.items()))
        return path
    for name in ("typical", "slow_cold", "fast_hot", "typical_temp_-40", "typical_temp_27",
                 "typical_temp_120"):
        run("trip", name, {"bop_mt": 2.0, "brp_mt": -2.0, "bsum_mt": 0.0, "hyst_mt": 4.0})
    shutil.copy(trip_dat, folder / "spec" / "trip" / "typical" / "trip.dat")
    for name in ("typical", "slow_cold", "fast_hot"):
        run("testmode", name, testmode or OLD_TESTMODE)
    codes = [3.1 * k for k in range(64)]
    path = run("dac", "typical", {"dnl_lsb": 0.0, "inl_lsb": 0.0})
    (path / "dac_codes.txt").write_text("".join(f"{k} {v!r}\n" for k, v in enumerate(codes)))
    for sample in range(1, samples + 1):
        path = run("dac", f"typical_sample_{sample}", {"dnl_lsb": 0.0})
        bent = [v + 0.3 * sample * (k == 32) for k, v in enumerate(codes)]
        (path / "dac_codes.txt").write_text("".join(f"{k} {v!r}\n" for k, v in enumerate(bent)))
    return folder


def run_script(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out)],
                          capture_output=True, text=True, check=False)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# trip loop

def test_loop_case_comes_back_unswapped():
    cols = chain.read_table(str(CASES / "plots_loop.dat"), ["time", "v(bmt)", "v(out)", "v(vdd)"])
    loop = plots.trip_loop(cols)
    assert loop["bop_mt"] == pytest.approx(2.0, abs=1e-9)
    assert loop["brp_mt"] == pytest.approx(-2.0, abs=1e-9)
    up_fields, up_levels = loop["up"]
    down_fields, down_levels = loop["down"]
    assert up_fields[0] == pytest.approx(1.45) and up_fields[-1] == pytest.approx(2.75)
    assert (up_levels[0], up_levels[-1]) == (0, 1)
    assert down_fields[0] == pytest.approx(-1.45) and down_fields[-1] == pytest.approx(-2.75)
    assert (down_levels[0], down_levels[-1]) == (1, 0)
    assert len(loop["steps"]) == 2


def test_ramp_directions_follow_the_slope():
    cols = loop_table("down", "up", 2.3, -1.7)
    spans = plots.ramps(cols["v(bmt)"])
    assert cols["v(bmt)"][spans["up"][0]] == pytest.approx(1.45)
    assert cols["v(bmt)"][spans["down"][0]] == pytest.approx(-1.45)
    assert spans["down"][0] < spans["up"][0]
    loop = plots.trip_loop(cols)
    assert loop["bop_mt"] == pytest.approx(2.3, abs=0.05)
    assert loop["brp_mt"] == pytest.approx(-1.7, abs=0.05)


def test_flat_field_is_not_a_trip_run():
    with pytest.raises(plots.PlotError):
        plots.ramps([2.0] * 50 + [-2.0] * 50)


# run folders

@pytest.mark.parametrize("name, key", [
    ("typical", ("typical", {}, None)),
    ("slow_cold", ("slow_cold", {}, None)),
    ("typical_temp_-40", ("typical", {"temp": "-40"}, None)),
    ("typical_sample_12", ("typical", {}, 12)),
    ("fast_hot_doff_-100.5_tfirst_2.5u", ("fast_hot", {"doff": "-100.5", "tfirst": "2.5u"}, None)),
])
def test_run_key(name, key):
    assert plots.run_key(name) == key


@pytest.mark.parametrize("name", ["slow_hot", "typical_temp", "typical_sample_x", "typical__27"])
def test_run_key_rejects(name):
    with pytest.raises(plots.PlotError):
        plots.run_key(name)


def test_runs_match_corners_and_temperatures():
    runs = [(plots.run_key(name), Path(name)) for name in
            ("typical", "typical_temp_-40", "typical_temp_27", "typical_sample_1", "fast_hot")]
    assert plots.find_run(runs, "trip", "typical") == Path("typical")
    assert plots.find_run(runs, "trip", "typical", temp=-40) == Path("typical_temp_-40")
    assert plots.find_run(runs, "trip", "typical", temp=27) == Path("typical_temp_27")
    with pytest.raises(plots.PlotError, match="temp=120"):
        plots.find_run(runs, "trip", "typical", temp=120)
    with pytest.raises(plots.PlotError):
        plots.find_run(runs, "trip", "slow_cold")


# testmode figures

def test_test_trip_without_and_with_the_pins():
    point = plots.testmode_point(OLD_TESTMODE, "old")
    assert point["trip_mt"] == pytest.approx(1.95) and not point["pins"]
    new = dict(OLD_TESTMODE, ramp_code=20, done=1)
    assert plots.testmode_point(new, "new")["pins"]
    with pytest.raises(plots.PlotError, match="sequencer"):
        plots.testmode_point(dict(OLD_TESTMODE, ramp_code=19, done=1), "pins")
    with pytest.raises(plots.PlotError, match="sequencer"):
        plots.testmode_point(dict(OLD_TESTMODE, ramp_code=20, done=0), "no done")


@pytest.mark.parametrize("change", [{"trip_err_mt": chain.NO_TRIP_MT}, {"trip_code": -1},
                                    {"trip_err_mt": 0.3}, {"trip_mt": 2.05}])
def test_test_trip_inconsistent_fails(change):
    with pytest.raises(plots.PlotError):
        plots.testmode_point(dict(OLD_TESTMODE, **change), "bad")


def test_garbled_post_log_fails():
    with pytest.raises(plots.PlotError, match="not 'name = number'"):
        plots.read_figures(CASES / "plots_testmode_garbled.log")


def test_envelope():
    assert plots.envelope([[0.1, -0.2], [-0.1, 0.3]]) == ([-0.1, -0.2], [0.1, 0.3])
    with pytest.raises(plots.PlotError):
        plots.envelope([[0.1, 0.2], [0.1]])


def test_source_from_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.format(bench="trip"))
    assert plots.run_source([tmp_path]) == \
        "transistors, core extracted, other blocks from schematic"
    (tmp_path / "cells.spice").write_text("* tdac\n* core\n")
    assert plots.run_source([tmp_path]) == "transistors, every block from its schematic"


# the whole script

def test_plots_of_a_run(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_script(folder, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    for name in plots.PLOTS:
        path = tmp_path / "plots" / f"{name}.png"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < plots.MAX_BYTES
    written = sorted(path.name for path in (tmp_path / "plots").iterdir())
    assert written == sorted(f"{name}.png" for name in plots.PLOTS)


def test_plots_of_a_run_with_the_sequencer_pins(tmp_path):
    testmode = dict(OLD_TESTMODE, ramp_code=20, done=1)
    folder = write_run(tmp_path / "run", testmode=testmode, samples=0)
    assert run_script(folder, tmp_path / "plots").returncode == 0


@pytest.mark.parametrize("spoil", ["garble", "missing data", "missing run", "stale log",
                                   "garbled report"])
def test_a_bad_run_writes_no_plot(tmp_path, spoil):
    folder = write_run(tmp_path / "run")
    if spoil == "garble":
        shutil.copy(CASES / "plots_testmode_garbled.log",
                    folder / "spec" / "testmode" / "slow_cold" / "post.log")
    elif spoil == "missing data":
        (folder / "spec" / "dac" / "typical_sample_2" / "dac_codes.txt").unlink()
    elif spoil == "missing run":
        shutil.rmtree(folder / "spec" / "trip" / "typical_temp_120")
    elif spoil == "stale log":
        log = folder / "spec" / "trip" / "typical" / "post.log"
        log.write_text(log.read_text().replace("bop_mt = 2", "bop_mt = 2.1"))
    else:
        (folder / "report.json").write_text("{\"name\": ")
    result = run_script(folder, tmp_path / "plots")
    assert result.returncode == 2
    assert result.stderr.startswith("plots: ") and not result.stdout
    assert not (tmp_path / "plots").exists()
