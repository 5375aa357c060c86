"""Self-checking cocotb bench of rtl/seq.sv with the comparator of model/switch.py as plant."""

import importlib.util
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("switch", ROOT / "model" / "switch.py")
switch = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(switch)

PERIOD_US = 10
LSB_MT = 0.1
ENTRY_WAIT = 56
RELEASE = 2
RELEASE_MAX = 16
STEP = 4
TOP_CODE = 63
RESET_VALUES = (0, 0, 0, 0)  # sign dac trip_code done
NOISY_RUNS = 100
DROP_EDGES = 80
POWER_UP_PERIODS = 164
FLOPS = ("state", "count", "enable_sync", "out_q", "out_last", "decided",
         "sign", "dac", "trip_code", "done")

# the release comes at this rising edge after test_en: two synchroniser flops, the idle state
# and the entry wait itself
ENTRY_EDGES = ENTRY_WAIT + 3


def value(handle):
    signal = handle.value
    return int(signal) if signal.is_resolvable else None


class Plant:
    """Comparator decisions at every falling edge of clk, from the code and sign that seq drives.

    extra maps (code, sign, decision) to a field added to that decision of the code alone, and
    noise_mt adds a Gaussian sample to every decision, as the input noise would.
    """

    def __init__(self, dut, b_op_mt, out=0, extra=None, noise_mt=0.0, seed=1):
        self.dut = dut
        self.b_op_mt = b_op_mt
        self.b_rp_mt = -b_op_mt
        self.out = out
        self.extra = extra or {}
        self.noise_mt = noise_mt
        self.random = random.Random(seed)
        self.stuck_high = False
        self.applied = (0, 0)
        self.field_mt = 0.0
        self.decision = 0
        self.trace = []
        dut.out.value = out

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            period = {
                "time_us": get_sim_time(unit="us"),
                "test_en": value(dut.test_en),
                "rst_n": value(dut.rst_n),
                "sign": value(dut.sign),
                "dac": value(dut.dac),
                "trip_code": value(dut.trip_code),
                "done": value(dut.done),
            }

            # the first decision after a change sees the clamp phase's old field too
            if period["dac"] is not None and period["sign"] is not None:
                code = (period["dac"], period["sign"])
                present = switch.test_field_mt(code[0], code[1], LSB_MT)
                if code != self.applied:
                    field = switch.chopped_field_mt(self.field_mt, present)
                    self.decision = 1
                else:
                    field = present
                    self.decision += 1
                self.applied = code
                self.field_mt = present
                field += self.extra.get((*code, self.decision), 0.0)
                if self.noise_mt:
                    field += self.random.gauss(0.0, self.noise_mt)
                self.out = int(switch.decide(self.out, field, self.b_op_mt, self.b_rp_mt))
                if self.stuck_high:
                    self.out = 1
                dut.out.value = self.out
            period["decision"] = self.decision
            period["out"] = self.out
            self.trace.append(period)


async def begin(dut, b_op_mt, start, out=0, **plant_options):
    """Reset with test_en low, start the clock and the plant."""
    dut.test_en.value = 0
    dut.rst_n.value = 0
    dut.start.value = start
    plant = Plant(dut, b_op_mt, out, **plant_options)
    await Timer(1, unit="us")
    Clock(dut.clk, PERIOD_US, unit="us").start(start_high=True)
    cocotb.start_soon(plant.run())
    await Timer(3 * PERIOD_US, unit="us")
    return plant


async def set_enable(dut, level, tied=True):
    """Drive test_en away from the clock edges; rst_n follows it as in the IP top."""
    await FallingEdge(dut.clk)
    await Timer(2.3, unit="us")
    dut.test_en.value = level
    if tied:
        dut.rst_n.value = level
    return get_sim_time(unit="us")


async def periods(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk)


async def until_done(dut, limit):
    for _ in range(limit):
        await FallingEdge(dut.clk)
        if value(dut.done) == 1:
            return True
    return False


def outputs(period):
    return (period["sign"], period["dac"], period["trip_code"], period["done"])


def check_run(trace, t_enable, start, trip, release, t_end=None):
    """Errors of one test run: test_en rises at t_enable and stays high until t_end."""
    errors = []
    run = [p for p in trace if p["time_us"] > t_enable and (t_end is None or p["time_us"] < t_end)]
    if not run:
        return ["no clock period in the run"]
    for p in run:
        if None in outputs(p):
            errors.append(f"unknown output at {p['time_us']:.1f} us: {outputs(p)}")
            return errors

    # entry wait
    first = next((i for i, p in enumerate(run) if (p["sign"], p["dac"]) != (0, 0)), None)
    if first is None:
        return errors + ["no release"]
    for p in run[:first]:
        if outputs(p) != RESET_VALUES:
            errors.append(f"entry: outputs {outputs(p)} at {p['time_us']:.1f} us")
            break
    t_release = run[first]["time_us"] - PERIOD_US / 2
    wait = (t_release - t_enable) / PERIOD_US
    if wait < ENTRY_WAIT:
        errors.append(f"entry wait {wait:.2f} periods, below {ENTRY_WAIT}")
    if not ENTRY_EDGES - 1 < wait <= ENTRY_EDGES:
        errors.append(f"release at {wait:.2f} periods after test_en, not at rising edge {ENTRY_EDGES}")

    # release
    held = 0
    while first + held < len(run) and (run[first + held]["sign"], run[first + held]["dac"]) == (1, TOP_CODE):
        held += 1
    if held != release:
        errors.append(f"release held {held} periods at code 63, sign 1; expected {release}")
    stepping = first + held
    if stepping >= len(run):
        return errors + ["no stepping after the release"]
    if run[stepping - 1]["out"] != 0:
        errors.append("stepping started while out read high")

    # stepping: each code STEP periods, up by one, sign 0, no wrap
    done_at = next((i for i, p in enumerate(run) if p["done"] == 1), None)
    if done_at is None:
        return errors + [f"no done (last code {run[-1]['dac']})"]
    if done_at < stepping:
        return errors + ["done before stepping"]
    code, length, steady = start, 0, True
    for p in run[stepping:done_at]:
        if p["sign"] != 0:
            errors.append(f"sign {p['sign']} while stepping at {p['time_us']:.1f} us")
            steady = False
            break
        if p["dac"] == code and length < STEP:
            length += 1
        elif p["dac"] == code + 1 and length == STEP and code < TOP_CODE:
            code, length = code + 1, 1
        else:
            errors.append(f"code {p['dac']} at {p['time_us']:.1f} us after {length} periods of {code}")
            steady = False
            break
        if p["done"] == 0 and p["trip_code"] != 0:
            errors.append(f"trip_code {p['trip_code']} before done")
            steady = False
            break
    # at done the DAC returns to the trip code, which a rise on a code's last decision leaves behind
    if steady and run[done_at]["dac"] not in (code, code - 1):
        errors.append(f"code {run[done_at]['dac']} at done, after {length} periods of {code}")

    # the trip: the code at the decision that raised out, or 63 held its whole STEP
    rise = next((i for i in range(stepping, len(run)) if run[i]["out"] == 1), None)
    if rise is not None and rise < done_at:
        if run[rise]["dac"] != trip:
            errors.append(f"out rose at code {run[rise]['dac']}, expected {trip}")
        if done_at - rise != 2:
            errors.append(f"done {done_at - rise} periods after out rose, expected 2")
    elif trip != TOP_CODE:
        errors.append(f"no rising edge of out before done; expected trip {trip}")
    elif steady and length != STEP:
        errors.append(f"done after {length} periods of code 63 with no edge, expected {STEP}")

    # the DAC returns to the trip code at done, also after a rise on a code's last decision
    if run[done_at]["trip_code"] != trip or run[done_at]["dac"] != trip:
        errors.append(f"trip_code {run[done_at]['trip_code']} dac {run[done_at]['dac']}, "
                      f"expected {trip} for both")

    # done and trip_code held
    for p in run[done_at:]:
        if outputs(p) != outputs(run[done_at]):
            errors.append(f"outputs {outputs(p)} at {p['time_us']:.1f} us after done, not held")
            break
    return errors


def check_reset(trace, t_from, t_to):
    for p in trace:
        if t_from < p["time_us"] < t_to and outputs(p) != RESET_VALUES:
            return [f"outputs {outputs(p)} at {p['time_us']:.1f} us with test_en low"]
    return []


def release_periods(run):
    """RELEASE, or longer when out stays high past the first decision of the release."""
    release = [p for p in run if (p["sign"], p["dac"]) == (1, TOP_CODE)]
    low = next((i for i, p in enumerate(release) if p["out"] == 0), None)
    return RELEASE if low is None else max(RELEASE, low + 2)


def first_rise(run):
    """The stepping period whose decision raised out, or None."""
    released = False
    for p in run:
        if (p["sign"], p["dac"]) == (1, TOP_CODE):
            released = True
        elif released and p["sign"] == 0 and p["out"] == 1:
            return p
    return None


async def single_run(dut, b_op_mt, start, trip, release=RELEASE, out=0, decision=None, **plant_options):
    plant = await begin(dut, b_op_mt, start, out, **plant_options)
    t_enable = await set_enable(dut, 1)
    steps = (max(trip, start) - start + 1) * STEP
    await periods(dut, ENTRY_EDGES + release + steps + 40)
    errors = check_run(plant.trace, t_enable, start, trip, release)
    rise = first_rise([p for p in plant.trace if p["time_us"] > t_enable])
    if decision is not None and (rise is None or rise["decision"] != decision):
        errors.append(f"the plant raised out on decision {rise and rise['decision']}, not {decision}")
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def trip_from_low_start(dut):
    """B_OP 1.97 mT from code 10: the present field alone trips at code 20."""
    await single_run(dut, 1.97, 10, 20)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def trip_on_chopped_decision(dut):
    """B_OP 2.03 mT from code 5: the mean of 2.0 and 2.1 mT trips at code 21."""
    await single_run(dut, 2.03, 5, 21)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def start_above_trip(dut):
    """Start code 30 above a trip at code 20: out rises at the start code."""
    await single_run(dut, 1.97, 30, 30)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def missing_edge(dut):
    """B_OP 7.0 mT lies past code 63: done with trip_code 63 after code 63's four periods."""
    await single_run(dut, 7.0, 50, TOP_CODE)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def missing_edge_from_top(dut):
    """Start code 63 with no edge."""
    await single_run(dut, 7.0, TOP_CODE, TOP_CODE)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def trip_at_top_code(dut):
    """B_OP 6.27 mT: out rises at code 63 itself."""
    await single_run(dut, 6.27, 55, TOP_CODE)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def reentry_with_out_high(dut):
    """A second run after a first that left out high, as a tester repeats the test."""
    plant = await begin(dut, 1.97, 10)
    t_first = await set_enable(dut, 1)
    await periods(dut, ENTRY_EDGES + RELEASE + 11 * STEP + 20)
    t_low = await set_enable(dut, 0)
    errors = check_run(plant.trace, t_first, 10, 20, RELEASE, t_low)
    await periods(dut, 10)
    if plant.out != 1:
        errors.append("out did not stay high after the first run")
    dut.start.value = 12
    t_second = await set_enable(dut, 1)
    errors += check_reset(plant.trace, t_low, t_second)
    await periods(dut, ENTRY_EDGES + RELEASE + 9 * STEP + 20)
    errors += check_run(plant.trace, t_second, 12, 20, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def reentry_slow_release(dut):
    """Out high at entry with B_RP -3.97 mT: the first release decision (-3.15 mT) keeps it high."""
    await single_run(dut, 3.97, 35, 40, release=RELEASE + 1, out=1)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def reentry_above_trip(dut):
    """Out high at entry and a start code above the trip."""
    await single_run(dut, 1.97, 30, 30, out=1)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def enable_dropped_mid_run(dut):
    """test_en falls while stepping: reset values at once, then a new run finds the trip."""
    plant = await begin(dut, 2.47, 10)
    t_first = await set_enable(dut, 1)
    await periods(dut, ENTRY_EDGES + RELEASE + 5 * STEP)
    errors = []
    if plant.trace[-1]["dac"] not in range(11, 20):
        errors.append(f"code {plant.trace[-1]['dac']} when test_en fell, expected stepping")
    t_low = await set_enable(dut, 0)
    await Timer(1, unit="us")
    now = (value(dut.sign), value(dut.dac), value(dut.trip_code), value(dut.done))
    if now != RESET_VALUES:
        errors.append(f"outputs {now} 1 us after test_en fell, before any clock edge")
    await periods(dut, 6)
    dut.start.value = 20
    t_second = await set_enable(dut, 1)
    errors += check_reset(plant.trace, t_low, t_second)
    await periods(dut, ENTRY_EDGES + RELEASE + 6 * STEP + 20)
    errors += check_run(plant.trace, t_second, 20, 25, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def enable_dropped_without_reset(dut):
    """rst_n held high: a fall of test_en alone, through the synchroniser, ends the run."""
    plant = await begin(dut, 2.47, 10)
    await Timer(1, unit="us")
    dut.rst_n.value = 1
    t_first = await set_enable(dut, 1, tied=False)
    await periods(dut, ENTRY_EDGES + RELEASE + 5 * STEP)
    t_low = await set_enable(dut, 0, tied=False)
    await periods(dut, 8)
    dut.start.value = 20
    t_second = await set_enable(dut, 1, tied=False)
    errors = check_reset(plant.trace, t_low + 2.5 * PERIOD_US, t_second)
    await periods(dut, ENTRY_EDGES + RELEASE + 6 * STEP + 20)
    errors += check_run(plant.trace, t_second, 20, 25, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def enable_glitch_low(dut):
    """A 2 us low glitch of test_en while stepping restarts the test from its entry wait."""
    plant = await begin(dut, 1.97, 10)
    await set_enable(dut, 1)
    await periods(dut, ENTRY_EDGES + RELEASE + 3 * STEP)
    await FallingEdge(dut.clk)
    await Timer(1, unit="us")
    dut.test_en.value = 0
    dut.rst_n.value = 0
    await Timer(2, unit="us")
    dut.test_en.value = 1
    dut.rst_n.value = 1
    t_again = get_sim_time(unit="us")
    await periods(dut, ENTRY_EDGES + RELEASE + 11 * STEP + 20)
    errors = check_run(plant.trace, t_again, 10, 20, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def enable_glitch_high(dut):
    """A 3 us high glitch of test_en over a rising edge of clk while idle: no release, no output."""
    plant = await begin(dut, 1.97, 10)
    await FallingEdge(dut.clk)
    await Timer(4, unit="us")
    dut.test_en.value = 1
    dut.rst_n.value = 1
    await Timer(3, unit="us")
    dut.test_en.value = 0
    dut.rst_n.value = 0
    t_glitch = get_sim_time(unit="us")
    await periods(dut, ENTRY_EDGES + 10)
    errors = check_reset(plant.trace, t_glitch - 10, get_sim_time(unit="us") + 1)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def trip_on_third_decision(dut):
    """B_OP 1.97 mT from code 10, 0.15 mT more on the third decision of code 19: trip at code 19."""
    await single_run(dut, 1.97, 10, 19, decision=3, extra={(19, 0, 3): 0.15})


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def trip_on_fourth_decision(dut):
    """The same on the fourth decision, seen after the step to code 20: trip_code and dac 19."""
    await single_run(dut, 1.97, 10, 19, decision=STEP, extra={(19, 0, STEP): 0.15})


@cocotb.test(timeout_time=400, timeout_unit="ms")
async def noisy_runs(dut):
    """100 runs from code 12, B_OP 2.0 mT and 0.2 mT rms on every decision (seed 1)."""
    plant = await begin(dut, 2.0, 12, noise_mt=0.2, seed=1)
    errors, decisions = [], {}
    for number in range(NOISY_RUNS):
        t_enable = await set_enable(dut, 1)
        await until_done(dut, ENTRY_EDGES + RELEASE_MAX + (TOP_CODE + 1) * STEP)
        await periods(dut, 2)
        t_low = await set_enable(dut, 0)
        await periods(dut, 3)

        # the expected trip is the code at the decision that raised out
        run = [p for p in plant.trace if t_enable < p["time_us"] < t_low]
        rise = first_rise(run)
        if rise is None:
            errors.append(f"run {number}: out did not rise")
            continue
        decisions[rise["decision"]] = decisions.get(rise["decision"], 0) + 1
        problems = check_run(plant.trace, t_enable, 12, rise["dac"], release_periods(run), t_low)
        errors += [f"run {number}: {problem}" for problem in problems]
    dut._log.info(f"rises by decision of the code: {dict(sorted(decisions.items()))}")

    # the seed must exercise both late decisions, or the case cannot fail
    if not {3, STEP} <= set(decisions):
        errors.append(f"no rise on the third or fourth decision: {decisions}")
    assert not errors, f"{len(errors)} errors: " + "; ".join(errors[:5])


@cocotb.test(timeout_time=300, timeout_unit="ms")
async def drop_sweep_without_reset(dut):
    """rst_n held high, test_en high over 1 to 80 rising edges, from the entry wait to past done."""
    plant = await begin(dut, 1.97, 17)
    await Timer(1, unit="us")
    dut.rst_n.value = 1
    errors, done_at_drop = [], False
    for edges in range(1, DROP_EDGES + 1):
        await set_enable(dut, 1, tied=False)
        await periods(dut, edges - 1)
        t_low = await set_enable(dut, 0, tied=False)
        done_at_drop = value(dut.done) == 1

        # reset values from the third falling edge, through the synchroniser
        await periods(dut, 6)
        problems = check_reset(plant.trace, t_low + 2.5 * PERIOD_US, get_sim_time(unit="us") + 1)

        # the next run is a clean one
        t_again = await set_enable(dut, 1, tied=False)
        await periods(dut, ENTRY_EDGES + RELEASE + 4 * STEP + 8)
        t_end = await set_enable(dut, 0, tied=False)
        problems += check_run(plant.trace, t_again, 17, 20, RELEASE, t_end)
        await periods(dut, 6)
        errors += [f"high over {edges} edges: {problem}" for problem in problems]
    if not done_at_drop:
        errors.append(f"done not reached within {DROP_EDGES} edges")
    assert not errors, f"{len(errors)} errors: " + "; ".join(errors[:5])


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def enable_glitch_high_without_reset(dut):
    """rst_n held high, a 3 us high glitch of test_en over a rising edge while idle."""
    plant = await begin(dut, 1.97, 10)
    await Timer(1, unit="us")
    dut.rst_n.value = 1
    t_from = get_sim_time(unit="us")
    await periods(dut, 4)
    await Timer(4, unit="us")
    dut.test_en.value = 1
    await Timer(3, unit="us")
    dut.test_en.value = 0
    await periods(dut, ENTRY_EDGES + 10)
    errors = check_reset(plant.trace, t_from, get_sim_time(unit="us") + 1)

    t_enable = await set_enable(dut, 1, tied=False)
    await periods(dut, ENTRY_EDGES + RELEASE + 11 * STEP + 20)
    errors += check_run(plant.trace, t_enable, 10, 20, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def out_stuck_high(dut):
    """out stuck high: done with trip_code 0 after RELEASE_MAX periods of release, then a clean run."""
    plant = await begin(dut, 1.97, 10, out=1)
    plant.stuck_high = True
    t_enable = await set_enable(dut, 1)
    await periods(dut, ENTRY_EDGES + RELEASE_MAX + 10)
    t_low = await set_enable(dut, 0)
    run = [p for p in plant.trace if t_enable < p["time_us"] < t_low]
    errors = []

    # entry, release, then done with code 0
    release = [i for i, p in enumerate(run) if (p["sign"], p["dac"]) == (1, TOP_CODE)]
    if not release:
        errors.append("no release")
    else:
        if release[0] != ENTRY_EDGES - 1 or any(outputs(p) != RESET_VALUES for p in run[:release[0]]):
            errors.append(f"entry: release at period {release[0] + 1}, outputs {outputs(run[0])} first")
        if release != list(range(release[0], release[0] + RELEASE_MAX)):
            errors.append(f"release held {len(release)} periods, expected {RELEASE_MAX}")
        after = run[release[-1] + 1:]
        if not after:
            errors.append("still in the release when test_en fell")
        elif any(outputs(p) != (0, 0, 0, 1) for p in after):
            errors.append(f"outputs {outputs(after[-1])} after the release, expected done with code 0")

    plant.stuck_high = False
    await periods(dut, 3)
    t_again = await set_enable(dut, 1)
    await periods(dut, ENTRY_EDGES + RELEASE + 11 * STEP + 20)
    errors += check_run(plant.trace, t_again, 10, 20, RELEASE)
    assert not errors, "; ".join(errors)


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def power_up_enable_high(dut):
    """test_en, so rst_n, high from power-up in every state encoding but FINISHED, and all flops unknown."""
    plant = await begin(dut, 1.97, 17)
    errors = []
    for encoding in (0, 1, 2, 3, 5, 6, 7, None):
        await set_enable(dut, 0)
        plant.out = 0
        dut.out.value = 0
        await periods(dut, 2)

        # the asynchronous reset clears every flop, then the power-up values are deposited
        await Timer(1, unit="us")
        dut.test_en.value = 1
        dut.rst_n.value = 1
        if encoding is None:
            for name in FLOPS:
                flop = getattr(dut, name, None)
                if flop is not None:
                    flop.value = LogicArray("X" * len(flop))
        else:
            dut.state.value = encoding
            dut.enable_sync.value = 3
        t_power = get_sim_time(unit="us")

        label = "unknown" if encoding is None else encoding
        finished = await until_done(dut, POWER_UP_PERIODS)
        await periods(dut, 1)
        run = [p for p in plant.trace if p["time_us"] > t_power]
        rise = next((p for p in run if p["out"] == 1), None)
        if not finished:
            errors.append(f"state {label}: no done in {POWER_UP_PERIODS} periods, "
                          f"state {value(dut.state)} outputs {outputs(run[-1])}")
        elif rise is None or value(dut.trip_code) != rise["dac"]:
            errors.append(f"state {label}: trip_code {value(dut.trip_code)}, "
                          f"out rose at {rise and rise['dac']}")
    assert not errors, "; ".join(errors)
