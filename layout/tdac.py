import math
import sys

from devices import channel_height, fingers, label, nwell, pack, route, start, trunk, write

SD = 0.29
LOGIC_SD = 0.45
TAP_PITCH = 1.21
RISER = 0.4
RISER_PITCH = 0.7

PORTS = ["vdd", "vss", "iref_dac", "test_en", "sign", "ph0", "ph0b", "d5", "d4", "d3", "d2", "d1", "d0",
         "inp", "inp_plate", "inn", "inn_plate"]


# unit arrays

def groups(kind):
    """Each group's middle node, drain node, source gate, cascode gate and unit count."""
    table = {}
    if kind == "p":
        for k in range(6):
            for role in ("sp", "sn"):
                table[f"{role}{k}"] = (f"{role}{k}_s", f"{role}{k}_o", "ptop", "vcp", 2 ** k)
        table["pd"] = ("pdm", "ptop", "ptop", "vcpr", 32)
    else:
        for k in range(6):
            for role in ("kp", "kn"):
                table[f"{role}{k}"] = (f"{role}{k}_s", f"{role}{k}_o", "ntop", "vcn", 2 ** k)
        table["nd"] = ("ndm", "ntop", "ntop", "vcnr", 32)
        table["n4"] = ("n4m", "ptop", "ntop", "vcnr", 32)
    return table


def centroid_map(rows, cols, table, lsb):
    """Point-symmetric placement: every position pairs with its mirror through the centre.

    The two one-unit groups share the pair nearest the centre, a dummy pair takes the corners,
    and the rest are dealt in proportion along rows that each start a few columns further on, so
    every group spreads over rows and columns. Of the shifts, the one kept leaves the groups of
    eight units or more nearest the whole array's second moments, against a bowl-shaped gradient."""
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    slots = [(r, c) for r in range(rows // 2) for c in range(cols)]

    def distance(slot):
        return math.hypot(slot[0] - centre[0], slot[1] - centre[1])

    def deal(shift):
        grid = {}

        def put(slot, name, mirror=None):
            grid[slot] = name
            grid[(rows - 1 - slot[0], cols - 1 - slot[1])] = mirror or name

        put(min(slots, key=distance), *lsb)
        put(max(slots, key=distance), "dummy")
        order = [(r, (k + r * shift) % cols) for r in range(rows // 2) for k in range(cols)]
        order = [slot for slot in order if slot not in grid]
        pairs = {name: entry[4] // 2 for name, entry in table.items() if entry[4] > 1}
        assert sum(pairs.values()) == len(order)
        dealt = {name: 0 for name in pairs}
        for t, slot in enumerate(order):
            name = max(pairs, key=lambda g: (pairs[g] * (t + 1) / len(order) - dealt[g], pairs[g]))
            dealt[name] += 1
            put(slot, name)
        return grid

    def residue(grid):
        def moments(cells):
            return [sum((p[i] - centre[i]) ** 2 for p in cells) / len(cells) for i in (0, 1)]
        whole = moments(list(grid))
        worst = 0.0
        for name, entry in table.items():
            if entry[4] >= 8:
                own = moments([slot for slot, n in grid.items() if n == name])
                worst = max(worst, *(abs(own[i] - whole[i]) / whole[i] for i in (0, 1)))
        return worst

    return min((deal(shift) for shift in range(1, cols)), key=residue)


def unit(cfg, name, column, orient):
    """One source and its cascode on their own diffusion: rail, source, middle node, cascode, drain.

    orient A has its gates and rail on the channel below and its nodes above, B the reverse; the
    straps of A and B step apart in x where they share the gate channel."""
    rail = cfg["rail"]
    down, up = ("down", "up") if orient in ("A", "top") else ("up", "down")
    shift = {"A": -1, "B": 1}.get(orient, 0)
    if name == "dummy":
        mid = out = rail
        gate_s = gate_c = rail
        node_side = down
    else:
        mid, out, gate_s, gate_c, units = cfg["groups"][name]
        mid, out = (mid, column), (out, column)
        node_side = up
    # a lone unit's middle node is its own shared strip
    mid_side = None if name != "dummy" and units == 1 else node_side
    return (2, [(rail, down), (gate_s, cfg["source_l"], down, 2.0 * shift), (mid, mid_side),
                (gate_c, cfg["cascode_l"], down, 0.4 * shift), (out, node_side)])


def array_bands(cfg, grid, rows, cols, x_left):
    """Rows top to bottom: a dummy row, pairs of rows A and B around their gate channel, a dummy row;
    each row between dummy units."""
    bands = []
    orients = ["top"] + ["A", "B"] * (rows // 2) + ["bottom"]
    for r, orient in enumerate(orients):
        names = ["dummy"] * (cols + 2)
        if 0 < r <= rows:
            names[1:-1] = [grid[(r - 1, c)] for c in range(cols)]
        segments = [unit(cfg, name, c - 1, orient) for c, name in enumerate(names)]
        side = "down" if orient in ("A", "top") else "up"
        bands.append([dict(x0=x_left, kind=cfg["kind"], segments=segments, taps=(cfg["rail"], side), sd=SD)])
    return bands


def column_x(cfg, x_left, column):
    """Left edge of a column's diffusion (column -1 is the left dummy)."""
    return x_left + (column + 1) * cfg["pitch"] + 0.81


# logic

def inverter(a, y):
    return ([(0.84, [("vdd", "up"), (a, 0.5, "down"), (y, "down")])],
            [(0.42, [("vss", "down"), (a, 0.5, "up"), (y, "up")])])


def nand(a, b, y, x):
    return ([(0.84, [("vdd", "up"), (a, 0.5, "down"), (y, "down"), (b, 0.5, "down"), ("vdd", "up")])],
            [(0.84, [(y, "up"), (a, 0.5, "up"), (x, None), (b, 0.5, "up"), ("vss", "down")])])


def logic_cells():
    """The steering of each bit as a column of four cells, then the shared cells."""
    bits = [[nand(f"d{k}", "ec", f"ab{k}", f"xna{k}_x"), inverter(f"ab{k}", f"a{k}"),
             nand(f"d{k}", "ecb", f"bb{k}", f"xnb{k}_x"), inverter(f"bb{k}", f"b{k}")] for k in range(6)]
    # the p gates of the cascode-line gates meet tenb above the p row, so ten and tenb never cross
    shared = [nand("ten", "c", "ecn", "xne1_x"), inverter("ecn", "ec"),
              nand("ten", "cb", "ecbn", "xne2_x"), inverter("ecbn", "ecb"),
              inverter("cb", "c"), inverter("cm", "cb"),
              ([(0.84, [("ph0b", "up"), ("signb", 0.5, "down"), ("cm", "down"), ("sign", 0.5, "down"),
                        ("ph0", "up")])],
               [(0.42, [("ph0", "down"), ("signb", 0.5, "up"), ("cm", "up"), ("sign", 0.5, "up"),
                        ("ph0b", "down")])]),
              inverter("sign", "signb"), inverter("tenb", "ten"), inverter("test_en", "tenb"),
              ([(1, [("vcnr", "down"), ("tenb", 0.5, "up"), ("vcn", "down")])],
               [(1, [("vcnr", "up"), ("ten", 0.5, "up"), ("vcn", "up")])]),
              ([(1, [("vcpr", "down"), ("tenb", 0.5, "up"), ("vcp", "down")])],
               [(1, [("vcpr", "up"), ("ten", 0.5, "up"), ("vcp", "up")])]),
              ([(1, [("vdd", "up"), ("ten", 1, "down"), ("vcp", "down")])],
               [(1, [("vss", "down"), ("tenb", 1, "up"), ("vcn", "up")])])]
    return bits, shared


def segment_length(segment, sd):
    return sum(sd if len(item) == 2 else item[1] for item in segment[1])


def switch(o, sel, selb, outa, outb, o_side):
    side = "up" if o_side == "down" else "down"
    return (0.42, [(outa, side), (sel, 1, side), (o, o_side), (selb, 1, side), (outb, side)])


def mirror_segments(pattern, nets, source, w, l, side):
    """Fingers of one mirror row, runs split at spaces; nets maps a letter to (gate, drain).

    Neighbours of different devices share a source strip, so the sources take the parity of any
    such boundary and the drains the other."""
    segments = []
    for run in pattern.split():
        parity = next((j % 2 for j in range(1, len(run)) if run[j] != run[j - 1]), 0)
        for j in range(1, len(run)):
            assert run[j] == run[j - 1] or j % 2 == parity, f"run {run} needs two sources in a row"
        items = []
        for j in range(len(run) + 1):
            if j % 2 == parity:
                items.append((source, side))
            else:
                items.append((nets[run[j - 1] if j > 0 else run[0]][1], side))
            if j < len(run):
                items.append((nets[run[j]][0], l, side))
        segments.append((w, items))
    return segments


# the stack of bands and the channels between them

def row_width(row):
    return sum(0.81 + segment_length(s, row["sd"]) + 0.4 for s in row["segments"]) + 0.41


def band_height(band):
    return max(max(w for w, _ in row["segments"]) for row in band)


def band_pins(band, top, draw):
    pins, boxes = [], []
    height = band_height(band)
    for row in band:
        w = max(w for w, _ in row["segments"])
        y0 = top - w if row.get("align") == "top" else top - height
        box, found = fingers(row["x0"], y0, row["kind"], row["segments"], row["taps"], row["sd"], draw)
        pins += found
        boxes.append((row["kind"], box))
    return pins, boxes


def main(path):
    start("tdac")
    p_cfg = dict(kind="p", rail="vdd", source_l=20, cascode_l=2, groups=groups("p"))
    n_cfg = dict(kind="n", rail="vss", source_l=12, cascode_l=2, groups=groups("n"))
    for cfg in (p_cfg, n_cfg):
        cfg["pitch"] = 3 * SD + cfg["source_l"] + cfg["cascode_l"] + 0.81 + 0.4
    p_rows, p_cols, n_rows, n_cols = 16, 10, 12, 16
    p_left = -(p_cols + 2) * p_cfg["pitch"] / 2
    n_left = -(n_cols + 2) * n_cfg["pitch"] / 2
    p_grid = centroid_map(p_rows, p_cols, p_cfg["groups"], ("sp0", "sn0"))
    n_grid = centroid_map(n_rows, n_cols, n_cfg["groups"], ("kp0", "kn0"))

    # switches of each cell: a steers sp and kn to the amplifier side, b steers kp and sn
    steer = {"sp": ("a", "inp", "inp_plate"), "sn": ("b", "inn", "inn_plate"),
             "kp": ("b", "inp", "inp_plate"), "kn": ("a", "inn", "inn_plate")}

    def switches(k, roles, o_side):
        segments = []
        for role in roles:
            line, outa, outb = steer[role]
            segments.append(switch(f"{role}{k}_o", f"{line}{k}", f"{line[0]}b{k}", outa, outb, o_side))
        return segments

    # reference mirrors
    p_mirror = {"A": ("pr", "pr"), "B": ("pr", "vcnr"), "C": ("pr", "ntop")}
    row1 = mirror_segments("A BBA ABB AAB C BAA BBA ABB A", p_mirror, "vdd", 4, 8, "down")
    row2 = mirror_segments("B AAB BAA BBA ABB AAB BAA B", p_mirror, "vdd", 4, 8, "down")
    n_mirror = {"0": ("iref_dac", "iref_dac"), "1": ("iref_dac", "pr"), "7": ("iref_dac", "vcpr")}
    n_row = mirror_segments("000 000 000 01 77 10 000 000 000", n_mirror, "vss", 2, 8, "up")

    # logic: a column for each bit, its switches above and below it, then the shared cells
    bits, shared = logic_cells()
    logic_left = p_left
    x = logic_left
    p_segments, n_segments, swp, swn = [], [], [], []
    for k, column in enumerate(bits):
        swp.append(dict(x0=x, kind="n", segments=switches(k, ("sp", "sn"), "up"), taps=("vss", "down"), sd=SD,
                        align="top"))
        swn.append(dict(x0=x, kind="n", segments=switches(k, ("kn", "kp"), "down"), taps=("vss", "up"), sd=SD,
                        align="top"))
        for p_cell, n_cell in column:
            p_segments += p_cell
            n_segments += n_cell
            x += 0.81 + segment_length(p_cell[0], LOGIC_SD) + 0.4
    switch_right = x
    for p_cell, n_cell in shared:
        p_segments += p_cell
        n_segments += n_cell
    for p_cell, n_cell in zip(p_segments, n_segments):
        assert abs(segment_length(p_cell, LOGIC_SD) - segment_length(n_cell, LOGIC_SD)) < 1e-9
    lp = [dict(x0=logic_left, kind="p", segments=p_segments, taps=("vdd", "up"), sd=LOGIC_SD)]
    ln = [dict(x0=logic_left, kind="n", segments=n_segments, taps=("vss", "down"), sd=LOGIC_SD, align="top")]
    logic_right = logic_left + row_width(lp[0])

    # pmos mirror rows above each other, the diodes of the cascode lines beside the upper one
    row2_row = dict(x0=logic_right + 1.5, kind="p", segments=row2, taps=("vdd", "down"), sd=SD)
    mirror_centre = row2_row["x0"] + row_width(row2_row) / 2
    row1_row = dict(x0=0, kind="p", segments=row1, taps=("vdd", "down"), sd=SD)
    row1_row["x0"] = mirror_centre - row_width(row1_row) / 2
    vcpr_diode = dict(x0=0, kind="p", taps=("vdd", "down"), sd=SD,
                      segments=[(10, [("vdd", "down"), ("vcpr", 2, "down"), ("vcpr", "down")])])
    vcpr_diode["x0"] = row1_row["x0"] - row_width(vcpr_diode) - 1.5
    vcnr_diode = dict(x0=vcpr_diode["x0"] - 9.0, kind="n", taps=("vss", "down"), sd=SD,
                      segments=[(10, [("vss", "down"), ("vcnr", 2, "down"), ("vcnr", "down"), ("vcnr", 2, "down"),
                                      ("vss", "down")])])
    assert vcnr_diode["x0"] > switch_right + 2
    n_mirror_row = dict(x0=switch_right + 3.0, kind="n", segments=n_row, taps=("vss", "up"), sd=SD, align="top")

    bands = array_bands(p_cfg, p_grid, p_rows, p_cols, p_left)
    p_array = range(0, len(bands))
    bands += [swp + [vcnr_diode, vcpr_diode, row1_row], lp + [row2_row], ln, swn + [n_mirror_row]]
    logic = range(p_array.stop, len(bands))
    bands += array_bands(n_cfg, n_grid, n_rows, n_cols, n_left)
    n_array = range(logic.stop, len(bands))
    count = len(bands)

    # pins of every channel: channel i lies above band i, channel count below the last
    dry = [band_pins(band, 0.0, False)[0] for band in bands]
    below = [[p for p in dry[i] if p["side"] == "up"] for i in range(count)] + [[]]
    above = [[]] + [[p for p in dry[i] if p["side"] == "down"] for i in range(count)]
    reach = [dict() for _ in range(count + 1)]
    keys = [set(p["key"] for p in below[i] + above[i]) for i in range(count + 1)]
    p_sbus, p_obus = p_array.start, p_array.stop
    n_obus, n_sbus = n_array.start, n_array.stop

    # risers of the unit arrays: a middle-node and a drain riser for each group in each column
    risers = []
    for cfg, grid, rows, cols, left, sbus, obus, channels in (
            (p_cfg, p_grid, p_rows, p_cols, p_left, p_sbus, p_obus, range(p_sbus, p_obus + 1)),
            (n_cfg, n_grid, n_rows, n_cols, n_left, n_sbus, n_obus, range(n_obus, n_sbus + 1))):
        gate_channels = [i for i in channels if cfg["groups"]["pd" if cfg["kind"] == "p" else "nd"][1] in keys[i]]
        spread = {}
        for (r, c), name in grid.items():
            spread.setdefault(name, set()).add(c)
        for c in range(cols):
            names = sorted(set(grid[(r, c)] for r in range(rows)) - {"dummy"})
            x = column_x(cfg, left, c) + 0.6
            for name in names:
                mid, out, _, _, units = cfg["groups"][name]
                nodes = [(out, obus)] if units == 1 else [(mid, sbus if len(spread[name]) > 1 else None), (out, obus)]
                for net, bus in nodes:
                    assert x < column_x(cfg, left, c) + cfg["pitch"] - 1.2 - RISER, f"column {c} is full"
                    used = [i for i in channels if (net, c) in keys[i]]
                    for i in used:
                        reach[i].setdefault((net, c), []).append(x)
                    if net in ("ptop", "ntop") and net == cfg["groups"][name][2]:
                        joined = [i for i in gate_channels if net in keys[i]]
                    else:
                        joined = [bus] if bus is not None else []
                    for i in joined:
                        reach[i].setdefault(net, []).append(x)
                    risers.append((net, x, RISER, [(i, (net, c)) for i in used] + [(i, net) for i in joined]))
                    x += RISER_PITCH

    # risers of every other net that has tracks in more than one channel
    span = {}
    for i in range(count + 1):
        for key in keys[i] | set(k for k in reach[i]):
            if isinstance(key, str):
                span.setdefault(key, set()).add(i)
    taken = [(x, min(i for i, _ in ends), max(i for i, _ in ends), width) for _, x, width, ends in risers]
    rows = [row for band in bands for row in band]
    block_left = min(row["x0"] for row in rows) + 1.0
    block_right = max(row["x0"] + row_width(row) for row in rows) - 1.0
    for net in sorted(span, key=lambda n: (-len(span[n]), n)):
        channels = sorted(span[net])
        if len(channels) < 2:
            continue
        xs = sorted(p["x"] for i in channels for p in below[i] + above[i] if p["net"] == net)
        width = 0.8 if net in ("vdd", "vss") else RISER
        wanted = [xs[len(xs) // 2]] if xs else [0.0]
        if net in ("vdd", "vss"):
            wanted = [block_left + 2, block_right - 2]
        for target in wanted:
            low, high = channels[0], channels[-1]
            for step in range(20000):
                x = round(target + (step + 1) // 2 * 0.1 * (-1 if step % 2 else 1), 3)
                if not block_left <= x <= block_right:
                    continue
                if all(abs(x - ox) >= (width + ow) / 2 + 0.3 or hi < low or lo > high for ox, lo, hi, ow in taken):
                    break
            else:
                raise ValueError(f"no room for a riser of {net}")
            taken.append((x, low, high, width))
            for i in channels:
                if net in keys[i] or net in reach[i]:
                    reach[i].setdefault(net, []).append(x)
            risers.append((net, x, width, [(i, net) for i in channels if net in keys[i] or net in reach[i]]))

    # pack every channel, then draw from the top down
    plans = [pack(below[i], above[i], reach[i]) for i in range(count + 1)]
    level_y = {}
    boxes = []
    y = 0.0
    previous = []
    for i in range(count + 1):
        plan = plans[i]
        height = channel_height(plan[1])
        if i < count:
            top = y - height
            pins, found = band_pins(bands[i], top, True)
            boxes.append(found)
            up = [p for p in pins if p["side"] == "up"]
        else:
            top = y - height
            up = []
        route(plan, top, up, previous)
        for key, n in plan[0].items():
            level_y[(i, key)] = top + 0.385 + n
        if i < count:
            previous = [p for p in pins if p["side"] == "down"]
            y = top - band_height(bands[i])
    bottom = y - channel_height(plans[count][1])

    for net, x, width, ends in risers:
        ys = [level_y[end] for end in ends if end in level_y]
        trunk(net, x, max(ys) + 0.4, min(ys) - 0.4, width)

    # wells: the pmos array, the pmos logic row, and the upper mirror row reaching down to it
    wells = [[box for i in p_array for kind, box in boxes[i]]]
    lower = [box for kind, box in boxes[logic.start + 1] if kind == "p"]
    upper = [box for kind, box in boxes[logic.start] if kind == "p"]
    reach_down = max(b[3] for b in lower)
    wells += [lower, upper + [(min(b[0] for b in upper), reach_down, max(b[2] for b in upper), reach_down)]]
    for group in wells:
        nwell(group)
        x0, y0 = min(b[0] for b in group) - 0.3, min(b[1] for b in group) - 0.3
        x1, y1 = max(b[2] for b in group) + 0.3, max(b[3] for b in group) + 0.3
        for found in boxes:
            for kind, box in found:
                if kind == "n":
                    assert box[0] > x1 + 0.34 or box[2] < x0 - 0.34 or box[1] > y1 + 0.34 or box[3] < y0 - 0.34, \
                        f"n device at {box} too near an n-well"

    # ports on their tracks
    for net in PORTS:
        choices = [(i, key) for (i, key) in level_y if key == net]
        i, key = choices[len(choices) // 2]
        spans = plans[i][2][key]
        label(net, "met2", (spans[0] + spans[1]) / 2, level_y[(i, key)])
    print(f"tdac: {block_right - block_left + 2:.1f} x {-bottom:.1f} um")
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
