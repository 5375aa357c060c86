#!/usr/bin/env python3
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import chain
import dac_linearity

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "shaft_trip.limits.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 27, 120)
PLOTS = ("hysteresis", "trip_points", "dac_linearity", "test_trip")

# post.log prints six significant digits, so a figure recomputed from its run agrees to this
AGREE_MT = 1e-3
AGREE_LSB = 1e-5
MIN_RAMP_MT = 0.5
SIZE_IN = (6.0, 4.0)
DPI = 100
MAX_BYTES = 80_000


class PlotError(Exception):
    pass


# inputs

def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, text_value = line.partition(" = ")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not sep or not name.isidentifier() or not math.isfinite(value):
            raise PlotError(f"{path}:{line_number}: not 'name = number': {line!r}")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path} prints no figure")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where} has no {', '.join(missing)}")


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise PlotError(f"no {path}: not a signoff run folder")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict):
        raise PlotError(f"{path} is not a signoff report")
    need(report, ("name", "version", "verdict"), path)
    return report


def read_limits(path=LIMITS):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    rows = {row.get("name"): row for row in config.get("spec", [])}
    corners = {corner.get("name"): corner for corner in config.get("corner", [])}
    for name in ("b_op", "b_rp", "bop_temperature", "test_trip"):
        need(rows.get(name, {}), ("min", "max"), f"{path} row {name}")
    for name in ("dac_dnl", "dac_inl"):
        need(rows.get(name, {}), ("max",), f"{path} row {name}")
    for name in CORNERS:
        need(corners.get(name, {}), ("process", "vdd", "temp"), f"{path} corner {name}")
    return rows, corners


def run_source(folders):
    """What the runs simulated, from the headers of their cells.spice."""
    extracted, schematic = set(), set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise PlotError(f"no {path}")
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\* (\w+)(, extracted by the project)?", line.strip())
            if match:
                (extracted if match.group(2) else schematic).add(match.group(1))
    schematic -= extracted
    if not extracted and not schematic:
        raise PlotError(f"{', '.join(str(Path(f) / 'cells.spice') for f in folders)} name no cell")
    if not extracted:
        return "transistors, every block from its schematic"
    text = f"transistors, {', '.join(sorted(extracted))} extracted"
    return text + (", other blocks from schematic" if schematic else "")


# runs of a bench

def run_key(name, corners=CORNERS):
    """Corner, parameters and sample of a run folder's name (typical_temp_-40,
    fast_hot_sample_3)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            break
    else:
        raise PlotError(f"run {name} names no corner of {', '.join(corners)}")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2 or not all(words):
        raise PlotError(f"run {name}: its parameters do not come in name_value pairs")
    params = dict(zip(words[::2], words[1::2]))
    sample = params.pop("sample", None)
    if sample is not None and not sample.isdigit():
        raise PlotError(f"run {name}: sample {sample} is not a number")
    return corner, params, None if sample is None else int(sample)


def bench_runs(folder, bench, corners=CORNERS):
    path = Path(folder) / "spec" / bench
    if not path.is_dir():
        raise PlotError(f"no {path}: the run has no {bench} bench")
    return [(run_key(entry.name, corners), entry)
            for entry in sorted(path.iterdir()) if entry.is_dir()]


def same_value(text, value):
    try:
        return float(text) == float(value)
    except ValueError:
        return text == str(value)


def find_run(runs, bench, corner, **params):
    """The nominal run (no sample) of a corner at exactly these parameters."""
    found = [path for (name, run_params, sample), path in runs
             if name == corner and sample is None and run_params.keys() == params.keys()
             and all(same_value(run_params[key], value) for key, value in params.items())]
    where = " ".join([corner] + [f"{key}={value}" for key, value in params.items()])
    if not found:
        name = "_".join([corner] + [f"{key}_{value}" for key, value in params.items()])
        raise PlotError(f"no {bench} run at {where} (spec/{bench}/{name})")
    if len(found) > 1:
        raise PlotError(f"{len(found)} {bench} runs at {where}: {', '.join(p.name for p in found)}")
    return found[0]


# trip bench

def ramps(field):
    """Index spans (first, last) of the longest rising and the longest falling run of the field
    inside chain.RAMP_SPAN_MT. The jumps between the bench's levels cross the span in a few
    samples, so the longest run in each direction is the ramp."""
    low, high = chain.RAMP_SPAN_MT
    inside = [low <= abs(b) <= high for b in field]
    best = {}
    i = 0
    while i < len(field):
        if not inside[i]:
            i += 1
            continue
        j, sense = i, 0
        while j + 1 < len(field) and inside[j + 1] and (field[j + 1] > 0) == (field[i] > 0):
            step = (field[j + 1] > field[j]) - (field[j + 1] < field[j])
            if step and sense and step != sense:
                break
            sense = sense or step
            j += 1
        if sense and (sense not in best or j - i > best[sense][1] - best[sense][0]):
            best[sense] = (i, j)
        i = j if j > i else i + 1
    spans = {}
    for name, sense in (("up", 1), ("down", -1)):
        if sense not in best:
            raise PlotError(f"the field never ramps {name} through {low}..{high} mT: "
                            "not the trip bench")
        first, last = best[sense]
        if abs(field[last] - field[first]) < MIN_RAMP_MT:
            raise PlotError(f"the {name} ramp spans {abs(field[last] - field[first]):.3g} mT, "
                            f"less than {MIN_RAMP_MT} mT: not the trip bench")
        spans[name] = (first, last)
    return spans


def trip_loop(cols):
    """out as a logic level against the field on the up ramp, the down ramp and the steps
    between them, with B_OP and B_RP as chain.py measures them."""
    field, out, vdd = cols["v(bmt)"], cols["v(out)"], cols["v(vdd)"]
    level = [1 if o > v / 2 else 0 for o, v in zip(out, vdd)]
    spans = ramps(field)
    figures = chain.measure_trip(cols)
    bop, brp = figures["bop_mt"], figures["brp_mt"]
    if bop == chain.NO_TRIP_MT or brp == -chain.NO_TRIP_MT:
        raise PlotError(f"out does not switch on both ramps (B_OP {bop:g}, B_RP {brp:g} mT)")
    for name, value in (("up", bop), ("down", brp)):
        first, last = spans[name]
        if not min(field[first:last + 1]) <= value <= max(field[first:last + 1]):
            raise PlotError(f"{value:g} mT is not on the {name} ramp")

    # the steps: from the supply's half-way point to the first ramp, between ramps, after them
    first, second = sorted(spans.values())
    bounds = [chain.half_up(cols["time"], vdd), *first, *second, len(field) - 1]
    loop = {name: (field[a:b + 1], level[a:b + 1]) for name, (a, b) in spans.items()}
    loop["steps"] = [(field[a:b + 1], level[a:b + 1])
                     for a, b in zip(bounds[::2], bounds[1::2]) if b > a]
    loop["bop_mt"], loop["brp_mt"] = bop, brp
    return loop


def trip_points(path):
    figures = read_figures(path / "post.log")
    need(figures, ("bop_mt", "brp_mt"), path / "post.log")
    bop, brp = figures["bop_mt"], figures["brp_mt"]
    if abs(bop) == chain.NO_TRIP_MT or abs(brp) == chain.NO_TRIP_MT:
        raise PlotError(f"{path}: out did not switch (bop_mt {bop:g}, brp_mt {brp:g})")
    return bop, brp


# testmode bench

def testmode_point(figures, where):
    """Magnetic and test-mode trip of one testmode run. Runs with the sequencer in the chain print
    ramp_code (the DAC pins' code at out's rise) and done beside trip_code (the sequencer's pins);
    runs before it print neither and are read without them."""
    need(figures, ("bop_mag_mt", "trip_code", "trip_err_mt"), where)
    bop, code, error = figures["bop_mag_mt"], figures["trip_code"], figures["trip_err_mt"]
    tripped = error != chain.NO_TRIP_MT and bop != chain.NO_TRIP_MT
    if not tripped or code != int(code) or not 0 <= code <= 63:
        raise PlotError(f"{where}: no test-mode trip (bop_mag_mt {bop:g}, trip_code {code:g}, "
                        f"trip_err_mt {error:g})")
    pins = "ramp_code" in figures or "done" in figures
    if pins:
        need(figures, ("ramp_code", "done"), where)
        if figures["done"] != 1 or figures["ramp_code"] != code:
            raise PlotError(f"{where}: the sequencer reports {code:g}, the DAC tripped at code "
                            f"{figures['ramp_code']:g}")
    trip = (code - 0.5) * chain.LSB_MT
    if "trip_mt" in figures and abs(figures["trip_mt"] - trip) > AGREE_MT:
        raise PlotError(f"{where}: trip_mt {figures['trip_mt']:g} is not (trip_code - 0.5) x "
                        f"{chain.LSB_MT} mT")
    if abs(error - (trip - bop)) > AGREE_MT:
        raise PlotError(f"{where}: trip_err_mt {error:g} is not trip_mt - bop_mag_mt")
    return {"bop_mag_mt": bop, "trip_mt": trip, "trip_code": int(code), "pins": pins}


# dac bench

def envelope(curves):
    if not curves or len({len(curve) for curve in curves}) != 1:
        raise PlotError("the mismatch samples' curves differ in length")
    return [min(values) for values in zip(*curves)], [max(values) for values in zip(*curves)]


def dac_curves(path):
    lsb, dnl, inl = dac_linearity.linearity(dac_linearity.read_codes(path / dac_linearity.FILENAME))
    return {"lsb_uv": lsb, "dnl": dnl, "inl": inl}


# every input, read and checked before any plot is drawn

def collect(folder, limits_path=LIMITS):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    report = read_report(folder)
    rows, corners = read_limits(limits_path)
    data = {"run": f"run {folder}, signoff {report['version']}, verdict {report['verdict']}",
            "rows": rows, "corners": corners}

    trip = bench_runs(folder, "trip")
    path = find_run(trip, "trip", "typical")
    printed = read_figures(path / "post.log")
    need(printed, ("bop_mt", "brp_mt"), path / "post.log")
    loop = trip_loop(chain.read_table(str(path / "trip.dat"), chain.BENCHES["trip"][1]))
    for name in ("bop_mt", "brp_mt"):
        if abs(loop[name] - printed[name]) > AGREE_MT:
            raise PlotError(f"{path}: trip.dat gives {name} {loop[name]:.6g}, post.log "
                            f"{printed[name]:.6g}")
    loop["source"] = run_source([path])
    data["hysteresis"] = loop

    paths = {corner: find_run(trip, "trip", corner) for corner in CORNERS}
    paths.update({temp: find_run(trip, "trip", "typical", temp=temp) for temp in TEMPERATURES})
    data["trip_points"] = {"points": {key: trip_points(path) for key, path in paths.items()},
                           "source": run_source(paths.values())}

    testmode = bench_runs(folder, "testmode")
    paths = {corner: find_run(testmode, "testmode", corner) for corner in CORNERS}
    data["test_trip"] = {"points": {corner: testmode_point(read_figures(path / "post.log"),
                                                            path / "post.log")
                                    for corner, path in paths.items()},
                         "source": run_source(paths.values())}

    dac = bench_runs(folder, "dac")
    path = find_run(dac, "dac", "typical")
    curves = dac_curves(path)
    printed = read_figures(path / "post.log")
    need(printed, ("dnl_lsb", "inl_lsb"), path / "post.log")
    for name, values in (("dnl_lsb", curves["dnl"]), ("inl_lsb", curves["inl"])):
        worst = max(abs(value) for value in values)
        if abs(worst - printed[name]) > AGREE_LSB + 1e-6 * abs(worst):
            raise PlotError(f"{path}: dac_codes.txt gives {name} {worst:.7g}, post.log "
                            f"{printed[name]:.7g}")
    samples = sorted((sample, path) for (corner, params, sample), path in dac
                     if corner == "typical" and not params and sample is not None)
    if samples:
        sampled = [dac_curves(path) for _, path in samples]
        curves["dnl_envelope"] = envelope([curve["dnl"] for curve in sampled])
        curves["inl_envelope"] = envelope([curve["inl"] for curve in sampled])
    curves["samples"] = len(samples)
    curves["source"] = run_source([path])
    data["dac_linearity"] = curves
    return data


# drawing

UP = "#1f5fbf"
DOWN = "#c0392b"
LIMIT = "#d04040"
STRETCH = "#e69500"
FOOTNOTE = "#555555"


def corner_label(corners, name):
    corner = corners[name]
    return f"{corner['process']} {corner['vdd']:g} V {corner['temp']:g} C"


def finish(figure, source, run, bench):
    figure.text(0.01, 0.012, f"{bench} bench, {source}\n{run}", fontsize=6, color=FOOTNOTE,
                va="bottom", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


def draw_hysteresis(loop, data):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for number, (fields, levels) in enumerate(loop["steps"]):
        axes.plot(fields, levels, color="#9a9a9a", linestyle=":", linewidth=1.0,
                  label="field steps between ramps" if number == 0 else None)
    axes.plot(*loop["up"], color=UP, linewidth=1.8, label="up ramp")
    axes.plot(*loop["down"], color=DOWN, linewidth=1.8, label="down ramp")
    for (fields, levels), colour in ((loop["up"], UP), (loop["down"], DOWN)):
        start, end = fields[0], fields[0] + 0.35 * (fields[-1] - fields[0])
        axes.annotate("", xy=(end, levels[0] + 0.08), xytext=(start, levels[0] + 0.08),
                      arrowprops={"arrowstyle": "->", "color": colour, "linewidth": 1.2})
    for name, value, colour, align in (("$B_{OP}$", loop["bop_mt"], UP, "left"),
                                       ("$B_{RP}$", loop["brp_mt"], DOWN, "right")):
        axes.axvline(value, color=colour, linestyle="--", linewidth=0.8)
        axes.annotate(f"{name} = {value:+.3f} mT", (value, 0.5),
                      xytext=(5 if align == "left" else -5, 0), textcoords="offset points",
                      ha=align, va="center", color=colour, fontsize=8)
    reach = max(abs(b) for b in loop["up"][0] + loop["down"][0]) + 0.4
    axes.set_xlim(-reach, reach)
    axes.set_ylim(-0.2, 1.3)
    axes.set_yticks([0, 1], ["0 (low)", "1 (high)"])
    axes.set_xlabel("B (mT)")
    axes.set_ylabel("out, logic level")
    axes.axvline(0, color="#cccccc", linewidth=0.6, zorder=0)
    axes.grid(True, axis="x", color="#eeeeee")
    axes.set_title(f"Hysteresis at typical ({corner_label(data['corners'], 'typical')})")
    axes.legend(loc="center", frameon=False)
    return finish(figure, loop["source"], data["run"], "trip")


def draw_limits(axes, rows, name, label):
    for value in (rows[name]["min"], rows[name]["max"]):
        axes.axhline(value, color=LIMIT, linestyle="--", linewidth=0.8, label=label)
        label = None


def draw_trip_points(points, data):
    rows, corners = data["rows"], data["corners"]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    values = points["points"]
    operate, release = rows["b_op"], rows["b_rp"]
    if (release["min"], release["max"]) == (-operate["max"], -operate["min"]):
        label = f"limits ±{operate['min']:g}..{operate['max']:g} mT"
    else:
        label = (f"limits {operate['min']:g}..{operate['max']:g}, "
                 f"{release['min']:g}..{release['max']:g} mT")
    for axes in (left, right):
        draw_limits(axes, rows, "b_op", label)
        draw_limits(axes, rows, "b_rp", None)
        axes.axhline(0, color="#cccccc", linewidth=0.6, zorder=0)
    stretch = rows["bop_temperature"]
    right.axhspan(stretch["min"], stretch["max"], color=STRETCH, alpha=0.18, linewidth=0,
                  label=f"$B_{{OP}}$ stretch {stretch['min']:g}..{stretch['max']:g} mT")

    places = range(len(CORNERS))
    for index, (marker, colour, name) in enumerate((("^", UP, "$B_{OP}$"),
                                                    ("v", DOWN, "$B_{RP}$"))):
        corner_values = [values[corner][index] for corner in CORNERS]
        left.plot(places, corner_values, marker, color=colour, markersize=6, label=name)
        temp_values = [values[temp][index] for temp in TEMPERATURES]
        right.plot(TEMPERATURES, temp_values, marker + "-", color=colour, markersize=6, linewidth=1)
        for x, y in zip(places, corner_values):
            left.annotate(f"{y:+.2f}", (x, y), xytext=(6, 0), textcoords="offset points",
                          ha="left", va="center", fontsize=6.5, color=colour)
        for x, y in zip(TEMPERATURES, temp_values):
            right.annotate(f"{y:+.2f}", (x, y), xytext=(0, 7 if index == 0 else -7),
                           textcoords="offset points", ha="center",
                           va="bottom" if index == 0 else "top", fontsize=6.5, color=colour)

    left.set_xticks(list(places),
                    [f"{corner}\n{corner_label(corners, corner)}" for corner in CORNERS],
                    fontsize=6.5)
    left.set_xlim(-0.5, len(CORNERS) - 0.5)
    left.set_ylabel("B (mT)")
    left.set_title("Corners", fontsize=8)
    typical = corners["typical"]
    right.set_xticks(TEMPERATURES)
    right.set_xlim(TEMPERATURES[0] - 20, TEMPERATURES[-1] + 20)
    right.set_xlabel("temperature (C)")
    right.set_title(f"typical ({typical['process']} {typical['vdd']:g} V) over temperature",
                    fontsize=8)
    left.set_ylim(-3.3, 3.3)
    handles, labels = left.get_legend_handles_labels()
    more, more_labels = right.get_legend_handles_labels()
    handles, labels = handles + more[-1:], labels + more_labels[-1:]
    figure.legend(handles, labels, loc="upper center", ncol=4, frameon=False,
                  bbox_to_anchor=(0.5, 0.935))
    figure.suptitle("Operate and release points", fontsize=9, y=0.985)
    figure.text(0.01, 0.012, f"trip bench, {points['source']}\n{data['run']}", fontsize=6,
                color=FOOTNOTE, va="bottom", linespacing=1.3)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.81, bottom=0.21, wspace=0.08)
    return figure


def draw_test_trip(points, data):
    row = data["rows"]["test_trip"]
    values = points["points"]
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    every = [v for point in values.values() for v in (point["bop_mag_mt"], point["trip_mt"])]
    low, high = min(every) - 0.6, max(every) + 0.6
    axes.fill_between([low, high], [low + row["min"], high + row["min"]],
                      [low + row["max"], high + row["max"]], color="#2e8b57", alpha=0.13,
                      linewidth=0,
                      label=f"limit {row['min']:+g}..{row['max']:+g} mT about identity")
    axes.plot([low, high], [low, high], color="#555555", linestyle="--", linewidth=0.8,
              label="identity")
    for corner, marker in zip(CORNERS, ("o", "s", "D")):
        point = values[corner]
        error = point["trip_mt"] - point["bop_mag_mt"]
        axes.plot(point["bop_mag_mt"], point["trip_mt"], marker, markersize=6,
                  label=f"{corner} ({corner_label(data['corners'], corner)})\n"
                        f"code {point['trip_code']}, error {error:+.3f} mT")
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_aspect("equal")
    axes.set_xlabel("magnetic trip $B_{OP}$ (mT)")
    axes.set_ylabel(f"test-mode trip (mT), (code - 0.5) x {chain.LSB_MT:g} mT")
    axes.set_title("Test-mode trip against magnetic trip")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False, fontsize=6.5,
                labelspacing=1.0)
    pins = "sequencer's trip pins agree" if all(p["pins"] for p in values.values()) \
        else "sequencer's trip pins not printed by this run"
    return finish(figure, f"{points['source']}, {pins}", data["run"], "testmode")


def draw_dac_linearity(curves, data):
    rows = data["rows"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    panels = ((top, "dnl", range(1, 64), rows["dac_dnl"]["max"], "DNL (LSB)"),
              (bottom, "inl", range(0, 64), rows["dac_inl"]["max"], "INL (LSB)"))
    for axes, name, codes, limit, label in panels:
        if f"{name}_envelope" in curves:
            low, high = curves[f"{name}_envelope"]
            axes.fill_between(codes, low, high, color=UP, alpha=0.18, linewidth=0,
                              label=f"envelope of {curves['samples']} mismatch samples")
        axes.plot(codes, curves[name], color=UP, linewidth=1.2, marker=".", markersize=3,
                  label="nominal")
        axes.axhline(0, color="#cccccc", linewidth=0.6, zorder=0)

        # scaled to the curves: a limit far outside them is named, not drawn
        every = curves[name] + [v for side in curves.get(f"{name}_envelope", ()) for v in side]
        reach = max(1.4 * max(abs(v) for v in every), 0.02)
        if limit <= reach:
            reach = 1.25 * limit
            for value in (-limit, limit):
                axes.axhline(value, color=LIMIT, linestyle="--", linewidth=0.8,
                             label=f"limit ±{limit:g} LSB" if value > 0 else None)
        else:
            axes.text(0.99, 0.04, f"limit ±{limit:g} LSB, off scale", transform=axes.transAxes,
                      ha="right", va="bottom", fontsize=6.5, color=LIMIT)
        axes.set_ylim(-reach, reach)
        axes.set_ylabel(label)
        axes.legend(loc="upper right", ncol=3, frameon=False, fontsize=6.5)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 63)
    bottom.set_xticks(range(0, 64, 8))
    lsb = curves["lsb_uv"]
    top.set_title(f"Test DAC linearity at typical, end-point line, LSB {lsb:.3f} uV "
                  f"({lsb / dac_linearity.UV_PER_MT:.4f} mT)", fontsize=8.5)
    return finish(figure, curves["source"], data["run"], "dac")


DRAW = {"hysteresis": draw_hysteresis, "trip_points": draw_trip_points,
        "dac_linearity": draw_dac_linearity, "test_trip": draw_test_trip}


def write_plots(data, out):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.spines.top": False, "axes.spines.right": False})
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # every PNG is drawn beside its place first, so a failure leaves the old set whole
    drawn = []
    try:
        for name in PLOTS:
            figure = DRAW[name](data[name], data)
            partial = out / f".{name}.png.part"
            drawn.append(partial)
            figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
            plt.close(figure)
            size = partial.stat().st_size
            if size > MAX_BYTES:
                raise PlotError(f"{name}.png is {size} bytes, more than {MAX_BYTES}")
        for partial in drawn:
            os.replace(partial, out / partial.name[1:-len(".part")])
    finally:
        for partial in drawn:
            partial.unlink(missing_ok=True)
    return [out / f"{name}.png" for name in PLOTS]


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        data = collect(argv[1])
        written = write_plots(data, argv[2])
    except (PlotError, chain.MeasureError, dac_linearity.LinearityError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"{path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
