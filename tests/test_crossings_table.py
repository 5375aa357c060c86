"""Tests of bench/post/crossings_table.py, the results table of make crossings."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "crossings_table.py"

CONFIG = """
kind = "models"

[[spec]]
name = "steps_operate"
figure = "steps.latency_us"
max = 20
unit = "us"

[[spec]]
name = "por_release"
figure = "por.release_us"
min = 2
max = 20
unit = "us"

[[spec]]
name = "clkgen_nonoverlap"
figure = "clkgen.nonoverlap_ns"
min = 5
unit = "ns"
stretch = true

[[spec]]
name = "latch_resolves"
figure = "resolve.wrong_decisions"
max = 0
"""

VALUES = """row,where,value,unit,netlist
steps_operate,slow_hot rplate=0.73,14.77,us,schematic
steps_operate,fast_cold rplate=1.27,24.76,us,schematic
por_release,slow_hot tramp=1u,1.5,us,schematic
por_release,fast_cold tramp=1u,9.15,us,schematic
por_release,fast_hot_1v62 tramp=1u,20.5,us,schematic
clkgen_nonoverlap,fast_cold,7.33,ns,schematic
clkgen_nonoverlap,slow_hot,4.2,ns,schematic
clkgen_nonoverlap,fast_hot_1v62,5,ns,schematic
"""

REPORT = {
    "verdict": "FAIL",
    "checks": {"spec": {"items": [
        {"name": "steps_operate", "status": "fail", "text": "24.76 us (at most 20)"},
        {"name": "por_release", "status": "fail", "text": "20.5 us"},
        {"name": "latch_resolves", "status": "error", "text": "1 of 3 runs gave no value"},
    ]}},
}


def make_run(tmp_path, values=VALUES, report=None, config=CONFIG):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(values)
    (tmp_path / "report.json").write_text(json.dumps(REPORT if report is None else report))
    (tmp_path / "crossings.toml").write_text(config)
    return tmp_path / "report.json", tmp_path / "crossings.toml"


def run(report_path, config_path):
    proc = subprocess.run([sys.executable, str(SCRIPT), str(report_path), str(config_path)],
                          capture_output=True, text=True, check=False)
    rows = [line.split("|")[1:-1] for line in proc.stdout.splitlines() if line.startswith("| ")]
    return proc.returncode, [[cell.strip() for cell in row] for row in rows[1:]], proc.stdout


def test_known_table(tmp_path):
    code, rows, text = run(*make_run(tmp_path))
    assert code == 0
    assert text.startswith("Verdict of the binding rows: SIGNOFF FAIL.")
    assert rows[0] == ["steps", "slow_hot", "rplate=0.73", "steps_operate", "latency_us", "14.77",
                       "<= 20", "us", "yes"]
    assert rows[1][1:3] == ["fast_cold", "rplate=1.27"] and rows[1][-1] == "no"
    assert [row[-1] for row in rows[2:5]] == ["no", "yes", "no"]
    assert [row[6] for row in rows[2:5]] == ["2 .. 20"] * 3
    assert rows[5][3] == "clkgen_nonoverlap (budget)" and rows[5][6] == ">= 5"
    # a value on the limit meets it
    assert [row[-1] for row in rows[5:8]] == ["yes", "no", "yes"]


def test_row_without_value_says_why(tmp_path):
    _, rows, _ = run(*make_run(tmp_path))
    assert rows[-1][0] == "resolve" and rows[-1][-1] == "no value: 1 of 3 runs gave no value"


def test_missing_values_fail(tmp_path):
    report_path, config_path = make_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    code, rows, _ = run(report_path, config_path)
    assert code == 2 and not rows


def test_garbled_value_fails(tmp_path):
    for word in ("nan", "1x", ""):
        folder = tmp_path / f"run_{word}"
        folder.mkdir()
        code, rows, _ = run(*make_run(folder, values=VALUES.replace("14.77", word)))
        assert code == 2 and not rows


def test_short_line_fails(tmp_path):
    code, _, _ = run(*make_run(tmp_path, values=VALUES.replace(",9.15,us,schematic", ",9.15")))
    assert code == 2


def test_unknown_row_fails(tmp_path):
    code, _, _ = run(*make_run(tmp_path, values=VALUES + "trip,slow_hot,2.0,mT,schematic\n"))
    assert code == 2


def test_garbled_report_fails(tmp_path):
    report_path, config_path = make_run(tmp_path)
    report_path.write_text("{\"verdict\": ")
    assert run(report_path, config_path)[0] == 2
    report_path.write_text(json.dumps({"verdict": "PASS"}))
    assert run(report_path, config_path)[0] == 2
