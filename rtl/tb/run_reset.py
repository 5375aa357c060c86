#!/usr/bin/env python3
"""Icarus reset test of rtl/seq.sv: count the output bits left unknown after reset.

    python3 rtl/tb/run_reset.py [DIR]    -> unknown_outputs = N

DIR defaults to $SIGNOFF_DIR, else build/reset. rtl/tb/reset_tb.sv prints every output of seq
at each check; N is the number of x or z bits among them. A build or simulation that cannot run,
or a log that is missing, garbled or short of its checks, ends with an error (exit 2) and prints
no figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "tb" / "reset_tb.sv", ROOT / "rtl" / "seq.sv"]
TOPLEVEL = "reset_tb"
TIMEOUT_S = 60

CHECK = re.compile(r"check (\S+) sign=([01xz]) dac=([01xz]{6}) trip_code=([01xz]{6}) done=([01xz])")
END = re.compile(r"end checks=(\d+)")


class LogError(Exception):
    """The reset test's log is missing, garbled or incomplete."""


def count_unknown(text):
    """Unknown output bits over all checks in the reset test's log: (bits, checks)."""
    unknown, checks, declared = 0, 0, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(("check", "end")):
            continue
        if declared is not None:
            raise LogError(f"line {number}: output after the end line")
        match = CHECK.fullmatch(line.strip())
        if match:
            bits = "".join(match.groups()[1:])
            unknown += sum(bit in "xz" for bit in bits)
            checks += 1
            continue
        match = END.fullmatch(line.strip())
        if match:
            declared = int(match.group(1))
            continue
        raise LogError(f"line {number}: not a check: {line.strip()}")
    if declared is None:
        raise LogError("no end line: the test did not finish")
    if checks == 0 or checks != declared:
        raise LogError(f"{checks} checks printed, the test counted {declared}")
    return unknown, checks


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", TOPLEVEL, "-o", str(image)] + [str(s) for s in SOURCES],
        capture_output=True, text=True, timeout=TIMEOUT_S, check=False,
    )
    (work / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogError(f"iverilog exit {build.returncode}: {build.stderr.strip()}")
    sim = subprocess.run(
        ["vvp", "-n", str(image)],
        capture_output=True, text=True, timeout=TIMEOUT_S, check=False,
    )
    (work / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogError(f"vvp exit {sim.returncode}: {sim.stderr.strip()}")
    return sim.stdout


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    work = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    work = work.resolve()
    try:
        unknown, checks = count_unknown(run(work))
    except (LogError, OSError, subprocess.SubprocessError) as err:
        print(f"run_reset: {err} (logs in {work})", file=sys.stderr)
        return 2
    print(f"reset checks: {checks}, 14 output bits each")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
