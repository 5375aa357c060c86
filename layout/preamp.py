import sys

from devices import (TRACK_PITCH, centred_row, extent, join, label_track, mim, nwell, rect, res_array, start,
                     tap_column, via3, write)

GAP = 1.5
WIDE = {"*": (-31.5, 31.5)}

# trunk columns, mirrored about x = 0
X_INPUT = 7.2
X_VSS = 16
X_OUT = 17.52

# load segments: 8 of 43.125 um a side (345 um each), ABBABAAB twice between dummies; the
# pattern maps onto itself with the sides swapped when mirrored, so bp and ap end at mirrored
# columns
SEGMENT = 43.125
LOADS = "LRRLRLLRLRRLRLLR"

# input pair row: ABBA units of two fingers sharing a drain; a tap in the middle of the row
# keeps every finger within 15 um of one (LU.3), so each half has its own dummies (X)
PAIR = "|".join(["X" + "".join(unit * 2 for unit in "ABBAABBAAB") + "X"] * 2)




def load_ends(pattern):
    """Net at the top and bottom of every column: each side's segments in series from its outer
    column inwards, joined alternately at the top and the bottom, ending on vss at the bottom."""
    top = ["vss"] + [None] * len(pattern) + ["vss"]
    bottom = list(top)
    for side, port, columns in (("l", "bp", range(len(pattern))), ("r", "ap", reversed(range(len(pattern))))):
        chain = [c + 1 for c in columns if pattern[c] == side.upper()]
        bottom[chain[0]] = port
        for k in range(1, len(chain)):
            ends = top if k % 2 else bottom
            ends[chain[k - 1]] = ends[chain[k]] = f"r{side}_{k}"
        (top if len(chain) % 2 else bottom)[chain[-1]] = "vss"
    return top, bottom


def main(path):
    start("preamp")
    top = 0.0

    # tail: one 40 um finger, the same device as bias_cgm's unit (four 10 um fingers carry
    # 7 % more current in the kit's models); own n-well on vdd
    tail = {"T": ("vbias", "tail", "vdd", "up")}
    box, top = centred_row(top, "p", 40, 2, "T", tail, ["vbias", "vdd"], ["tail"], {"*": (-9, 9)},
                           first="S", taps="vdd")
    nwell([box])

    # output capacitors beside the tail: top plates to the outputs, bottom plates to vss
    c_bottom = box[1] + 0.5
    for sign in (-1, 1):
        inner = sign * 4.0
        mim(min(inner, inner + sign * 22.4), c_bottom, 22.4, 22.4)
        rect("met4", sign * X_OUT - 0.5, c_bottom - 2.4, sign * X_OUT + 0.5, c_bottom + 2.0)
        via3(sign * X_OUT, c_bottom - 2.0)
    top -= 1.0

    # input pair: the lower row the reverse of the upper; gate tracks swap near and far
    # between the rows
    upper = {"A": ("a", "bp", "tail", "up"), "B": ("b", "ap", "tail", "up"), "X": ("tail", "tail", "tail", "down")}
    lower = {"A": ("a", "bp", "tail", "down"), "B": ("b", "ap", "tail", "down"), "X": ("tail", "tail", "tail", "up")}
    box1, top = centred_row(top, "p", 10, 1, PAIR, upper, ["a", "b"], ["ap", "bp", "tail"], WIDE, first="DD",
                            taps="tail")
    box2, top = centred_row(top, "p", 10, 1, PAIR[::-1], lower, ["bp", "ap", "tail"], ["b", "a"], WIDE, first="DD",
                            taps="tail")
    nwell([box1, box2])
    top -= 1.0

    # loads
    pitch = 1.5
    columns = len(LOADS) + 2
    x0 = -(columns * 0.5 + (columns - 1) * 1.0) / 2
    left_port = x0 + 0.25 + pitch
    span = {"vss": (-X_VSS - 0.5, X_VSS + 0.5), "bp": (-X_OUT - 0.5, left_port + 0.3),
            "ap": (-left_port - 0.3, X_OUT + 0.5)}
    ends_top, ends_bottom = load_ends(LOADS)
    near, far = [], []
    for net in sorted(set(ends_top) - {"vss"}):
        k = int(net.split("_")[1])
        (near if k in (1, 3) else far).append(net)
    first, second = [], []
    for net in sorted(set(ends_bottom) - {"vss", "ap", "bp"}):
        k = int(net.split("_")[1])
        (first if k == 2 or net == "rl_4" else second).append(net)
    y0 = top - extent([1, 1, 1]) - 2.08 - SEGMENT
    res_box, _ = res_array(x0, y0, 0.5, SEGMENT, ends_top, ends_bottom, [near, far, ["vss"]],
                           [first, second, ["vss"], ["bp", "ap"]], span)
    vss_bottom = res_box[1] - 0.6 - 2 * TRACK_PITCH

    # substrate ties beside the loads
    for sign in (-1, 1):
        x = sign * (-x0 + 1.5) - (0.41 if sign < 0 else 0)
        tap_column(x, y0, y0 + SEGMENT, "n", "vss", {("down", "vss"): vss_bottom})

    # trunks
    for sign in (-1, 1):
        left = sign < 0
        join("a" if left else "b", sign * X_INPUT)
        join("bp" if left else "ap", sign * X_OUT, top=c_bottom - 1.6)
        join("vss", sign * X_VSS, top=c_bottom + 22.4 / 2)
    join("tail", 0)

    # ports
    for net, x in (("a", -X_INPUT), ("b", X_INPUT), ("vss", -X_VSS), ("bp", -X_OUT), ("ap", X_OUT)):
        label_track(net, x, "met3")
    for net in ("vbias", "vdd"):
        label_track(net, -8)
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
