#!/usr/bin/env python3
"""gm/ID, ID/W and gm/gds of the kit's 1.8 V MOSFETs against L, from ngspice.

Devices: sky130_fd_pr__nfet_01v8, pfet_01v8 and pfet_01v8_lvt (the low-threshold PMOS of the
plate-bias mirror and the spinning switches; its shortest length is 0.35 um).

One DC sweep of V_GS per device type, with one device per channel length in the same deck
(W = 5 um, |V_DS| = 0.6 V, V_SB = 0), on the kit's continuous models at the chosen section.
Writes build/sizing/<device>_<section>.csv and prints a short table at round gm/ID values.
Exits non-zero if ngspice fails or writes no data.

    python3 sizing/gmid.py [--section tt] [--temp 27] [--out build/sizing]
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]  # um
LVT_LENGTHS = [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]  # um, same count as LENGTHS
# device -> (polarity, model name, lengths)
DEVICES = {
    "nfet": ("nfet", "sky130_fd_pr__nfet_01v8", LENGTHS),
    "pfet": ("pfet", "sky130_fd_pr__pfet_01v8", LENGTHS),
    "pfet_lvt": ("pfet", "sky130_fd_pr__pfet_01v8_lvt", LVT_LENGTHS),
}
W = 5.0  # um
VDS = 0.6  # V, magnitude
VDD = 1.8
GMID_POINTS = [5, 10, 15, 20]


def deck(dev, lib, section, temp, wrfile):
    pol, model, lengths = DEVICES[dev]
    lines = [f"* gm/ID sweep, {model}", f".lib {lib} {section}", f".temp {temp}"]
    if pol == "nfet":
        lines += ["vg g 0 0", f"vd d 0 {VDS}"]
    else:  # source and bulk at VDD; V_SG = VDD - V(g)
        lines += [f"vs s 0 {VDD}", "vg g 0 0", f"vd d 0 {VDD - VDS}"]
    vecs = []
    for i, l in enumerate(lengths):
        ad = W * 0.29
        pd = 2 * (W + 0.29)
        if pol == "nfet":
            nodes = f"d{i} g 0 0"
            lines.append(f"vm{i} d d{i} 0")
        else:
            nodes = f"d{i} g s s"
            lines.append(f"vm{i} d{i} d 0")
        lines.append(f"x{i} {nodes} {model} w={W} l={l} "
                     f"ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f}")
        m = f"@m.x{i}.m{model}"
        vecs += [f"i(vm{i})", f"{m}[gm]", f"{m}[gds]"]
    sweep = "vg 0 1.8 0.01"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vecs)}", f"dc {sweep}",
              f"wrdata {wrfile} {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(dev, lib, section, temp, work):
    wr = os.path.join(work, f"{dev}.dat")
    cir = os.path.join(work, f"{dev}.cir")
    with open(cir, "w") as f:
        f.write(deck(dev, lib, section, temp, wr))
    p = subprocess.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=work)
    if p.returncode != 0 or not os.path.exists(wr):
        sys.stderr.write(p.stdout[-2000:] + p.stderr[-2000:])
        raise SystemExit(f"gmid: ngspice failed for {dev} (rc {p.returncode})")
    return load(wr, dev)


def load(path, dev):
    """The sweep table that the deck wrote: one V(g) column, then I, gm, gds for each L."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise SystemExit(f"gmid: garbled data for {dev}: {err}") from None
    if data.shape[0] < 10 or data.shape[1] != 1 + 3 * len(LENGTHS):
        raise SystemExit(f"gmid: no usable data for {dev}: shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"gmid: non-finite values in the data for {dev}")
    return data


def table(dev, data):
    pol, _, lengths = DEVICES[dev]
    vg = data[:, 0]
    vgs = vg if pol == "nfet" else VDD - vg
    rows = []
    for i, l in enumerate(lengths):
        idd = np.abs(data[:, 1 + 3 * i])
        gm = np.abs(data[:, 2 + 3 * i])
        gds = np.abs(data[:, 3 + 3 * i])
        ok = idd > 1e-12
        for k in np.nonzero(ok)[0]:
            rows.append((l, vgs[k], idd[k], gm[k], gds[k], gm[k] / idd[k], idd[k] / W,
                         gm[k] / gds[k] if gds[k] > 0 else np.inf))
    return np.array(rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--section", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--out", default="build/sizing")
    ap.add_argument("--lib", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    "sky130A/libs.tech/combined/continuous/sky130.lib.spice"))
    a = ap.parse_args()
    if not os.path.exists(a.lib):
        raise SystemExit(f"gmid: model library not found: {a.lib}")
    os.makedirs(a.out, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        for dev in DEVICES:
            t = table(dev, run(dev, a.lib, a.section, a.temp, work))
            if t.size == 0:
                raise SystemExit(f"gmid: {dev} carried no current")
            model = DEVICES[dev][1].replace("sky130_fd_pr__", "")
            path = os.path.join(a.out, f"{model}_{a.section}.csv")
            np.savetxt(path, t, delimiter=",", fmt="%.6g",
                       header="l_um,vgs_v,id_a,gm_s,gds_s,gm_id_per_v,id_w_a_per_um,gm_gds",
                       comments="")
            print(f"{model} {a.section} {a.temp:g} C, |VDS| = {VDS} V: ID/W (uA/um) | gm/gds"
                  f" at gm/ID = {GMID_POINTS} /V   -> {path}")
            for l in DEVICES[dev][2]:
                s = t[(t[:, 0] == l)]
                s = s[s[:, 6] > 1e-9]  # at least 1 nA/um: below it gm/ID is leakage-dominated
                out = []
                for g in GMID_POINTS:
                    k = np.argmin(np.abs(s[:, 5] - g))
                    if abs(s[k, 5] - g) > 0.5:
                        out.append("   -   ")
                    else:
                        out.append(f"{s[k, 6] * 1e6:7.3f}|{s[k, 7]:5.0f}")
                print(f"  L = {l:4.2f} um: " + "  ".join(out))


if __name__ == "__main__":
    main()
