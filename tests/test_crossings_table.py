"""Tests of bench/post/crossings_table.py, the results table of make crossings."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "crossings_table.py"

CONFIG = """
kind = "models"

[[corner]]
name = "slow_hot"

[[corner]]
name = "fast_hot_1v62"

[[corner]]
name = "fast_cold"

[[spec]]
name = "steps_operate"
figure = "steps.latency_us"
max = 20
unit = "us"

[[spec]]
name = "b_op"
figure = "trip.bop_mt"
min = 1.2
max = 2.8
unit = "mT"
corners = ["slow_hot", "fast_cold"]

[[spec]]
name = "b_rp"
figure = "trip.brp_mt"
min = -2.8
max = -1.2
unit = "mT"
corners = ["slow_hot", "fast_cold"]

[[spec]]
name = "b_sum"
figure = "trip.bsum_mt"
max = 0.3
unit = "mT"
corners = ["slow_hot", "fast_cold"]

[[spec]]
name = "test_trip"
figure = "testmode.trip_err_mt"
min = -0.5
max = 0.5
unit = "mT"
corners = ["slow_hot", "fast_cold"]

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
steps_operate,fast_hot_1v62 rplate=1,4.76,us,schematic
b_op,fast_cold,2.437,mT,schematic
b_op,slow_hot,99,mT,schematic
b_rp,fast_cold,-2.437,mT,schematic
b_rp,slow_hot,-1.15,mT,schematic
b_sum,fast_cold,0.35,mT,schematic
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
        {"name": "b_sum", "status": "error", "text": "1 of 2 runs gave no value"},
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


def by_row(rows):
    """{(row, crossing): [table line]}, in the table's order."""
    lines = {}
    for row in rows:
        lines.setdefault((row[3], row[1]), []).append(row)
    return lines


def test_known_table(tmp_path):
    code, rows, text = run(*make_run(tmp_path))
    assert code == 0
    assert text.startswith("Verdict of the binding rows: SIGNOFF FAIL.")
    assert rows[0] == ["steps", "slow_hot", "rplate=0.73", "steps_operate", "latency_us", "14.77",
                       "<= 20", "us", "yes"]
    assert rows[1][1:3] == ["fast_cold", "rplate=1.27"] and rows[1][-1] == "no"
    assert rows[2][1:3] == ["fast_hot_1v62", "rplate=1"] and rows[2][-1] == "yes"
    lines = by_row(rows)
    por = [lines[("por_release", crossing)][0] for crossing in ("slow_hot", "fast_cold", "fast_hot_1v62")]
    assert [row[-1] for row in por] == ["no", "yes", "no"]
    assert [row[6] for row in por] == ["2 .. 20"] * 3
    budget = [lines[("clkgen_nonoverlap (budget)", crossing)][0]
              for crossing in ("fast_cold", "slow_hot", "fast_hot_1v62")]
    assert budget[0][6] == ">= 5"
    # a value on the limit meets it
    assert [row[-1] for row in budget] == ["yes", "no", "yes"]


def test_switch_points_at_their_crossings(tmp_path):
    _, rows, _ = run(*make_run(tmp_path))
    lines = by_row(rows)
    for name in ("b_op", "b_rp", "b_sum", "test_trip"):
        assert {crossing for row, crossing in lines if row == name} == {"slow_hot", "fast_cold"}
    assert lines[("b_op", "fast_cold")] == [["trip", "fast_cold", "", "b_op", "bop_mt", "2.437",
                                             "1.2 .. 2.8", "mT", "yes"]]
    # no trip prints 99 mT, which misses
    assert lines[("b_op", "slow_hot")][0][5:] == ["99", "1.2 .. 2.8", "mT", "no"]
    # a release point inside -1.2 mT misses
    assert lines[("b_rp", "fast_cold")][0][5:] == ["-2.437", "-2.8 .. -1.2", "mT", "yes"]
    assert lines[("b_rp", "slow_hot")][0][-1] == "no"
    assert lines[("b_sum", "fast_cold")][0][5:] == ["0.35", "<= 0.3", "mT", "no"]


def test_crossing_without_value_says_why(tmp_path):
    _, rows, _ = run(*make_run(tmp_path))
    lines = by_row(rows)
    assert lines[("b_sum", "slow_hot")][0][-1] == "no value: 1 of 2 runs gave no value"
    for crossing in ("slow_hot", "fast_cold"):
        row = lines[("test_trip", crossing)][0]
        assert row[0] == "testmode" and row[6] == "-0.5 .. 0.5"
        assert row[-1] == "no value: no value in the run"
    for crossing in ("slow_hot", "fast_hot_1v62", "fast_cold"):
        row = lines[("latch_resolves", crossing)][0]
        assert row[0] == "resolve" and row[-1] == "no value: 1 of 3 runs gave no value"


def test_value_where_the_row_does_not_stand_fails(tmp_path):
    values = VALUES + "b_op,fast_hot_1v62,2.0,mT,schematic\n"
    code, rows, _ = run(*make_run(tmp_path, values=values))
    assert code == 2 and not rows


def test_unknown_corner_fails(tmp_path):
    for name, config in (("typical", CONFIG.replace('corners = ["slow_hot", "fast_cold"]',
                                                    'corners = ["typical"]', 1)),
                         ("none", CONFIG.replace('[[corner]]\nname = "slow_hot"\n', "")
                                        .replace('[[corner]]\nname = "fast_hot_1v62"\n', "")
                                        .replace('[[corner]]\nname = "fast_cold"\n', ""))):
        folder = tmp_path / name
        folder.mkdir()
        code, rows, _ = run(*make_run(folder, config=config))
        assert code == 2 and not rows


def test_project_configuration_holds_the_switch_points():
    sys.path.insert(0, str(SCRIPT.parent))
    import crossings_table
    rows = {row["name"]: row for row in crossings_table.read_rows(ROOT / "signoff" / "crossings.toml")}
    for name, figure in (("b_op", "trip.bop_mt"), ("b_rp", "trip.brp_mt"),
                         ("b_sum", "trip.bsum_mt"), ("test_trip", "testmode.trip_err_mt")):
        assert rows[name]["figure"] == figure
        assert rows[name]["crossings"] == ["slow_hot", "fast_cold"]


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
