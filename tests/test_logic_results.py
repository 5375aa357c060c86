"""Tests of the logic benches' readers: rtl/tb/run_logic.py (results.xml) and rtl/tb/run_reset.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "rtl" / "tb"))
import run_logic  # noqa: E402
import run_reset  # noqa: E402


# results.xml of the cocotb bench
def test_two_failures_of_five_read_two():
    assert run_logic.read_failures(CASES / "logic_results_two_failures.xml") == 2
    assert run_logic.read_failures(CASES / "logic_results_two_failures.xml", expected=5) == 2


def test_a_test_that_did_not_run_fails():
    with pytest.raises(run_logic.ResultsError):
        run_logic.read_failures(CASES / "logic_results_two_failures.xml", expected=6)


def test_an_error_element_counts_as_a_failure(tmp_path):
    text = (CASES / "logic_results_two_failures.xml").read_text()
    path = tmp_path / "results.xml"
    path.write_text(text.replace("<failure ", "<error ", 1))
    assert run_logic.read_failures(path) == 2


def test_a_skipped_test_fails(tmp_path):
    text = (CASES / "logic_results_two_failures.xml").read_text()
    path = tmp_path / "results.xml"
    path.write_text(text.replace("<failure ", "<skipped ", 1))
    with pytest.raises(run_logic.ResultsError):
        run_logic.read_failures(path)


def test_a_skip_allowed_by_name_is_not_counted(tmp_path):
    text = (CASES / "logic_results_two_failures.xml").read_text()
    path = tmp_path / "results.xml"
    path.write_text(text.replace("<failure ", "<skipped ", 1))
    names = run_logic.ElementTree.parse(path).getroot().iter("testcase")
    skipped = [c.get("name") for c in names if c.find("skipped") is not None]
    assert run_logic.read_failures(path, expected=4, skipped=skipped) == 1
    with pytest.raises(run_logic.ResultsError):
        run_logic.read_failures(path, expected=5, skipped=skipped)
    with pytest.raises(run_logic.ResultsError):
        run_logic.read_failures(path, skipped=["no_such_test"])


@pytest.mark.parametrize("name", ["logic_results_truncated.xml", "logic_results_no_cases.xml",
                                  "no_such_results.xml", "garbled.dat"])
def test_missing_or_garbled_results_fail(name):
    with pytest.raises(run_logic.ResultsError):
        run_logic.read_failures(CASES / name)


def test_declared_tests_of_the_bench(tmp_path):
    path = tmp_path / "bench.py"
    path.write_text("@cocotb.test()\nasync def a(dut):\n    pass\n\n\n# @cocotb.test()\n"
                    "@cocotb.test(timeout_time=1)\nasync def b(dut):\n    pass\n")
    assert run_logic.declared_names(path) == ["a", "b"]
    assert len(run_logic.declared_names(ROOT / "rtl" / "tb" / "test_seq.py")) >= 5


def test_runner_without_results_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_logic, "run", lambda work, gates=False: (work / "results.xml", 20))
    assert run_logic.main(["run_logic.py", str(tmp_path)]) == 2
    assert "failures" not in capsys.readouterr().out


def test_runner_that_cannot_build_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise RuntimeError("iverilog failed")
    monkeypatch.setattr(run_logic, "run", broken)
    assert run_logic.main(["run_logic.py", str(tmp_path)]) == 2
    assert "failures" not in capsys.readouterr().out


# log of the Icarus reset test
def test_three_unknown_bits_in_four_checks():
    text = (CASES / "reset_log_three_unknown.txt").read_text()
    assert run_reset.count_unknown(text) == (3, 4)


def test_all_known_reads_zero():
    text = (CASES / "reset_log_three_unknown.txt").read_text()
    text = text.replace("sign=x", "sign=0").replace("00x000", "001000").replace("done=z", "done=1")
    assert run_reset.count_unknown(text) == (0, 4)


@pytest.mark.parametrize("name", ["reset_log_no_end.txt", "reset_log_garbled.txt"])
def test_garbled_or_unfinished_log_fails(name):
    with pytest.raises(run_reset.LogError):
        run_reset.count_unknown((CASES / name).read_text())


def test_empty_log_and_missing_checks_fail():
    with pytest.raises(run_reset.LogError):
        run_reset.count_unknown("")
    with pytest.raises(run_reset.LogError):
        run_reset.count_unknown("end checks=0\n")
    text = (CASES / "reset_log_three_unknown.txt").read_text()
    with pytest.raises(run_reset.LogError):
        run_reset.count_unknown(text.replace("end checks=4", "end checks=5"))


def test_reset_test_that_cannot_build_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_reset, "SOURCES", [tmp_path / "no_such_file.sv"])
    assert run_reset.main(["run_reset.py", str(tmp_path)]) == 2
    assert "unknown_outputs" not in capsys.readouterr().out
