#!/usr/bin/env python3
"""Measurements of the whole-chain benches (trip, steps, testmode) of shaft-trip.

Each bench writes a table with ngspice's wrdata (wr_singlescale, wr_vecnames) into its run
folder; this script reads it and prints the bench's figures as "name = value" lines.

    python3 bench/post/chain.py trip     [FILE]   -> bop_mt brp_mt bsum_mt hyst_mt
    python3 bench/post/chain.py steps    [FILE]   -> step_errors latency_us
    python3 bench/post/chain.py testmode [FILE]   -> trip_err_mt bop_mag_mt trip_code entry_us ...
    python3 bench/post/chain.py resolve  [FILE]   -> wrong_decisions judged_decisions kick_mv
    python3 bench/post/chain.py powerup  [FILE]   -> high_us valid_high_us

FILE defaults to $SIGNOFF_DIR/<bench>.dat. A missing, empty or garbled table, or a bench whose
stimulus is not the one this script knows, ends with an error (exit 2) and prints no figure.
A measurement that finds no transition prints a value outside its row (never a stale one).
The output's logic threshold is half the supply, column v(vdd).
"""
import math
import os
import sys

# Values printed when a transition is missing: outside every row that judges them.
NO_TRIP_MT = 99.0
NO_LATENCY_US = 1000.0
STEP_WINDOW_S = 20e-6  # a switch later than this after a +-4.5 mT step is an error
BRACKET_MT = 0.1  # an edge within this much of a ramp's first field (two periods of the trip
                  # bench's 0.05 mT/period ramps) is not bracketed by the ramp
LSB_MT = 0.1  # test DAC, mT-equivalent per code (design value)
SIGN_PIN = "v(xdut.sign)"  # the sequencer's outputs inside the IP top
DAC_PINS = "v(xdut.d%d)"
TRIP_PINS = "v(trip%d)"
DONE_READ_S = 1e-6  # the trip pins are read this long after done rises
RAMP_SPAN_MT = (1.05, 2.95)  # the ramps of trip and testmode lie inside this, in magnitude
SUPPLY_MIN_V = 1.62  # the specification's lowest supply
POWER_ON_S = 30e-6  # out is valid this long after the supply first reaches SUPPLY_MIN_V
RESOLVE_MARGIN_MV = 0.5  # decisions on a smaller |V(a) - V(b)| are not judged
RESOLVE_LEAD_S = 30e-9  # V(a) - V(b) is read this long before CLK's fall
RESOLVE_KICK_S = 20e-9  # the kick is the largest change of V(a) - V(b) within this after it
RESOLVE_SETTLE_S = 2e-6  # the decision is read this long after CLK's fall
RESOLVE_MIN_JUDGED = 4  # from each previous state, else the run cannot judge the latch


class MeasureError(Exception):
    """The input cannot be measured: missing, garbled, or not the expected stimulus."""


def read_table(path, needed):
    """Read a wrdata table; return {column name: list of floats}, names as ngspice wrote them."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table at {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    head = lines[0]
    for name in needed:
        if name not in head:
            raise MeasureError(f"{path} has no column {name} (header {' '.join(head)})")
    cols = {name: [] for name in head}
    for num, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise MeasureError(f"{path} line {num}: {len(row)} fields, header has {len(head)}")
        for name, text in zip(head, row):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {num}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {num}: {text}")
            cols[name].append(value)
    if len(cols[head[0]]) < 10:
        raise MeasureError(f"{path} holds {len(cols[head[0]])} rows, too few to measure")
    t = cols[head[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time goes back")
    # With XSPICE instances ngspice can write two rows at one time point; keep the later.
    keep = [i for i in range(len(t)) if i + 1 == len(t) or t[i + 1] > t[i]]
    if len(keep) < len(t):
        cols = {name: [values[i] for i in keep] for name, values in cols.items()}
    return cols


def crossings(t, y, level):
    """Times at which y crosses level: list of (time, +1 rising or -1 falling), linear."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level[i - 1], y[i] - level[i]
        if a < 0 <= b or a >= 0 > b:
            frac = a / (a - b) if a != b else 0.0
            out.append((t[i - 1] + frac * (t[i] - t[i - 1]), 1 if b >= 0 else -1))
    return out


def value_at(t, y, when):
    """y linearly interpolated at time when (clamped to the table's span)."""
    if when <= t[0]:
        return y[0]
    for i in range(1, len(t)):
        if t[i] >= when:
            frac = (when - t[i - 1]) / (t[i] - t[i - 1])
            return y[i - 1] + frac * (y[i] - y[i - 1])
    return y[-1]


def half_up(t, vdd):
    """Index of the first sample at which the supply has reached half its final value."""
    return next(i for i, v in enumerate(vdd) if v >= vdd[-1] / 2)


def out_edges(cols):
    t, out, vdd = cols["time"], cols["v(out)"], cols["v(vdd)"]
    return crossings(t, out, [v / 2 for v in vdd])


def window_start(bmt, lo, hi, keep=None):
    """The first field of the ramp through [lo, hi]: the start of the longest run of samples
    inside the span (edges between levels cross it only briefly). keep: optional per-sample
    flags that a sample must also carry. None if no sample is inside."""
    best, start, length = None, None, 0
    for i, b in enumerate(bmt):
        if lo <= b <= hi and (keep is None or keep[i]):
            if start is None:
                start = i
            if best is None or i - start + 1 > length:
                best, length = start, i - start + 1
        else:
            start = None
    return None if best is None else bmt[best]


def measure_trip(cols):
    """First rising edge of out while the field ramps +1.1..+2.9 mT, first falling edge while it
    ramps -1.1..-2.9 mT; the field at those edges is B_OP and B_RP. An edge within the first two
    periods of its ramp is not bracketed by the ramp (the output switched at its start, so the
    trip point lies below the ramp) and counts as no trip."""
    t, bmt = cols["time"], cols["v(bmt)"]
    lo, hi = RAMP_SPAN_MT
    up0, down0 = window_start(bmt, lo, hi), window_start(bmt, -hi, -lo)
    bop = brp = None
    for when, sense in out_edges(cols):
        b = value_at(t, bmt, when)
        if bop is None and sense > 0 and lo <= b <= hi and b - up0 > BRACKET_MT:
            bop = b
        if brp is None and sense < 0 and -hi <= b <= -lo and down0 - b > BRACKET_MT:
            brp = b
    if not any(lo <= b <= hi for b in bmt) or not any(-hi <= b <= -lo for b in bmt):
        raise MeasureError("the field never ramps through +-1.1..2.9 mT: not the trip bench")
    figures = {
        "bop_mt": bop if bop is not None else NO_TRIP_MT,
        "brp_mt": brp if brp is not None else -NO_TRIP_MT,
    }
    if bop is not None and brp is not None:
        figures["bsum_mt"] = abs(bop + brp)
        figures["hyst_mt"] = bop - brp
    else:
        figures["bsum_mt"] = NO_TRIP_MT
        figures["hyst_mt"] = -NO_TRIP_MT
    return figures


def field_segments(t, bmt, levels=(-4.5, 0.0, 4.5), tol=0.3):
    """Split the run into segments at constant field: list of [level, start, end]. Samples on
    an edge between levels belong to no segment; any other value is an error."""
    segs = []
    for when, b in zip(t, bmt):
        near = [lv for lv in levels if abs(b - lv) <= tol]
        if not near:
            between = min(levels) < b < max(levels)
            if between:
                continue  # on an edge
            raise MeasureError(f"field {b:g} mT at {when:g} s is not a level of the steps bench")
        if segs and segs[-1][0] == near[0]:
            segs[-1][2] = when
        else:
            segs.append([near[0], when, when])
    return segs


def measure_steps(cols):
    """Count the chain's functional errors over the field steps (see the module's doc)."""
    t, bmt, out, vdd = cols["time"], cols["v(bmt)"], cols["v(out)"], cols["v(vdd)"]
    segs = field_segments(t, bmt)
    levels = [s[0] for s in segs]
    if len(segs) < 3 or levels[0] != -4.5 or 4.5 not in levels[1:] or -4.5 not in levels[1:]:
        raise MeasureError(f"field levels {levels}: the steps bench starts at -4.5 mT and "
                           "steps to both +4.5 and -4.5 mT")
    edges = out_edges(cols)
    errors = 0
    latency = 0.0
    # out must be low through the first level, from the moment the supply is half up
    if any(out[i] >= vdd[i] / 2 for i in range(half_up(t, vdd), len(t)) if t[i] <= segs[0][2]):
        errors += 1
    state = -1  # low
    for k in range(1, len(segs)):
        level, start = segs[k][0], segs[k][1]
        stop = segs[k + 1][1] if k + 1 < len(segs) else t[-1] + 1.0
        inside = [(w, s) for w, s in edges if start <= w < stop]
        want = 0 if level == 0.0 else (1 if level > 0 else -1)
        if want == 0 or want == state:
            errors += len(inside)  # any change while the output must hold
            continue
        state = want
        if not inside:
            errors += 1  # the switch never came
            latency = NO_LATENCY_US * 1e-6
            continue
        first_when, first_sense = inside[0]
        if first_sense != want:
            errors += 1
        if first_when - start > STEP_WINDOW_S:
            errors += 1
        latency = max(latency, first_when - start)
        errors += len(inside) - 1  # chatter after the switch
    return {"step_errors": errors, "latency_us": latency * 1e6}


def code_at(cols, when, pins):
    """The code on six pins (name % bit, bit 5 first) at the last table row at or before when."""
    t, vdd = cols["time"], cols["v(vdd)"]
    i = max(j for j in range(len(t)) if t[j] <= when)
    code = 0
    for bit in range(5, -1, -1):
        code = 2 * code + (1 if cols[pins % bit][i] > vdd[i] / 2 else 0)
    return code


def runs(flags):
    """Index spans (first, last) of the runs of true flags."""
    spans, start = [], None
    for i, f in enumerate(flags):
        if f and start is None:
            start = i
        if not f and start is not None:
            spans.append((start, i - 1))
            start = None
    if start is not None:
        spans.append((start, len(flags) - 1))
    return spans


def measure_testmode(cols):
    """Magnetic B_OP against the sequencer's test-mode trip (see the bench deck for its
    sequence). The trip is the code on the sequencer's trip pins once done is high; it must equal
    the code on the DAC pins at out's rise, lie above the ramp's first code and the ramp must
    cross a carry (a multiple of 16) on the way, else the row fails. entry_us is test_en's
    first rise after the supply reaches SUPPLY_MIN_V, and release_us the first release after
    test_en's rise."""
    t, bmt, out, vdd = cols["time"], cols["v(bmt)"], cols["v(out)"], cols["v(vdd)"]
    half = [v / 2 for v in vdd]
    on = [a > h for a, h in zip(cols["v(test_en)"], half)]
    neg = [a > h for a, h in zip(cols[SIGN_PIN], half)]
    done = [a > h for a, h in zip(cols["v(done)"], half)]
    releases = runs([a and b for a, b in zip(on, neg)])
    ramps = [r for r in runs([a and not b for a, b in zip(on, neg)])
             if releases and r[0] > releases[0][1]]
    if not releases or not ramps:
        raise MeasureError("not the testmode bench: it needs a release and a DAC ramp after it")
    entered = next(i for i, f in enumerate(on) if f)
    reached = next((t[i] for i, v in enumerate(vdd) if v >= SUPPLY_MIN_V - 0.005), None)
    if reached is None or reached > t[entered]:
        raise MeasureError(f"test_en rises before the supply reaches {SUPPLY_MIN_V} V")
    high = lambda i: out[i] > half[i]
    start_high = 1 if high(entered) and high(max(releases[0][0] - 1, 0)) else 0
    release_ok = 1 if all(not high(stop) for _, stop in releases) else 0
    lo, hi = RAMP_SPAN_MT
    edges = out_edges(cols)

    # the magnetic ramp: test mode off, field inside the ramp's span
    ramp0 = window_start(bmt, lo, hi, keep=[not f for f in on])
    bop = None
    for when, sense in edges:
        i = min(range(len(t)), key=lambda j: abs(t[j] - when))
        if sense > 0 and not on[i] and lo <= value_at(t, bmt, when) <= hi:
            if value_at(t, bmt, when) - ramp0 > BRACKET_MT:  # else it switched at the start
                bop = value_at(t, bmt, when)
            break

    # the code ramp on the DAC pins, and the sequencer's report
    r0, r1 = ramps[-1]
    first_code = code_at(cols, t[r0] + 0.01 * (t[r1] - t[r0]), DAC_PINS)  # past its edge
    ramp_code = next((code_at(cols, when, DAC_PINS) for when, sense in edges
                      if sense > 0 and t[r0] <= when <= t[r1]), None)
    finish = next((i for i in range(r0, len(t)) if done[i] and on[i]), None)
    trip_code = None
    if finish is not None:
        read = next((i for i in range(finish, len(t)) if t[i] >= t[finish] + DONE_READ_S), None)
        if read is not None and on[read]:
            trip_code = code_at(cols, t[read], TRIP_PINS)
    figures = {"start_high": start_high, "release_ok": release_ok,
               "bop_mag_mt": bop if bop is not None else NO_TRIP_MT,
               "entry_us": (t[entered] - reached) * 1e6,
               "release_us": (t[releases[0][0]] - t[entered]) * 1e6,
               "done": 0 if trip_code is None else 1,
               "trip_code": trip_code if trip_code is not None else -1,
               "ramp_code": ramp_code if ramp_code is not None else -1}
    valid = (bop is not None and trip_code is not None and start_high and release_ok
             and trip_code == ramp_code and trip_code > first_code
             and trip_code // 16 > first_code // 16)
    if not valid:
        figures["trip_err_mt"] = NO_TRIP_MT
    else:
        figures["trip_mt"] = (trip_code - 0.5) * LSB_MT
        figures["trip_err_mt"] = figures["trip_mt"] - bop
    return figures


def measure_resolve(cols):
    """Judge each decision against the demodulator's V(a) - V(b) just before its strobe (CLK's
    fall): q read after the strobe must be high exactly when that difference is positive. Only
    decisions with |V(a) - V(b)| >= RESOLVE_MARGIN_MV are judged, and at least
    RESOLVE_MIN_JUDGED from either previous state must be. kick_mv is the largest change of
    V(a) - V(b) in the first RESOLVE_KICK_S after CLK's fall, over all strobes."""
    t, clk, vdd, q = cols["time"], cols["v(clk)"], cols["v(vdd)"], cols["v(q)"]
    vab = [x - y for x, y in zip(cols["v(da)"], cols["v(db)"])]
    falls = [w for w, s in crossings(t, clk, [v / 2 for v in vdd]) if s < 0]
    falls = [w for w in falls if w - RESOLVE_LEAD_S > t[0] and w + RESOLVE_SETTLE_S <= t[-1]]
    if not falls:
        raise MeasureError("no strobe with a decision to read: not the resolve bench")
    high = lambda when: value_at(t, q, when) > value_at(t, vdd, when) / 2
    wrong, judged, kick = 0, {False: 0, True: 0}, 0.0
    for when in falls:
        before = value_at(t, vab, when - RESOLVE_LEAD_S)
        window = [before] + [vab[i] for i in range(len(t)) if when <= t[i] <= when + RESOLVE_KICK_S]
        window.append(value_at(t, vab, when + RESOLVE_KICK_S))
        kick = max(kick, max(abs(v - before) for v in window))
        if abs(before) * 1e3 < RESOLVE_MARGIN_MV:
            continue
        judged[high(when - RESOLVE_LEAD_S)] += 1
        if high(when + RESOLVE_SETTLE_S) != (before > 0):
            wrong += 1
    if min(judged.values()) < RESOLVE_MIN_JUDGED:
        raise MeasureError(f"judged {judged[False]} decisions from low and {judged[True]} from "
                           f"high, fewer than {RESOLVE_MIN_JUDGED}: the run cannot judge the latch")
    return {"wrong_decisions": wrong, "judged_decisions": judged[False] + judged[True],
            "kick_mv": kick * 1e3}


def time_high(t, out, vdd, start):
    """Time from start on during which out is at or above half the supply."""
    total = 0.0
    for i in range(1, len(t)):
        if t[i] <= start:
            continue
        a, b = out[i - 1] - vdd[i - 1] / 2, out[i] - vdd[i] / 2
        if a >= 0 and b >= 0:
            share = 1.0
        elif a < 0 and b < 0:
            share = 0.0
        else:
            share = max(a, b) / abs(a - b)  # linear: the part of the step above half the supply
        total += share * (t[i] - max(t[i - 1], start))
    return total


def measure_powerup(cols):
    """Power-up at a constant -4.5 or 0 mT, where out must stay low. high_us: time out is high
    once the supply is half up; valid_high_us: time out is high from POWER_ON_S after the
    supply first reaches SUPPLY_MIN_V."""
    t, bmt, out, vdd = cols["time"], cols["v(bmt)"], cols["v(out)"], cols["v(vdd)"]
    if not any(all(abs(b - level) <= 0.01 for b in bmt) for level in (-4.5, 0.0)):
        raise MeasureError(f"the field is not -4.5 or 0 mT throughout (from {min(bmt):g} to "
                           f"{max(bmt):g} mT): not the powerup bench")
    if vdd[0] > 0.1 * vdd[-1]:
        raise MeasureError(f"the supply starts at {vdd[0]:g} V: not a power-up")
    half = t[half_up(t, vdd)]
    reached = [t[i] for i, v in enumerate(vdd) if v >= SUPPLY_MIN_V - 0.005]
    if not reached or reached[0] + POWER_ON_S >= t[-1]:
        raise MeasureError(f"the run ends before {POWER_ON_S * 1e6:g} us past {SUPPLY_MIN_V} V")
    return {"high_us": time_high(t, out, vdd, half) * 1e6,
            "valid_high_us": time_high(t, out, vdd, reached[0] + POWER_ON_S) * 1e6}


BENCHES = {
    "trip": (measure_trip, ["time", "v(bmt)", "v(out)", "v(vdd)"]),
    "steps": (measure_steps, ["time", "v(bmt)", "v(out)", "v(vdd)"]),
    "testmode": (measure_testmode, ["time", "v(bmt)", "v(out)", "v(vdd)", "v(test_en)", "v(done)",
                                    SIGN_PIN] + [DAC_PINS % b for b in range(6)]
                 + [TRIP_PINS % b for b in range(6)]),
    "resolve": (measure_resolve, ["time", "v(clk)", "v(da)", "v(db)", "v(q)", "v(vdd)"]),
    "powerup": (measure_powerup, ["time", "v(bmt)", "v(out)", "v(vdd)"]),
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("chain.py: no FILE and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{bench}.dat")
    measure, needed = BENCHES[bench]
    try:
        figures = measure(read_table(path, needed))
    except MeasureError as err:
        print(f"chain.py {bench}: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
