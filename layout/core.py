import sys

from devices import (centred_row, extent, join, label_track, mim, mos_row, nwell, rect, res_array, row_width,
                     start, via3, write)




GAP = 1.5
WIDE = {"*": (-18.5, 18.5)}

# trunk columns, mirrored about x = 0
X_INPUT = 3
X_VBIAS = 5
X_VDD = 7
X_O1 = 9
X_VSS = 13
X_SIDE = 15
X_OUT = 17
X_CROSS = 21
X_THRESHOLD = 3


def main(path):
    start("core")
    # bandwidth capacitors: cb1 left, cb2 right, plates swapped
    cb_bottom = 0.0
    mim(-106.5, cb_bottom, 105, 105)
    mim(1.5, cb_bottom, 105, 105)
    top = cb_bottom - 1.6

    # top plates cross over below C_B: cb1 (o1p) to the right trunk, cb2 (o1n) to the left
    y_cross1, y_cross2 = top - 0.5, top - 2.0
    rect("met4", -X_CROSS - 0.5, cb_bottom + 1, -X_CROSS + 0.5, y_cross1 - 0.5)
    rect("met4", -X_CROSS - 0.5, y_cross1 - 0.5, X_O1 + 0.5, y_cross1 + 0.5)
    via3(X_O1, y_cross1)
    rect("met4", X_CROSS - 0.5, cb_bottom + 1, X_CROSS + 0.5, y_cross2 - 0.5)
    rect("met4", -X_O1 - 0.5, y_cross2 - 0.5, X_CROSS + 0.5, y_cross2 + 0.5)
    via3(-X_O1, y_cross2)
    top = y_cross2 - 1.5

    # input pair: ABBA rows cut by body taps, the lower row the reverse of the upper
    pair1 = {"A": ("inp", "o1n", "t1", "up"), "B": ("inn", "o1p", "t1", "down")}
    boxes = []
    for pattern in ("ABBAABB|AABBAAB", "BAABBAA|BBAABBA"):
        box, top = centred_row(top, "p", 40, 2, pattern, pair1, ["inp", "o1n", "o1p"], ["inn", "t1"], WIDE,
                               first="DS", taps="t1")
        boxes.append(box)
    nwell(boxes)
    top -= 1.0

    # tails: one n-well on vdd, drains facing the pairs they feed
    tail1 = {"T": ("vbias", "t1", "vdd", "up")}
    tail2 = {"T": ("vbias", "t2", "vdd", "down")}
    box1, top = centred_row(top, "p", 40, 2, "|".join(["T" * 7] * 4), tail1, ["vbias", "t1"], ["vdd"], WIDE,
                            first="SSSS", taps="vdd")
    box2, top = centred_row(top, "p", 40, 2, "|".join(["T" * 9] * 2), tail2, ["vdd"], ["vbias", "t2"], WIDE,
                            first="SS", taps="vdd")
    nwell([box1, box2])
    top -= 1.0

    # second pair: gates on the first stage's outputs
    # nine fingers a row cannot be point-symmetric, so the lower row swaps A and B instead
    pair2 = {"A": ("o1p", "outn", "t2", "up"), "B": ("o1n", "outp", "t2", "down")}
    boxes = []
    for pattern in ("ABBAABBAA", "BAABBAABB"):
        box, top = centred_row(top, "p", 40, 2, pattern, pair2, ["o1p", "outn", "outp"], ["o1n", "t2"], WIDE, taps="t2")
        boxes.append(box)
    nwell(boxes)
    top -= 1.0

    # stage 1 loads: 2 segments a side, ABBA between dummies
    wide = {net: WIDE["*"] for net in ("vss", "o1n", "o1p", "outn", "outp", "cm", "p", "q")}
    seg = 12.25
    y0 = top - extent([1, 1, 1]) - 2.08 - seg
    res_array(-(6 * 1.41 + 5) / 2, y0, 1.41, seg,
              top=["vss", "rl1a_1", "rl1b_1", "rl1b_1", "rl1a_1", "vss"],
              bottom=["vss", "o1n", "o1p", "vss", "vss", "vss"],
              top_rows=[["rl1b_1"], ["rl1a_1"], ["vss"]], bottom_rows=[["vss"], ["o1n"], ["o1p"]], span=wide)
    top = y0 - 2.08 - extent([1, 1, 1]) - GAP

    # stage 2 loads: 4 segments a side, ABBA ABBA between dummies
    seg = 21.67
    y0 = top - extent([1, 1, 1]) - 2.08 - seg
    res_array(-(10 * 1.41 + 9) / 2, y0, 1.41, seg,
              top=["vss", "rl2a_1", "rl2b_1", "rl2b_1", "rl2a_1", "rl2a_3", "rl2b_3", "rl2b_3", "rl2a_3", "vss"],
              bottom=["vss", "outn", "outp", "rl2b_2", "rl2a_2", "rl2a_2", "rl2b_2", "vss", "vss", "vss"],
              top_rows=[["rl2b_1", "rl2b_3"], ["rl2a_1", "rl2a_3"], ["vss"]],
              bottom_rows=[["rl2a_2"], ["rl2b_2"], ["vss"], ["outn"], ["outp"]], span=wide)
    top = y0 - 2.08 - extent([1] * 5) - GAP

    # common mode: R3 and R4, 4 segments each, interleaved
    seg = 15.27
    y0 = top - extent([1, 1, 1]) - 2.08 - seg
    res_array(-(10 * 0.35 + 9) / 2, y0, 0.35, seg,
              top=["vss", "r3_1", "r4_1", "r4_1", "r3_1", "r3_3", "r4_3", "r4_3", "r3_3", "vss"],
              bottom=["vss", "cm", "cm", "r4_2", "r3_2", "r3_2", "r4_2", "vss", "vss", "vss"],
              top_rows=[["r4_1", "r4_3"], ["r3_1", "r3_3"], ["vss"]],
              bottom_rows=[["r3_2"], ["r4_2"], ["vss"], ["cm"]], span=wide)
    top = y0 - 2.08 - extent([1] * 4) - GAP

    # threshold: R1 and R2 between dummies
    seg = 2.8
    y0 = top - extent([1, 1]) - 2.08 - seg
    res_array(-(4 * 2 + 3) / 2, y0, 2, seg,
              top=["vss", "cm", "cm", "vss"], bottom=["vss", "p", "q", "vss"],
              top_rows=[["cm"], ["vss"]], bottom_rows=[["vss"], ["p"], ["q"]], span=wide)
    top = y0 - 2.08 - extent([1, 1, 1]) - GAP

    # switches: clamp and steering share the threshold node, mirrored
    side = {"a": (-18.5, -0.5), "p": (-18.5, -0.5), "state": (-18.5, -0.5),
            "b": (0.5, 18.5), "q": (0.5, 18.5), "stateb": (0.5, 18.5), "*": (-18.5, 18.5)}
    y_switch = top - extent(["clamp", "state"]) - 1.0
    mos_row(-8.0 - row_width("13", 0.15, 0.45) / 2, y_switch, "n", 1, 0.15, "13",
            {"1": ("clamp", "a", "p", "up"), "3": ("state", "ith", "p", "up")},
            ["clamp", "state"], ["a", "p", "ith", "vss"], side, sd=0.45, taps="vss")
    mos_row(8.0 - row_width("42", 0.15, 0.45) / 2, y_switch, "n", 1, 0.15, "42",
            {"4": ("stateb", "ith", "q", "up"), "2": ("clamp", "b", "q", "up")},
            ["clamp", "stateb"], ["b", "q", "ith", "vss"], side, sd=0.45, taps="vss")

    # demodulator capacitors beside the loads: bottom plates to the outputs, top plates to a and b
    c_bottom = y_switch - 3.0
    c_mid = c_bottom + 70.5 / 2
    for sign in (-1, 1):
        inner = sign * 20.7
        mim(min(inner, inner + sign * 70.5), c_bottom, 70.5, 70.5)
        rect("met3", sign * X_OUT, c_mid - 0.5, inner, c_mid + 0.5)
        rect("met4", inner + sign * 0.8, c_mid + 9.5, sign * (X_SIDE - 0.5), c_mid + 10.5)
        via3(sign * X_SIDE, c_mid + 10)

    # trunks
    for sign in (-1, 1):
        left = sign < 0
        join("o1n" if left else "o1p", sign * X_O1, top=cb_bottom + 1.0)
        join("inp" if left else "inn", sign * X_INPUT)
        join("vbias", sign * X_VBIAS)
        join("vdd", sign * X_VDD)
        join("vss", sign * X_VSS)
        join("outp" if left else "outn", sign * X_OUT, bottom=c_mid - 0.5)
        join("p" if left else "q", sign * X_THRESHOLD)
        join("a" if left else "b", sign * X_SIDE, top=c_mid + 10.4)
    for net in ("t1", "t2", "cm"):
        join(net, 0)

    # ports
    for net, x in (("inp", -X_INPUT), ("inn", X_INPUT), ("vbias", -X_VBIAS), ("vdd", -X_VDD), ("vss", -X_VSS),
                   ("outp", -X_OUT), ("outn", X_OUT), ("a", -X_SIDE), ("b", X_SIDE)):
        label_track(net, x, "met3")
    for net, x in (("clamp", 0), ("ith", 0), ("state", -1.0), ("stateb", 1.0)):
        label_track(net, x)
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
