#!/usr/bin/env python3
"""Build rtl/seq.sv in Icarus, run the cocotb bench rtl/tb/test_seq.py and print its failures.

    python3 rtl/tb/run_logic.py [DIR]    -> failures = N

DIR defaults to $SIGNOFF_DIR, else build/logic. N is the number of failed cocotb tests, read
from DIR/results.xml. A build or simulation that cannot run, or a results file that is missing,
garbled or short of a declared test, ends with an error (exit 2) and prints no figure.
"""
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "rtl" / "tb"
TEST_MODULE = "test_seq"
SOURCES = [ROOT / "rtl" / "seq.sv"]
TOPLEVEL = "seq"


class ResultsError(Exception):
    """results.xml is missing, garbled or incomplete."""


def declared_tests(path):
    """Number of @cocotb.test functions in a bench module."""
    return len(re.findall(r"^@cocotb\.test\b", Path(path).read_text(), flags=re.MULTILINE))


def read_failures(path, expected=None):
    """Failed tests in a cocotb results.xml; expected, if given, is the number of tests run."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as err:
        raise ResultsError(f"{path}: {err}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"{path}: root element <{root.tag}>, not a JUnit report")
    cases = list(root.iter("testcase"))
    if not cases:
        raise ResultsError(f"{path} holds no test case")
    if expected is not None and len(cases) != expected:
        raise ResultsError(f"{path} holds {len(cases)} test cases, the bench declares {expected}")
    failed = 0
    for case in cases:
        if case.get("name") is None:
            raise ResultsError(f"{path}: a test case without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            failed += 1
        elif case.find("skipped") is not None:
            raise ResultsError(f"{path}: test {case.get('name')} was skipped")
    return failed


def run(work):
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=TOPLEVEL,
        build_dir=work / "sim_build",
        timescale=("1ns", "1ps"),
        always=True,
        log_file=work / "build.log",
    )
    runner.test(
        test_module=TEST_MODULE,
        hdl_toplevel=TOPLEVEL,
        test_dir=BENCH,
        build_dir=work / "sim_build",
        results_xml=str(results),
        seed=1,
        log_file=work / "sim.log",
    )
    return results


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    work = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work = work.resolve()
    try:
        results = run(work)
    except Exception as err:  # the runner raises on a failed build or simulator
        print(f"run_logic: the bench did not run: {err} (logs in {work})", file=sys.stderr)
        return 2
    except SystemExit as err:
        print(f"run_logic: the bench did not run: exit {err.code} (logs in {work})", file=sys.stderr)
        return 2
    try:
        failures = read_failures(results, declared_tests(BENCH / f"{TEST_MODULE}.py"))
    except ResultsError as err:
        print(f"run_logic: {err} (logs in {work})", file=sys.stderr)
        return 2
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        verdict = "FAIL" if case.find("failure") is not None or case.find("error") is not None else "pass"
        print(f"{verdict} {case.get('name')}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
