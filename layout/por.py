import sys

from devices import extent, join, label_track, mim, mixed_row, nwell, rect, start, via3, write

GAP = 1.5

# set and release latches: (y, a, b) of each NAND
NANDS = [("arm_set", "ready", "clampb"), ("arm", "arm_set", "armb"), ("armb", "arm", "ready"),
         ("rel_set", "arm", "clamp"), ("rstb", "rel_set", "relb"), ("relb", "rstb", "ready")]

# trunk columns; timer, rstb and relb sit over their capacitors, vss between them
TRUNKS = {"timer": 11.0, "vss": 23.5, "rstb": 28.0, "relb": 38.0,
          "ready": 1.0, "ref": 2.2, "replica": 3.4, "ok": 4.6, "okb": 5.8, "hold": 7.0, "clamp": 8.2,
          "clampb": 9.4, "arm_set": 13.0, "arm": 14.2, "armb": 15.4, "rel_set": 16.6, "vdd": 18.0}


# each track reaches its trunk; vbias's reaches its label
SPAN = {net: (x - 0.5, x + 0.5) for net, x in TRUNKS.items()} | {"vbias": (0.5, 1.5)}



def nand_rows():
    """The NAND stacks (nmos) and pull-ups (pmos) with the clamp inverter."""
    nmos, pmos = {}, {"I": ("clamp", "clampb", "vdd", "down")}
    n_pattern, p_pattern = [], ["I"]
    for k, (y, a, b) in enumerate(NANDS):
        upper, lower = "ABCDEF"[k], "abcdef"[k]
        # the lower device is written drain on vss so that the strip between them is x
        nmos[upper] = (a, y, f"x{k}", "up")
        nmos[lower] = (b, "vss", f"x{k}", "up")
        pmos[upper] = (a, y, "vdd", "down")
        pmos[lower] = (b, y, "vdd", "down")
        n_pattern.append(upper + lower)
        p_pattern.append(upper + lower)
    return nmos, "|".join(n_pattern), pmos, "|".join(p_pattern)


def main(path):
    start("por")
    nmos, n_pattern, pmos, p_pattern = nand_rows()
    outputs = [y for y, _, _ in NANDS]
    inputs = ["ready", "clampb", "arm_set", "armb", "arm", "clamp", "rel_set", "relb", "rstb"]

    # rows bottom to top: (kind, w, parts, nets, up, down); nmos gates up, pmos gates down
    rows = [
        ("n", 0.84, [(0.5, n_pattern, "D" * 6, 0.29)], nmos,
         inputs, ["vss"] + outputs + [f"x{k}" for k in range(6)]),
        ("n", 0.42, [(8, "RSSO", "D", 0.29), (1, "BC", "D", 0.29), (4, "T", "D", 0.29), (0.5, "I", "D", 0.29)],
         {"R": ("ref", "ref", "vss", "up"), "S": ("ref", "replica", "vss", "up"), "O": ("ref", "ok", "vss", "up"),
          "B": ("ok", "okb", "vss", "up"), "C": ("okb", "timer", "vss", "up"), "T": ("timer", "hold", "vss", "up"),
          "I": ("clamp", "clampb", "vss", "up")},
         ["ref", "ok", "okb", "timer", "clamp"], ["vss", "replica", "hold", "clampb"]),
        ("n", 1, [(0.5, "O", "D", 0.29)], {"O": ("hold", "ready", "vss", "up")},
         ["hold"], ["vss", "ready"]),
        ("p", 0.42, [(1, "HL|O", "DD", 0.29)],
         {"H": ("hold", "ok", "vdd", "down"), "L": ("hold", "timer", "vdd", "down"), "O": ("hold", "ready", "vdd", "down")},
         ["vdd", "ok", "timer", "ready"], ["hold"]),
        ("p", 0.84, [(0.5, p_pattern, "D" * 7, 0.29)], pmos,
         ["vdd", "clampb"] + outputs, ["clamp"] + inputs),
        ("p", 1, [(4, "RT", "D", 0.29), (16, "P|O", "DD", 0.29), (0.5, "S|H", "DD", 0.29), (1, "B", "D", 0.29)],
         {"R": ("vbias", "reftop", "vdd", "down"), "T": ("vbias", "timer", "vdd", "down"),
          "P": ("replica", "replica", "vdd", "down"), "O": ("replica", "ok", "vdd", "down"),
          "S": ("ready", "ref", "reftop", "down"), "H": ("timer", "hold", "vdd", "down"),
          "B": ("ok", "okb", "vdd", "down")},
         ["vdd", "reftop", "ref", "hold", "okb"], ["vbias", "replica", "ready", "timer", "ok"]),
    ]

    # capacitors below the rows: timer 21 x 21 um, release latch 7 x 7 um each
    caps = [("timer", 0.5, 21), ("rstb", 25.5, 7), ("relb", 34.5, 7)]
    cap_bottom = 0.0
    # metal3 keeps 1.34 um from a capacitor and 1.2 um from a bottom plate
    tabs = cap_bottom + 21 + 1.7
    for net, x0, size in caps:
        mim(x0, cap_bottom, size, size)
        x = TRUNKS[net]
        rect("met4", x - 0.5, cap_bottom + size - 1.0, x + 0.5, tabs + 0.2)
        via3(x, tabs)
        rect("met3", x0 - 0.2, cap_bottom - 2.0, x0 + size + 0.2, cap_bottom)
    bus = cap_bottom - 1.5
    rect("met3", 0.3, bus - 0.5, 41.7, bus + 0.5)

    boxes = {"n": [], "p": []}
    bottom = tabs + 1.5
    for kind, w, parts, nets, up, down in rows:
        y0 = bottom + extent(down)
        box, _ = mixed_row(0.0, y0, kind, w, parts, nets, up, down, SPAN, taps="vss" if kind == "n" else "vdd",
                           strips="down" if kind == "n" else "up", fit=True)
        boxes[kind].append(box)
        bottom = y0 + w + extent(up) + GAP
    nwell(boxes["p"])

    for net, x in TRUNKS.items():
        if net in ("timer", "rstb", "relb"):
            join(net, x, bottom=tabs - 0.19)
        elif net == "vss":
            join(net, x, bottom=bus - 0.5)
        else:
            join(net, x)

    for net in ("vdd", "vss", "clamp", "rstb"):
        label_track(net, TRUNKS[net])
    label_track("vbias", 1.0)
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
