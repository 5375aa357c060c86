"""Command bench model: block runs at signoff's corner and sample, then the model's figures."""
import os
import subprocess
import sys
from pathlib import Path

from model import equations, measure
from model.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
PLATE = ROOT / "bench" / "models" / "hall_plate.spice"
BLOCKS = ROOT / "model" / "blocks.spice"
DAC = ROOT / "model" / "dac.spice"

BLOCK_VALUES = ["ip", "vth_high", "vth_low", "clamp_step", "preamp_gain", "offset"]
NOISE_NOTE = ("noise: estimate from .noise, not a periodic noise analysis: the amplifier's input "
              "density at 50 kHz with the plate, spinning matrix and R_inj in place, times the "
              "root of the two phases' noise bandwidths from .ac (two samples, uncorrelated), "
              "over the slope")


class SimulationError(Exception):
    """ngspice failed or reported a failed command."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {' '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def simulate(env, name, body, params=None, plate=True):
    """Run one deck: the corner's header and cells, the bench plate, params, then body."""
    folder = Path(env["SIGNOFF_DIR"])
    lines = [f"{name}: shaft-trip model run",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if plate:
        lines.append(f".include {PLATE}")
    for key, value in (params or {}).items():
        lines.append(f".param {key} = {value:.6f}")
    lines += [f".include {body}", ".end"]
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
    failures = measure.log_failures(log)
    if status != 0 or failures:
        shown = "; ".join(failures[:3]) or f"exit {status}"
        raise SimulationError(f"{name}: {shown} (see {log})")


def parameters(env):
    """Simulate the blocks and the DAC at this corner and sample; return the model's inputs."""
    simulate(env, "blocks", BLOCKS)
    simulate(env, "dac", DAC)
    return read_parameters(Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_TEMP"]))


def read_parameters(folder, temp_c):
    """The model's inputs from the tables and values that the two runs wrote in folder."""
    values = measure.read_values(folder / "blocks.out", BLOCK_VALUES)
    ac_closed = read_table(str(folder / "ac_closed.dat"), ["frequency", "hout", "hin"])
    ac_open = read_table(str(folder / "ac_open.dat"), ["frequency", "hout", "hin", "hab"])
    noise = read_table(str(folder / "noise_closed.dat"), ["frequency", "onoise_spectrum"])
    injected = measure.read_values(folder / "dac.out", ["inject_code63"])["inject_code63"]
    if len(injected) != 2:
        raise MeasureError(f"dac.out: inject_code63 needs two chop states, has {len(injected)}")

    closed = measure.amplifier(ac_closed)
    opened = measure.amplifier(ac_open)
    params = equations.Parameters(
        gain=closed["gain"],
        f3db_closed_hz=closed["f3db_hz"],
        f3db_open_hz=opened["f3db_hz"],
        bn_closed_hz=closed["bn_hz"],
        bn_open_hz=opened["bn_hz"],
        k=measure.coupling(ac_open),
        vth_high_v=values["vth_high"][0],
        vth_low_v=values["vth_low"][0],
        comparator_offset_v=values["offset"][0],
        clamp_step_v=values["clamp_step"][0],
        ip_a=values["ip"][0],
        temp_c=temp_c,
        en_v=measure.input_noise(noise, ac_closed),
        lsb_v=measure.injected_per_code_v(injected),
    )
    extra = {"gain_open": opened["gain"], "preamp_gain": values["preamp_gain"][0]}
    return params, extra


def report(params, extra, figures):
    """Figure lines, name = value, units in the name."""
    lines = [
        ("bop_mt", figures["bop_mt"]),
        ("brp_mt", figures["brp_mt"]),
        ("bsum_mt", figures["bsum_mt"]),
        ("hyst_mt", figures["hyst_mt"]),
        ("noise_mt", figures["noise_mt"]),
        ("gain", params.gain),
        ("gain_open", extra["gain_open"]),
        ("f3db_closed_khz", params.f3db_closed_hz / 1e3),
        ("f3db_open_khz", params.f3db_open_hz / 1e3),
        ("bn_closed_khz", params.bn_closed_hz / 1e3),
        ("bn_open_khz", params.bn_open_hz / 1e3),
        ("settled", figures["settled"]),
        ("k", params.k),
        ("sensitivity_uv_per_mt", figures["sensitivity_v_per_mt"] * 1e6),
        ("ip_ua", params.ip_a * 1e6),
        ("slope_mv_per_mt", figures["slope_v_per_mt"] * 1e3),
        ("vth_high_mv", params.vth_high_v * 1e3),
        ("vth_low_mv", params.vth_low_v * 1e3),
        ("offset_mv", params.comparator_offset_v * 1e3),
        ("preamp_gain", extra["preamp_gain"]),
        ("clamp_step_uv", params.clamp_step_v * 1e6),
        ("vos_mv", figures["vos_v"] * 1e3),
        ("en_nv", params.en_v * 1e9),
        ("lsb_uv", params.lsb_v * 1e6),
        ("lsb_mt", figures["lsb_mt"]),
    ]
    if figures["trip_code"] is not None:
        lines += [("trip_code", figures["trip_code"]), ("test_trip_mt", figures["test_trip_mt"])]
    text = [f"{name} = {value:.6g}" for name, value in lines]
    text.insert(5, NOISE_NOTE)
    if figures["trip_code"] is None:
        text.append("test trip: no code up to 63 reaches the model's operate point")
    return text


def main():
    try:
        env = environment()
        params, extra = parameters(env)
        figures = equations.predict(params)
    except (MeasureError, SimulationError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    seed = env["SIGNOFF_SEED"] or "nominal"
    print(f"model: block runs at {env['SIGNOFF_CORNER']}, sample {seed}")
    print("\n".join(report(params, extra, figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
