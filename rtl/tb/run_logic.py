#!/usr/bin/env python3
"""Build rtl/seq.sv in Icarus, run the cocotb bench rtl/tb/test_seq.py and print its failures.

    python3 rtl/tb/run_logic.py [--gates] [DIR]    -> failures = N

--gates runs the bench on the routed gate netlist rtl/seq_gates.v with the kit's functional cell
models instead, every test but those that set the RTL's own registers (RTL_ONLY). DIR defaults
to $SIGNOFF_DIR, else build/logic. N is the number of failed cocotb tests, read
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
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_SOURCES = [ROOT / "rtl" / "seq_gates.v", KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
RTL_ONLY = ("power_up_enable_high",)


class ResultsError(Exception):
    """results.xml is missing, garbled or incomplete."""


def declared_names(path):
    """Names of the @cocotb.test functions in a bench module, in order."""
    return re.findall(r"^@cocotb\.test\b.*\n(?:async )?def (\w+)", Path(path).read_text(),
                      flags=re.MULTILINE)


def read_failures(path, expected=None, skipped=()):
    """Failed tests in a cocotb results.xml; expected, if given, is the number of tests run.
    A test named in skipped may be reported as skipped and is then not counted as run."""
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
    for case in cases:
        if case.get("name") is None:
            raise ResultsError(f"{path}: a test case without a name")
    cases = [c for c in cases if not (c.get("name") in skipped and c.find("skipped") is not None)]
    if not cases:
        raise ResultsError(f"{path} holds no test case")
    if expected is not None and len(cases) != expected:
        raise ResultsError(f"{path} holds {len(cases)} test cases, the bench declares {expected}")
    failed = 0
    for case in cases:
        if case.find("failure") is not None or case.find("error") is not None:
            failed += 1
        elif case.find("skipped") is not None:
            raise ResultsError(f"{path}: test {case.get('name')} was skipped")
    return failed


def run(work, gates=False):
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    for source in GATE_SOURCES if gates else SOURCES:
        if not source.is_file():
            raise FileNotFoundError(f"no source {source}")
    runner.build(
        sources=GATE_SOURCES if gates else SOURCES,
        hdl_toplevel=TOPLEVEL,
        build_dir=work / "sim_build",
        timescale=("1ns", "1ps"),
        always=True,
        defines={"FUNCTIONAL": 1} if gates else {},
        build_args=["-DUNIT_DELAY=#1"] if gates else [],
        log_file=work / "build.log",
    )
    cases = [name for name in declared_names(BENCH / f"{TEST_MODULE}.py")
             if not (gates and name in RTL_ONLY)]
    runner.test(
        test_module=TEST_MODULE,
        hdl_toplevel=TOPLEVEL,
        test_dir=BENCH,
        build_dir=work / "sim_build",
        results_xml=str(results),
        seed=1,
        testcase=cases,
        log_file=work / "sim.log",
    )
    return results, len(cases)


def main(argv):
    gates = "--gates" in argv[1:]
    args = [a for a in argv[1:] if a != "--gates"]
    if len(args) > 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    work = Path(args[0] if args else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work = work.resolve()
    try:
        results, expected = run(work, gates)
    except Exception as err:  # the runner raises on a failed build or simulator
        print(f"run_logic: the bench did not run: {err} (logs in {work})", file=sys.stderr)
        return 2
    except SystemExit as err:
        print(f"run_logic: the bench did not run: exit {err.code} (logs in {work})", file=sys.stderr)
        return 2
    try:
        failures = read_failures(results, expected, RTL_ONLY if gates else ())
    except ResultsError as err:
        print(f"run_logic: {err} (logs in {work})", file=sys.stderr)
        return 2
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        verdict = ("FAIL" if case.find("failure") is not None or case.find("error") is not None
                   else "skip" if case.find("skipped") is not None else "pass")
        print(f"{verdict} {case.get('name')}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
