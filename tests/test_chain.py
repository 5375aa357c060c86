"""Tests of bench/post/chain.py, the measurements of the trip, steps and testmode benches."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
import chain  # noqa: E402

VDD = 1.8
DT = 0.1e-6


def write(path, names, rows):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in rows:
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return str(path)


def read_rows(path):
    with open(path) as fh:
        return [tuple(float(x) for x in line.split()) for line in list(fh)[1:]]


def run(bench, path):
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "post", "chain.py"),
                           bench, path], capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return proc.returncode, figures


# trip

def trip_table(path, bop, brp, invert=False, edges=False):
    """The trip bench's field: -4.5 mT, ramp 1.1->2.9, +4.5, ramp -1.1->-2.9; out switches
    at bop on the way up and at brp on the way down (never if None). edges: the jumps between
    levels pass through intermediate fields, as the bench's 100 ns edges do."""
    rows, t, out = [], 0.0, 0.0
    def add(b):
        nonlocal t, out
        if bop is not None and b >= bop and 1.05 <= b <= 2.95:
            out = VDD
        if b >= 4.4:
            out = VDD
        if brp is not None and b <= brp and -2.95 <= b <= -1.05:
            out = 0.0
        if b <= -4.4:
            out = 0.0
        rows.append((t, b, VDD - out if invert else out, VDD))
        t += DT
    for _ in range(50):
        add(-4.5)
    if edges:
        for b in (-3.5, -2.5, -1.5, -0.5, 0.5):
            add(b)
    for k in range(181):
        add(1.1 + 0.01 * k)
    if edges:
        for b in (3.2, 3.8):
            add(b)
    for _ in range(50):
        add(4.5)
    if edges:
        for b in (3.5, 2.5, 1.5, 0.5, -0.5):
            add(b)
    for k in range(181):
        add(-1.1 - 0.01 * k)
    return write(path, ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)


def test_trip_known_answer(tmp_path):
    code, fig = run("trip", trip_table(tmp_path / "t.dat", 2.0, -1.8))
    assert code == 0
    assert fig["bop_mt"] == pytest.approx(2.0, abs=0.011)
    assert fig["brp_mt"] == pytest.approx(-1.8, abs=0.011)
    assert fig["bsum_mt"] == pytest.approx(0.2, abs=0.022)
    assert fig["hyst_mt"] == pytest.approx(3.8, abs=0.022)


def test_trip_edges_through_the_window(tmp_path):
    # the jumps between levels cross the ramps' spans: the ramps still start at +-1.1 mT
    code, fig = run("trip", trip_table(tmp_path / "t.dat", 2.0, -1.8, edges=True))
    assert code == 0
    assert fig["bop_mt"] == pytest.approx(2.0, abs=0.011)
    assert fig["brp_mt"] == pytest.approx(-1.8, abs=0.011)


def test_trip_offset_the_other_way(tmp_path):
    code, fig = run("trip", trip_table(tmp_path / "t.dat", 1.7, -2.2))
    assert code == 0
    assert fig["bop_mt"] == pytest.approx(1.7, abs=0.011)
    assert fig["brp_mt"] == pytest.approx(-2.2, abs=0.011)
    assert fig["bsum_mt"] == pytest.approx(0.5, abs=0.022)


def test_trip_missing_transition_fails_the_row(tmp_path):
    code, fig = run("trip", trip_table(tmp_path / "t.dat", None, -1.8))
    assert code == 0
    assert fig["bop_mt"] == chain.NO_TRIP_MT
    assert fig["bsum_mt"] == chain.NO_TRIP_MT


def test_trip_inverted_output_is_no_trip(tmp_path):
    # an output of the wrong polarity falls on the way up: no operate point is found
    code, fig = run("trip", trip_table(tmp_path / "t.dat", 2.0, -2.0, invert=True))
    assert code == 0
    assert fig["bop_mt"] == chain.NO_TRIP_MT
    assert fig["brp_mt"] == -chain.NO_TRIP_MT


def test_trip_case_file():
    code, fig = run("trip", os.path.join(HERE, "cases", "trip_small.dat"))
    assert code == 0
    assert fig["bop_mt"] == pytest.approx(2.05, abs=1e-6)
    assert fig["brp_mt"] == pytest.approx(-1.95, abs=1e-6)


@pytest.mark.parametrize("bench", ["trip", "steps", "testmode", "resolve", "powerup"])
def test_missing_file_fails(tmp_path, bench):
    code, fig = run(bench, str(tmp_path / "none.dat"))
    assert code != 0 and not fig


def test_garbled_files_fail(tmp_path):
    assert run("trip", os.path.join(HERE, "cases", "garbled.dat"))[0] != 0
    empty = tmp_path / "e.dat"
    empty.write_text("")
    assert run("trip", str(empty))[0] != 0
    nan = tmp_path / "n.dat"
    good = open(trip_table(tmp_path / "g.dat", 2.0, -2.0)).read().splitlines()
    good[20] = good[20].replace(good[20].split()[2], "nan")
    nan.write_text("\n".join(good) + "\n")
    assert run("trip", str(nan))[0] != 0
    short = tmp_path / "s.dat"
    short.write_text("time v(bmt) v(out)\n0 0 0\n")
    assert run("trip", str(short))[0] != 0


def test_repeated_time_point_keeps_the_later_row(tmp_path):
    path = trip_table(tmp_path / "t.dat", 2.0, -2.0)
    names = open(path).readline().split()
    rows = read_rows(path)
    k = len(rows) // 2
    garbage = (rows[k][0], 99.0, 99.0, 99.0)  # an earlier row at the same time is dropped
    doubled = write(tmp_path / "d.dat", names, rows[:k] + [garbage] + rows[k:])
    assert run("trip", doubled) == run("trip", path)
    cols = chain.read_table(doubled, ["time"])
    assert len(cols["time"]) == len(rows) and 99.0 not in cols["v(bmt)"]


def test_time_going_back_fails(tmp_path):
    path = trip_table(tmp_path / "t.dat", 2.0, -2.0)
    names = open(path).readline().split()
    rows = read_rows(path)
    rows[5], rows[6] = rows[6], rows[5]
    assert run("trip", write(tmp_path / "b.dat", names, rows))[0] != 0


def test_trip_wrong_stimulus_fails(tmp_path):
    rows = [(k * DT, 0.0, 0.0, VDD) for k in range(100)]
    path = write(tmp_path / "z.dat", ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)
    assert run("trip", path)[0] != 0


# steps

def steps_table(path, delays, start_high=False, glitch_at=None, levels=(-4.5, 0.0, 4.5, 0.0, -4.5, 0.0)):
    """Levels of 40 us (by default -4.5, 0, +4.5, 0, -4.5, 0); out follows the i-th +-4.5 step
    after delays[i] (None: never). glitch_at: a 1 us pulse on out at that time."""
    seg, step = 40e-6, 0.5e-6
    switch_times, k = [], 0
    for i, lv in enumerate(levels):
        if i > 0 and lv != 0.0:
            if delays[k] is not None:
                switch_times.append((i * seg + delays[k], VDD if lv > 0 else 0.0))
            k += 1
    if start_high:
        switch_times.append((10e-6, 0.0))  # the first -4.5 level releases it
    switch_times.sort()
    rows = []
    for j in range(int(len(levels) * seg / step)):
        t = j * step
        out = VDD if start_high else 0.0
        for when, val in switch_times:
            if t >= when:
                out = val
        if glitch_at is not None and glitch_at <= t < glitch_at + 1e-6:
            out = VDD - out
        rows.append((t, levels[min(int(t / seg), len(levels) - 1)], out, VDD))
    return write(path, ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)


def test_steps_sequence_of_the_bench(tmp_path):
    # the deck's levels: -4.5, +4.5, 0, -4.5, 0
    levels = (-4.5, 4.5, 0.0, -4.5, 0.0)
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [5e-6, 15e-6], levels=levels))
    assert code == 0
    assert fig == {"step_errors": 0, "latency_us": pytest.approx(15.0, abs=0.6)}
    code, fig = run("steps", steps_table(tmp_path / "t.dat", [5e-6, None], levels=levels))
    assert fig["step_errors"] == 1 and fig["latency_us"] == chain.NO_LATENCY_US


def test_steps_clean_run(tmp_path):
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [5e-6, 15e-6]))
    assert code == 0
    assert fig["step_errors"] == 0
    assert fig["latency_us"] == pytest.approx(15.0, abs=0.6)


def test_steps_start_high_counts(tmp_path):
    # out must be low through the whole first level, not only at its end
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [5e-6, 5e-6], start_high=True))
    assert code == 0
    assert fig["step_errors"] == 1


def test_steps_pulse_in_first_level_counts(tmp_path):
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [5e-6, 5e-6], glitch_at=20e-6))
    assert code == 0
    assert fig["step_errors"] == 1


def test_steps_supply_ramp_is_not_judged(tmp_path):
    # while vdd is below half its final value, out may follow it
    rows = []
    for t, b, out, _ in read_rows(steps_table(tmp_path / "s.dat", [5e-6, 15e-6])):
        ramp = min(t / 4e-6, 1.0)
        rows.append((t, b, VDD * ramp if ramp < 0.5 else out, VDD * ramp))
    code, fig = run("steps", write(tmp_path / "r.dat", ["time", "v(bmt)", "v(out)", "v(vdd)"], rows))
    assert code == 0
    assert fig["step_errors"] == 0


def test_steps_latency_worst_in_both_orders(tmp_path):
    a = run("steps", steps_table(tmp_path / "a.dat", [15e-6, 5e-6]))[1]
    b = run("steps", steps_table(tmp_path / "b.dat", [5e-6, 15e-6]))[1]
    assert a["latency_us"] == pytest.approx(15.0, abs=0.6)
    assert b["latency_us"] == pytest.approx(15.0, abs=0.6)


def test_steps_late_switch_counts(tmp_path):
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [25e-6, 5e-6]))
    assert code == 0
    assert fig["step_errors"] == 1


def test_steps_missing_operate_counts(tmp_path):
    # a stuck-low output: the +4.5 step never operates it (and -4.5 then has nothing to do)
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [None, None]))
    assert code == 0
    assert fig["step_errors"] >= 1
    assert fig["latency_us"] == chain.NO_LATENCY_US


def test_steps_change_at_zero_counts(tmp_path):
    code, fig = run("steps", steps_table(tmp_path / "s.dat", [5e-6, 5e-6], glitch_at=60e-6))
    assert code == 0
    assert fig["step_errors"] == 2  # one pulse: a change and a change back


def test_steps_stuck_high_counts(tmp_path):
    # out high from the start and never moving: the first level does not release it
    rows = []
    levels = [-4.5, 0.0, 4.5, 0.0, -4.5, 0.0]
    for j in range(480):
        t = j * 0.5e-6
        rows.append((t, levels[min(int(t / 40e-6), 5)], VDD, VDD))
    path = write(tmp_path / "h.dat", ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)
    code, fig = run("steps", path)
    assert code == 0
    assert fig["step_errors"] >= 2  # not low after -4.5, and no release on the -4.5 step


def test_steps_unknown_level_fails(tmp_path):
    rows = [(k * 1e-6, 2.0, 0.0, VDD) for k in range(100)]
    path = write(tmp_path / "u.dat", ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)
    assert run("steps", path)[0] != 0


# testmode

def tm_table(path, bop, trip_code, release_works=True, reported=None, start=15, done_rises=True):
    """The testmode sequence: power-up at +4.5 mT, test entry, the sequencer's wait, release and
    code ramp from start, done with the reported code on the trip pins, then the magnetic ramp."""
    names = ["time", "v(bmt)", "v(out)", "v(vdd)", "v(test_en)", "v(done)", "v(xdut.sign)"] + \
            [f"v(xdut.d{b})" for b in range(6)] + [f"v(trip{b})" for b in range(6)]
    reported = trip_code if reported is None else reported
    rows, t = [], 0.0
    out, finished = 0.0, False
    def add(b, ten, sgn, code, n, supply=VDD):
        nonlocal t, out, finished
        held = 0
        for _ in range(n):
            if ten == 0:
                finished = False
                if b <= -4.4:
                    out = 0.0
                if b >= 4.4 or (bop is not None and 1.05 <= b <= 2.95 and b >= bop):
                    out = VDD
            if ten and sgn and code == 63 and release_works:
                out = 0.0
            if ten and not sgn and trip_code is not None and code >= trip_code and held >= 2:
                out = VDD  # two rows after the code arrives, as the chain's latency
                finished = done_rises
            held += 1
            bits = [VDD * ((code >> bit) & 1) for bit in range(6)]
            trip = [VDD * ((reported >> bit) & 1) if finished else 0.0 for bit in range(6)]
            rows.append((t, b, out, supply, VDD * ten, VDD * finished, VDD * sgn, *bits, *trip))
            t += DT
    for k in range(10):
        add(4.5, 0, 0, 0, 1, supply=VDD * k / 10)
    add(4.5, 0, 0, 0, 20)
    add(0.0, 1, 0, 0, 30)
    add(0.0, 1, 1, 63, 20)
    for code in range(start, 31):
        add(0.0, 1, 0, code, 4)
        if finished:
            add(0.0, 1, 0, code, 20)
            break
    add(-4.5, 0, 0, 0, 20)
    for k in range(181):
        add(1.1 + 0.01 * k, 0, 0, 0, 1)
    return write(path, names, rows)


def test_testmode_known_answer(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 22))
    assert code == 0
    assert fig["bop_mag_mt"] == pytest.approx(2.0, abs=0.011)
    assert fig["trip_code"] == 22
    assert fig["ramp_code"] == 22
    assert fig["done"] == 1
    assert fig["trip_err_mt"] == pytest.approx(2.15 - 2.0, abs=0.011)
    # the supply reaches 1.62 V at row 9 and test_en rises at row 30
    assert fig["entry_us"] == pytest.approx(21 * DT * 1e6, abs=1e-6)
    # 30 rows of entry wait
    assert fig["release_us"] == pytest.approx(30 * DT * 1e6, abs=1e-6)


def test_testmode_error_sign(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.5, 20))
    assert code == 0
    assert fig["trip_err_mt"] == pytest.approx(1.95 - 2.5, abs=0.011)


def test_testmode_failed_release_fails_the_row(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 21, release_works=False))
    assert code == 0
    assert fig["release_ok"] == 0
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


def test_testmode_no_trip_fails_the_row(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, None))
    assert code == 0
    assert fig["done"] == 0
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


def test_testmode_no_done_fails_the_row(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 22, done_rises=False))
    assert code == 0
    assert fig["ramp_code"] == 22
    assert fig["done"] == 0
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


@pytest.mark.parametrize("reported", [21, 23])
def test_testmode_report_unlike_the_pins_fails_the_row(tmp_path, reported):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 22, reported=reported))
    assert code == 0
    assert fig["trip_code"] == reported
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


def test_testmode_trip_at_the_start_code_fails_the_row(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 15, start=15))
    assert code == 0
    assert fig["trip_code"] == 15
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


def test_testmode_ramp_without_a_carry_fails_the_row(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 22, start=17))
    assert code == 0
    assert fig["trip_code"] == 22
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


def test_testmode_entry_before_the_supply_fails(tmp_path):
    path = tm_table(tmp_path / "m.dat", 2.0, 22)
    rows = read_rows(path)
    names = open(path).readline().split()
    rows = [(r[0], r[1], r[2], 0.5 * VDD if i < 60 else r[3], *r[4:]) for i, r in enumerate(rows)]
    assert run("testmode", write(tmp_path / "n.dat", names, rows))[0] != 0


def test_testmode_wrong_bench_fails(tmp_path):
    path = trip_table(tmp_path / "t.dat", 2.0, -2.0)
    assert run("testmode", path)[0] != 0


def test_trip_edge_at_ramp_start_is_not_bracketed(tmp_path):
    # out switches at the very first point of each ramp: no trip point inside the ramp
    code, fig = run("trip", trip_table(tmp_path / "t.dat", 1.1, -1.1))
    assert code == 0
    assert fig["bop_mt"] == chain.NO_TRIP_MT
    assert fig["brp_mt"] == -chain.NO_TRIP_MT


def test_testmode_first_code_trip_is_not_bracketed(tmp_path):
    code, fig = run("testmode", tm_table(tmp_path / "m.dat", 2.0, 10))
    assert code == 0
    assert fig["ramp_code"] == 15
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT
    code, fig = run("testmode", tm_table(tmp_path / "n.dat", 1.1, 20))
    assert code == 0
    assert fig["bop_mag_mt"] == chain.NO_TRIP_MT
    assert fig["trip_err_mt"] == chain.NO_TRIP_MT


# resolve

def resolve_table(path, vab_mv, flip=(), kick_mv=0.0):
    """CLK falls at 10 us + k x 10 us; V(a) - V(b) is vab_mv[k] through period k and q takes
    the right decision 100 ns after the fall, except at the strobes listed in flip. kick_mv
    jumps V(a) - V(b) for 5 ns starting 2 ns after each fall."""
    rows, q = [], 0.0
    step = 1e-9
    for k, vab in enumerate(vab_mv):
        fall = 10e-6 + k * 10e-6
        times = [fall - 5e-6 + j * 0.5e-6 for j in range(9)] + [fall - 40e-9 + j * step for j in range(160)]
        times += [fall + 1e-6 + j * 1e-6 for j in range(4)]
        for t in sorted(set(round(x, 12) for x in times)):
            clk = VDD if t < fall else 0.0
            if t >= fall + 100e-9:
                right = VDD if vab > 0 else 0.0
                q = (VDD - right) if k in flip else right
            jump = kick_mv if fall + 2e-9 <= t < fall + 7e-9 else 0.0
            half = (vab + jump) * 1e-3 / 2
            rows.append((t, clk, 0.3 + half, 0.3 - half, q, VDD))
    rows.sort()
    return write(path, ["time", "v(clk)", "v(da)", "v(db)", "v(q)", "v(vdd)"], rows)


RESOLVE_VAB = [-30, 2, -30, 1, -30, -1, -30, -3, 30, -2, 30, -1, 30, 1, 30, 3]


def test_resolve_clean_run(tmp_path):
    code, fig = run("resolve", resolve_table(tmp_path / "r.dat", RESOLVE_VAB, kick_mv=0.3))
    assert code == 0
    assert fig["wrong_decisions"] == 0
    assert fig["judged_decisions"] == 16
    assert fig["kick_mv"] == pytest.approx(0.3, abs=0.01)


def test_resolve_wrong_decisions_count_in_both_states(tmp_path):
    code, fig = run("resolve", resolve_table(tmp_path / "r.dat", RESOLVE_VAB, flip=(1, 9)))
    assert code == 0
    assert fig["wrong_decisions"] == 2


def test_resolve_swapped_sign_is_all_wrong(tmp_path):
    flipped = resolve_table(tmp_path / "r.dat", RESOLVE_VAB, flip=range(len(RESOLVE_VAB)))
    code, fig = run("resolve", flipped)
    assert code == 0
    assert fig["wrong_decisions"] == 16


def test_resolve_small_input_is_not_judged(tmp_path):
    vab = list(RESOLVE_VAB)
    vab[3] = 0.2
    code, fig = run("resolve", resolve_table(tmp_path / "r.dat", vab, flip=(3,)))
    assert code == 0
    assert fig["wrong_decisions"] == 0
    assert fig["judged_decisions"] == 15


def test_resolve_kick_of_either_sign(tmp_path):
    up = run("resolve", resolve_table(tmp_path / "u.dat", RESOLVE_VAB, kick_mv=4.0))[1]
    down = run("resolve", resolve_table(tmp_path / "d.dat", RESOLVE_VAB, kick_mv=-4.0))[1]
    assert up["kick_mv"] == pytest.approx(4.0, abs=0.05)
    assert down["kick_mv"] == pytest.approx(4.0, abs=0.05)


def test_resolve_too_few_judged_fails(tmp_path):
    # every decision from the low state: none is judged from high
    vab = [-30, 2, -30, 1, -30, -1, -30, -3]
    assert run("resolve", resolve_table(tmp_path / "r.dat", vab))[0] != 0


# powerup

def powerup_table(path, ramp_s, pulses, end_s=60e-6, final=VDD, field=-4.5):
    """Supply ramped from 0 to final over ramp_s at a field in mT (a number, or a function of
    time); out is high during each (start, stop) of pulses, else low."""
    rows = []
    for j in range(int(end_s / 0.1e-6) + 1):
        t = j * 0.1e-6
        vdd = final * min(t / ramp_s, 1.0)
        high = any(a <= t < b for a, b in pulses)
        bmt = field(t) if callable(field) else field
        rows.append((t, bmt, vdd if high else 0.0, vdd))
    return write(path, ["time", "v(bmt)", "v(out)", "v(vdd)"], rows)


def test_powerup_clean(tmp_path):
    code, fig = run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, []))
    assert code == 0
    assert fig["high_us"] == 0
    assert fig["valid_high_us"] == 0


def test_powerup_early_pulse_counts_in_high_only(tmp_path):
    code, fig = run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, [(7.5e-6, 17.5e-6)]))
    assert code == 0
    assert fig["high_us"] == pytest.approx(10.0, abs=0.15)
    assert fig["valid_high_us"] == 0


def test_powerup_late_pulse_counts_in_both(tmp_path):
    code, fig = run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, [(40e-6, 45e-6)]))
    assert code == 0
    assert fig["high_us"] == pytest.approx(5.0, abs=0.15)
    assert fig["valid_high_us"] == pytest.approx(5.0, abs=0.15)


def test_powerup_slow_ramp_judged_from_the_lowest_supply(tmp_path):
    # 100 us ramp to 1.8 V reaches 1.62 V at 90 us: out high from 80 to 110 us is 30 us high in
    # all, of which only 110 - 120 us would count, i.e. none
    path = powerup_table(tmp_path / "p.dat", 100e-6, [(80e-6, 110e-6)], end_s=150e-6)
    code, fig = run("powerup", path)
    assert code == 0
    assert fig["high_us"] == pytest.approx(30.0, abs=0.15)
    assert fig["valid_high_us"] == 0
    path = powerup_table(tmp_path / "q.dat", 100e-6, [(80e-6, 130e-6)], end_s=150e-6)
    assert run("powerup", path)[1]["valid_high_us"] == pytest.approx(10.2, abs=0.1)


def test_powerup_needs_a_ramp_and_time(tmp_path):
    steady = [(k * 1e-6, -4.5, 0.0, VDD) for k in range(100)]
    path = write(tmp_path / "s.dat", ["time", "v(bmt)", "v(out)", "v(vdd)"], steady)
    assert run("powerup", path)[0] != 0
    assert run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, [], end_s=20e-6))[0] != 0
    assert run("powerup", powerup_table(tmp_path / "l.dat", 1e-6, [], final=1.5))[0] != 0


def test_powerup_at_zero_field(tmp_path):
    code, fig = run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, [], field=0.0))
    assert code == 0 and fig["high_us"] == 0 and fig["valid_high_us"] == 0
    # a false high that the hysteresis holds to the end of the run: 20 to 60 us, and from 30 us
    # past 1.62 V (0.9 us) on
    path = powerup_table(tmp_path / "h.dat", 1e-6, [(20e-6, 1.0)], field=0.0)
    code, fig = run("powerup", path)
    assert code == 0
    assert fig["high_us"] == pytest.approx(40.0, abs=0.15)
    assert fig["valid_high_us"] == pytest.approx(29.1, abs=0.15)


def test_powerup_slow_ramp_at_zero_field(tmp_path):
    # the deck's run of a 100 us ramp, high from 90 us on: 1.615 V is reached at 89.8 us
    path = powerup_table(tmp_path / "p.dat", 100e-6, [(90e-6, 1.0)], end_s=135e-6, field=0.0)
    code, fig = run("powerup", path)
    assert code == 0
    assert fig["high_us"] == pytest.approx(45.0, abs=0.15)
    assert fig["valid_high_us"] == pytest.approx(15.2, abs=0.05)


@pytest.mark.parametrize("field", [4.5, -2.0, 0.5, -4.4, 0.02])
def test_powerup_other_field_fails(tmp_path, field):
    code, fig = run("powerup", powerup_table(tmp_path / "p.dat", 1e-6, [], field=field))
    assert code != 0 and not fig


def test_powerup_field_must_be_constant(tmp_path):
    for name, field in (("a", lambda t: 0.0 if t < 30e-6 else -4.5),
                        ("b", lambda t: -4.5 if t < 30e-6 else 0.0)):
        code, fig = run("powerup", powerup_table(tmp_path / f"{name}.dat", 1e-6, [], field=field))
        assert code != 0 and not fig


def test_powerup_garbled_fails(tmp_path):
    good = open(powerup_table(tmp_path / "g.dat", 1e-6, [], field=0.0)).read().splitlines()
    for name, line, column, text in (("n", 30, 2, "nan"), ("x", 40, 1, "0.0x"), ("e", 50, 3, "")):
        fields = good[line].split()
        fields[column] = text
        lines = good[:line] + [" ".join(fields)] + good[line + 1:]
        path = tmp_path / f"{name}.dat"
        path.write_text("\n".join(lines) + "\n")
        code, fig = run("powerup", str(path))
        assert code != 0 and not fig
    no_field = tmp_path / "f.dat"
    no_field.write_text("\n".join(line.replace("v(bmt)", "v(b)") for line in good) + "\n")
    assert run("powerup", str(no_field))[0] != 0
