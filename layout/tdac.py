import math
import sys

import devices
from devices import channel_height, fingers, label, nwell, pack, route, start, trunk, write

SD = 0.29
LOGIC_SD = 0.45
RISER = 0.4
RISER_PITCH = 0.7

PORTS = ["vdd", "vss", "iref_dac", "test_en", "sign", "ph0", "ph0b", "d5", "d4", "d3", "d2", "d1", "d0",
         "inp", "inp_plate", "inn", "inn_plate"]


# unit arrays: rows, columns and the two one-unit groups that share the centre pair
ARRAYS = {"p": (16, 10, ("sp0", "sn0")), "n": (12, 16, ("kp0", "kn0"))}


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
    eight units or more nearest the whole array's second moments; the smaller groups' second
    moments are not balanced."""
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


def unit(array, name, column, orient):
    """One source and its cascode on their own diffusion: rail, source, middle node, cascode, drain.

    Orient A has its gates and rail on the channel below and its nodes above, B the reverse; the
    straps of A and B step apart in x where they share the gate channel."""
    rail = array["rail"]
    down, up = ("down", "up") if orient in ("A", "top") else ("up", "down")
    shift = {"A": -1, "B": 1}.get(orient, 0)
    if name == "dummy":
        mid = out = gate_s = gate_c = rail
        mid_side = node_side = down
    else:
        mid, out, gate_s, gate_c, units = array["groups"][name]
        mid, out = (mid, column), (out, column)
        node_side = up
        # a lone unit's middle node is its own shared strip
        mid_side = None if units == 1 else up
    return (2, [(rail, down), (gate_s, array["source_l"], down, 2.0 * shift), (mid, mid_side),
                (gate_c, array["cascode_l"], down, 0.4 * shift), (out, node_side)])


def array_bands(array):
    """Rows top to bottom: a dummy row, pairs of rows A and B around their gate channel, a dummy
    row; each row between dummy units."""
    bands = []
    rows, cols = array["rows"], array["cols"]
    for r, orient in enumerate(["top"] + ["A", "B"] * (rows // 2) + ["bottom"]):
        names = ["dummy"] * (cols + 2)
        if 0 < r <= rows:
            names[1:-1] = [array["grid"][(r - 1, c)] for c in range(cols)]
        segments = [unit(array, name, c - 1, orient) for c, name in enumerate(names)]
        side = "down" if orient in ("A", "top") else "up"
        bands.append([dict(x0=array["left"], kind=array["kind"], segments=segments, taps=(array["rail"], side),
                           sd=SD)])
    return bands


def unit_array(kind, rows, cols, lsb):
    rail, source_l = ("vdd", 20) if kind == "p" else ("vss", 12)
    array = dict(kind=kind, rail=rail, source_l=source_l, cascode_l=2, rows=rows, cols=cols, groups=groups(kind))
    array["pitch"] = 0.81 + 3 * SD + source_l + 2 + 0.4
    array["left"] = -(cols + 2) * array["pitch"] / 2
    array["grid"] = centroid_map(rows, cols, array["groups"], lsb)
    return array


# logic and mirrors

def inverter(a, y):
    return ([(0.84, [("vdd", "up"), (a, 0.5, "down"), (y, "down")])],
            [(0.42, [("vss", "down"), (a, 0.5, "up"), (y, "up")])])


def nand(a, b, y):
    return ([(0.84, [("vdd", "up"), (a, 0.5, "down"), (y, "down"), (b, 0.5, "down"), ("vdd", "up")])],
            [(0.84, [(y, "up"), (a, 0.5, "up"), (y + "_x", None), (b, 0.5, "up"), ("vss", "down")])])


def logic_cells():
    """The steering of each bit as a column of four cells, then the shared cells, each a pmos
    segment over an nmos one of the same length."""
    bits = [[nand(f"d{k}", "ec", f"ab{k}"), inverter(f"ab{k}", f"a{k}"),
             nand(f"d{k}", "ecb", f"bb{k}"), inverter(f"bb{k}", f"b{k}")] for k in range(6)]
    chop = ([(0.84, [("ph0b", "up"), ("signb", 0.5, "down"), ("cm", "down"), ("sign", 0.5, "down"), ("ph0", "up")])],
            [(0.42, [("ph0", "down"), ("signb", 0.5, "up"), ("cm", "up"), ("sign", 0.5, "up"), ("ph0b", "down")])])
    # the pmos gates of the cascode lines meet tenb above the pmos row, where ten never runs
    lines = [([(1, [(line + "r", "down"), ("tenb", 0.5, "up"), (line, "down")])],
              [(1, [(line + "r", "up"), ("ten", 0.5, "up"), (line, "up")])]) for line in ("vcn", "vcp")]
    off = ([(1, [("vdd", "up"), ("ten", 1, "down"), ("vcp", "down")])],
           [(1, [("vss", "down"), ("tenb", 1, "up"), ("vcn", "up")])])
    shared = [nand("ten", "c", "ecn"), inverter("ecn", "ec"), nand("ten", "cb", "ecbn"), inverter("ecbn", "ecb"),
              inverter("cb", "c"), inverter("cm", "cb"), chop, inverter("sign", "signb"), inverter("tenb", "ten"),
              inverter("test_en", "tenb")] + lines + [off]
    return bits, shared


def switch_pair(role, k, o_side):
    """The two steering switches of a cell, sharing its drain node."""
    line, outa, outb = {"sp": ("a", "inp", "inp_plate"), "sn": ("b", "inn", "inn_plate"),
                        "kp": ("b", "inp", "inp_plate"), "kn": ("a", "inn", "inn_plate")}[role]
    side = "up" if o_side == "down" else "down"
    return (0.42, [(outa, side), (f"{line}{k}", 1, side), (f"{role}{k}_o", o_side), (f"{line[0]}b{k}", 1, side),
                   (outb, side)])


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


def segment_length(segment, sd):
    return sum(sd if len(item) == 2 else item[1] for item in segment[1])


def row_width(row):
    return sum(0.81 + segment_length(s, row["sd"]) + 0.4 for s in row["segments"]) + 0.41


def logic_bands(left):
    """Switch rows above and below a pmos and an nmos logic row, each bit's switches over and under
    its cells; pmos mirror rows and the cascode-line diodes; the nmos mirror beside the lower switches."""
    bits, shared = logic_cells()
    x = left
    p_segments, n_segments, upper_switches, lower_switches = [], [], [], []
    for k, column in enumerate(bits):
        upper_switches.append(dict(x0=x, kind="n", segments=[switch_pair(r, k, "up") for r in ("sp", "sn")],
                                   taps=("vss", "down"), sd=SD, align="top"))
        lower_switches.append(dict(x0=x, kind="n", segments=[switch_pair(r, k, "down") for r in ("kn", "kp")],
                                   taps=("vss", "up"), sd=SD, align="top"))
        for p_cell, n_cell in column:
            x += 0.81 + segment_length(p_cell[0], LOGIC_SD) + 0.4
    switch_right = x
    for p_cell, n_cell in [cell for column in bits for cell in column] + shared:
        assert abs(segment_length(p_cell[0], LOGIC_SD) - segment_length(n_cell[0], LOGIC_SD)) < 1e-9
        p_segments += p_cell
        n_segments += n_cell
    p_row = dict(x0=left, kind="p", segments=p_segments, taps=("vdd", "up"), sd=LOGIC_SD)
    n_row = dict(x0=left, kind="n", segments=n_segments, taps=("vss", "down"), sd=LOGIC_SD, align="top")

    # pmos mirror: 20 units of pr (A), 20 of vcnr (B) and one of ntop (C), common-centroid over two rows
    p_mirror = {"A": ("pr", "pr"), "B": ("pr", "vcnr"), "C": ("pr", "ntop")}
    lower_mirror = dict(x0=left + row_width(p_row) + 1.5, kind="p", taps=("vdd", "down"), sd=SD,
                        segments=mirror_segments("B AAB BAA BBA ABB AAB BAA B", p_mirror, "vdd", 4, 8, "down"))
    centre = lower_mirror["x0"] + row_width(lower_mirror) / 2
    upper_mirror = dict(x0=0, kind="p", taps=("vdd", "down"), sd=SD,
                        segments=mirror_segments("A BBA ABB AAB C BAA BBA ABB A", p_mirror, "vdd", 4, 8, "down"))
    upper_mirror["x0"] = centre - row_width(upper_mirror) / 2
    vcpr_diode = dict(x0=0, kind="p", taps=("vdd", "down"), sd=SD,
                      segments=[(10, [("vdd", "down"), ("vcpr", 2, "down"), ("vcpr", "down")])])
    vcpr_diode["x0"] = upper_mirror["x0"] - row_width(vcpr_diode) - 1.5
    vcnr_diode = dict(x0=vcpr_diode["x0"] - 9.0, kind="n", taps=("vss", "down"), sd=SD,
                      segments=[(10, [("vss", "down"), ("vcnr", 2, "down"), ("vcnr", "down"), ("vcnr", 2, "down"),
                                      ("vss", "down")])])
    assert vcnr_diode["x0"] > switch_right + 2

    # nmos mirror: 20 units of iref_dac (0), 2 of pr (1) and 2 of vcpr (7), symmetric
    n_mirror = {"0": ("iref_dac", "iref_dac"), "1": ("iref_dac", "pr"), "7": ("iref_dac", "vcpr")}
    lower_mirror_n = dict(x0=switch_right + 3.0, kind="n", taps=("vss", "up"), sd=SD, align="top",
                          segments=mirror_segments("000 000 000 01 77 10 000 000 000", n_mirror, "vss", 2, 8, "up"))
    return [upper_switches + [vcnr_diode, vcpr_diode, upper_mirror], [p_row, lower_mirror], [n_row],
            lower_switches + [lower_mirror_n]]


# bands of rows and the channels between them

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


def array_risers(array, channels, keys, reach, sbus, obus):
    """A riser for the middle node and one for the drain of each group in each column, over the
    column's source gate; middle nodes meet on the bus beyond the array's far side, drains on the
    bus towards the switches, and the references' drains on their gate tracks."""
    risers = []
    gate_channels = [i for i in channels if array["groups"]["pd" if array["kind"] == "p" else "nd"][1] in keys[i]]
    spread = {}
    for (r, c), name in array["grid"].items():
        spread.setdefault(name, set()).add(c)
    for c in range(array["cols"]):
        column_left = array["left"] + (c + 1) * array["pitch"] + 0.81
        x = column_left + 0.6
        for name in sorted(set(array["grid"][(r, c)] for r in range(array["rows"])) - {"dummy"}):
            mid, out, gate_s, _, units = array["groups"][name]
            nodes = [(out, obus)]
            if units > 1:
                nodes.insert(0, (mid, sbus if len(spread[name]) > 1 else None))
            for net, bus in nodes:
                assert x < column_left + array["pitch"] - 1.2 - RISER, f"column {c} is full"
                used = [i for i in channels if (net, c) in keys[i]]
                if net == gate_s:
                    joined = [i for i in gate_channels if net in keys[i]]
                else:
                    joined = [bus] if bus is not None else []
                for i in used:
                    reach[i].setdefault((net, c), []).append(x)
                for i in joined:
                    reach[i].setdefault(net, []).append(x)
                risers.append((net, x, RISER, [(i, (net, c)) for i in used] + [(i, net) for i in joined]))
                x += RISER_PITCH
    return risers


def net_risers(risers, below, above, keys, reach, left, right):
    """A riser for every other net with tracks in more than one channel, at the free x nearest the
    median of its pins; the rails get one at each side of the block."""
    channels_of = {}
    for i in range(len(keys)):
        for key in keys[i] | set(reach[i]):
            if isinstance(key, str):
                channels_of.setdefault(key, set()).add(i)
    taken = [(x, min(i for i, _ in ends), max(i for i, _ in ends), width) for _, x, width, ends in risers]
    for net in sorted(channels_of, key=lambda n: (-len(channels_of[n]), n)):
        channels = sorted(channels_of[net])
        if len(channels) < 2:
            continue
        low, high = channels[0], channels[-1]
        xs = sorted(p["x"] for i in channels for p in below[i] + above[i] if p["net"] == net)
        width, targets = (0.8, [left + 2, right - 2]) if net in ("vdd", "vss") else (RISER, [xs[len(xs) // 2]])
        for target in targets:
            for step in range(20000):
                x = round(target + (step + 1) // 2 * 0.1 * (-1 if step % 2 else 1), 3)
                if left <= x <= right and all(abs(x - ox) >= (width + ow) / 2 + 0.3 or hi < low or lo > high
                                              for ox, lo, hi, ow in taken):
                    break
            else:
                raise ValueError(f"no room for a riser of {net}")
            taken.append((x, low, high, width))
            ends = [i for i in channels if net in keys[i] or net in reach[i]]
            for i in ends:
                reach[i].setdefault(net, []).append(x)
            risers.append((net, x, width, [(i, net) for i in ends]))
    return risers


def main(path):
    start("tdac")
    p_array = unit_array("p", *ARRAYS["p"])
    n_array = unit_array("n", *ARRAYS["n"])
    bands = array_bands(p_array)
    logic = range(len(bands), len(bands) + 4)
    bands += logic_bands(p_array["left"])
    n_first = len(bands)
    bands += array_bands(n_array)
    count = len(bands)

    # pins of every channel: channel i lies above band i, channel count below the last
    dry = [band_pins(band, 0.0, False)[0] for band in bands]
    below = [[p for p in dry[i] if p["side"] == "up"] for i in range(count)] + [[]]
    above = [[]] + [[p for p in dry[i] if p["side"] == "down"] for i in range(count)]
    keys = [set(p["key"] for p in below[i] + above[i]) for i in range(count + 1)]
    reach = [dict() for _ in range(count + 1)]
    risers = array_risers(p_array, range(0, logic.start + 1), keys, reach, 0, logic.start)
    risers += array_risers(n_array, range(n_first, count + 1), keys, reach, count, n_first)
    rows = [row for band in bands for row in band]
    left = min(row["x0"] for row in rows) + 1.0
    right = max(row["x0"] + row_width(row) for row in rows) - 1.0
    risers = net_risers(risers, below, above, keys, reach, left, right)

    # pack every channel, then draw from the top down
    plans = [pack(below[i], above[i], reach[i]) for i in range(count + 1)]
    level_y, boxes = {}, []
    y, previous = 0.0, []
    for i, plan in enumerate(plans):
        top = y - channel_height(plan[1])
        pins, found = band_pins(bands[i], top, True) if i < count else ([], [])
        boxes.append(found)
        route(plan, top, [p for p in pins if p["side"] == "up"], previous)
        for key, n in plan[0].items():
            level_y[(i, key)] = top + 0.385 + n
        previous = [p for p in pins if p["side"] == "down"]
        y = top - band_height(bands[i]) if i < count else top
    for net, x, width, ends in risers:
        ys = [level_y[end] for end in ends if end in level_y]
        trunk(net, x, max(ys) + 0.4, min(ys) - 0.4, width)

    # wells: the pmos array, the pmos logic row, and the upper mirror row reaching down to it
    wells = [[box for i in range(logic.start) for kind, box in boxes[i]]]
    lower = [box for kind, box in boxes[logic.start + 1] if kind == "p"]
    upper = [box for kind, box in boxes[logic.start] if kind == "p"]
    joint = max(b[3] for b in lower)
    wells += [lower, upper + [(min(b[0] for b in upper), joint, max(b[2] for b in upper), joint)]]
    for group in wells:
        nwell(group)
        x0, y0 = min(b[0] for b in group) - 0.3, min(b[1] for b in group) - 0.3
        x1, y1 = max(b[2] for b in group) + 0.3, max(b[3] for b in group) + 0.3
        for kind, box in (item for found in boxes for item in found):
            assert kind == "p" or box[0] > x1 + 0.34 or box[2] < x0 - 0.34 or box[1] > y1 + 0.34 \
                or box[3] < y0 - 0.34, f"n device at {box} too near an n-well"

    # ports on their tracks
    for net in PORTS:
        i, key = sorted(end for end in level_y if end[1] == net)[len([e for e in level_y if e[1] == net]) // 2]
        x0, x1 = plans[i][2][key]
        label(net, "met2", (x0 + x1) / 2, level_y[(i, key)])
    (x0, y0), (x1, y1) = devices.cell.bounding_box()
    print(f"tdac: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
