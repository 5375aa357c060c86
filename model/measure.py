"""Parameters of the model from the block runs' tables and values."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "bench", "post"))
from chain import MeasureError, read_table  # noqa: E402

# ngspice still exits 0 after these, and KLU breaks .noise. The "simulation interrupted" of a
# stop condition is no failure.
LOG_FAILURES = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*interrupted due to error"
                          r"|.*timestep too small|using klu)", re.IGNORECASE)

GAIN_FREQUENCY_MAX_HZ = 1e3
K_FREQUENCY_HZ = 10e3
NOISE_FREQUENCY_HZ = 50e3
# the sweep must reach where |H/H(0)|^2 has fallen this far, or the noise bandwidth is short
BANDWIDTH_TAIL = 1e-3


def log_failures(path):
    """Lines of an ngspice log that say a command or analysis failed."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log at {path}")
    with open(path, errors="replace") as fh:
        return [line.rstrip() for line in fh if LOG_FAILURES.match(line)]


def read_values(path, names):
    """{name: [floats]} from 'name value [value ...]' lines, which must give every name asked."""
    if not os.path.isfile(path):
        raise MeasureError(f"no values at {path}")
    values = {}
    with open(path) as fh:
        for num, line in enumerate(fh, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise MeasureError(f"{path} line {num}: no value for {fields[0]}")
            try:
                numbers = [float(text) for text in fields[1:]]
            except ValueError:
                raise MeasureError(f"{path} line {num}: '{line.strip()}' is not a number") from None
            if not all(math.isfinite(x) for x in numbers):
                raise MeasureError(f"{path} line {num}: {line.strip()}")
            if fields[0] in values:
                raise MeasureError(f"{path} line {num}: {fields[0]} given twice")
            values[fields[0]] = numbers
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} has no {' '.join(missing)}")
    return values


def at_frequency(freq, y, target):
    """y interpolated at target, linear in log f."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {freq[0]:g}-{freq[-1]:g} Hz")
    i = next(i for i in range(1, len(freq)) if freq[i] >= target)
    frac = math.log(target / freq[i - 1]) / math.log(freq[i] / freq[i - 1])
    return y[i - 1] + frac * (y[i] - y[i - 1])


def low_frequency_gain(freq, out, inp):
    """|H| at the sweep's first point, which must lie in the flat band."""
    if freq[0] > GAIN_FREQUENCY_MAX_HZ:
        raise MeasureError(f"the sweep starts at {freq[0]:g} Hz, above the flat band")
    if inp[0] <= 0:
        raise MeasureError("no input signal at the first point of the sweep")
    return out[0] / inp[0]


def f3db_hz(freq, h):
    """First frequency at which h falls to h[0]/sqrt(2), linear in log f."""
    level = h[0] / math.sqrt(2)
    i = next((i for i in range(1, len(h)) if h[i] < level), None)
    if i is None:
        raise MeasureError("no -3 dB point inside the sweep")
    frac = (h[i - 1] - level) / (h[i - 1] - h[i])
    return freq[i - 1] * (freq[i] / freq[i - 1]) ** frac


def noise_bandwidth_hz(freq, h):
    """Integral of |h/h[0]|^2 over the sweep, trapezoidal in f."""
    power = [(x / h[0]) ** 2 for x in h]
    if power[-1] > BANDWIDTH_TAIL:
        raise MeasureError(f"|H|^2 is still {power[-1]:.2g} of its flat value at the sweep's end")
    return sum((power[i] + power[i - 1]) / 2 * (freq[i] - freq[i - 1])
               for i in range(1, len(freq)))


def ratio(num, den):
    return [a / b for a, b in zip(num, den)]


def amplifier(table):
    """Gain, -3 dB point and noise bandwidth of one phase from its ac table."""
    freq = table["frequency"]
    h = ratio(table["hout"], table["hin"])
    return {
        "gain": low_frequency_gain(freq, table["hout"], table["hin"]),
        "f3db_hz": f3db_hz(freq, h),
        "bn_hz": noise_bandwidth_hz(freq, h),
    }


def coupling(table):
    """k: V(a) - V(b) over V(outp) - V(outn) with the clamp open, at K_FREQUENCY_HZ."""
    return at_frequency(table["frequency"], ratio(table["hab"], table["hout"]), K_FREQUENCY_HZ)


def input_noise(noise, ac):
    """Input noise density at the amplifier's inputs at NOISE_FREQUENCY_HZ, V/rtHz."""
    same = len(noise["frequency"]) == len(ac["frequency"]) and all(
        math.isclose(a, b, rel_tol=1e-6) for a, b in zip(noise["frequency"], ac["frequency"]))
    if not same:
        raise MeasureError("the noise and ac sweeps have different frequencies")
    density = ratio(noise["onoise_spectrum"], ratio(ac["hout"], ac["hin"]))
    return at_frequency(noise["frequency"], density, NOISE_FREQUENCY_HZ)


def injected_per_code_v(values, code=63):
    """The DAC's voltage per code: half the difference of V(inp) - V(inn) between chop states."""
    high, low = values
    return (high - low) / 2 / code

