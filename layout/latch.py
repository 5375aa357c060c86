import sys

from devices import (TRACK_PITCH, extent, join, label_track, mark, mim, mirror, mos_row, mos_strips, nwell,
                     rect, row_width, start, swap_tracks, track, via3, write)

GAP = 1.0
NEUTRAL = (float("inf"), float("-inf"))

# trunk columns of the left half, mirrored about x = 0
X_XA = -4.5
X_OA = -6.0
X_OB = -7.5
X_RST = -9.0
X_RSTB = -10.5
X_VDD = -12.0
X_VSS = -13.5
X_STB = -1.5
X_SRQB = -3.0
X_Q = -5.0

# side rows end here, clear of the central devices' tracks
INNER = -3.0

# the cross-overs at the axis: track ends at +-INNER_END on the first track, +-OUTER_END on the second
INNER_END = 0.5
OUTER_END = 1.2

# the input pair's left half; the right half is its mirror image with a and b exchanged
PAIR = "AABBBBAA"

SWAP = {"a": "b", "xa": "xb", "oa": "ob", "rst_n": "set_n", "rn": "sn"}



def spans(ends, shared=()):
    """Track extents: each net reaches its trunk column, shared nets reach the axis."""
    table = {"*": NEUTRAL}
    for net, x in ends.items():
        table[net] = (x - 0.6, x + 0.6)
    for net, x in shared:
        table[net] = (x - 0.6, 0)
    return table


SIDE = spans({"xa": X_XA, "oa": X_OA, "ob": X_OB, "rst_n": X_RST},
             [("vdd", X_VDD), ("vss", X_VSS), ("rstb", X_RSTB), ("stb", X_STB)])


def strips_width(fingers, l, sd):
    return fingers * (l + sd) + sd + 1.62


def side_row(top, kind, w, l, gates, strips, up, down, sd, taps):
    """A row of the left half whose inner edge is at x = INNER and whose upper tracks end at top."""
    y0 = top - extent(up) - w
    box, _ = mos_strips(INNER - strips_width(len(gates), l, sd), y0, kind, w, l, gates, strips, up, down, SIDE,
                        sd=sd, taps=taps)
    return box, y0


def central_row(y0, kind, w, l, gates, strips, up, down, sd, taps, reach=None):
    width = strips_width(len(gates), l, sd)
    return mos_strips(-width / 2, y0, kind, w, l, gates, strips, up, down, reach or {"*": NEUTRAL},
                      sd=sd, taps=taps)


def flip(box):
    return (-box[2], box[1], -box[0], box[3])


def main(path):
    start("latch")
    half = mark()
    pmos_boxes = []

    # input pair: eight fingers a side in pairs, ABBA on the left and BAAB on the right, so each
    # device is centred on the axis and the right half is the left half mirrored
    pair = {"A": ("a", "xa", "tail", "up"), "B": ("b", "xb", "tail", "up")}
    width = row_width(PAIR, 0.5)
    pair_top = 10.0
    pair_spans = {"a": (X_XA - 0.6, -INNER_END), "b": (X_XA - 0.6, -OUTER_END),
                  "xa": (X_XA - 0.6, -OUTER_END), "xb": (X_XA - 0.6, -INNER_END),
                  "vdd": (X_VDD - 0.6, 0), "tail": (X_XA - 0.6, 0), "*": NEUTRAL}
    box, level = mos_row(-2.0 - width, pair_top - 10, "p", 10, 0.5, PAIR, pair, ["a", "b"],
                         ["xa", "xb", "vdd", "tail"], pair_spans, first="S", taps="vdd")
    pmos_boxes.append(box)
    y_a, y_b = level[("up", "a")], level[("up", "b")]
    y_xa, y_xb = level[("down", "xa")], level[("down", "xb")]
    y_tail = level[("down", "tail")]

    # tail below the pair on the axis (drawn after the mirror); its tracks are the pair's
    tail_top = y_tail - 0.385
    tail_y0 = tail_top - 2
    top = tail_y0 - extent(["stb"]) - GAP

    # cross-coupled pmos, two fingers on the outer node xa
    box, y0 = side_row(top, "p", 4, 0.5, [("ob", "down")] * 2, ["xa", "oa", "xa"], ["xa", "oa"], ["ob", "vdd"],
                       0.29, "vdd")
    pmos_boxes.append(box)
    top = y0 - extent(["ob", "vdd"]) - GAP

    # set/reset nand, pmos: gate on oa, rstb
    nand_p_y0 = top - extent(["oa", "rstb"]) - 1
    box, y0 = side_row(top, "p", 1, 0.15, [("oa", "up"), ("oa", "up"), ("rstb", "up")],
                       ["vdd", "rst_n", "vdd", "rst_n"], ["oa", "rstb"], ["vdd", "rst_n"], 0.45, "vdd")
    pmos_boxes.append(box)
    top = y0 - extent(["vdd", "rst_n"]) - GAP - 1.0

    # cross-coupled nmos
    box, y0 = side_row(top, "n", 2, 0.5, [("ob", "up")], ["oa", "vss"], ["ob"], ["oa", "vss"], 0.29, "vss")
    xm5_y0 = y0
    top = y0 - extent(["oa", "vss"]) - GAP

    # resets on stb
    box, y0 = side_row(top, "n", 1, 0.15, [("stb", "up")] * 2, ["oa", "vss", "xa"], ["stb"], ["xa", "oa", "vss"],
                       0.45, "vss")
    top = y0 - extent(["xa", "oa", "vss"]) - GAP

    # set/reset nand, nmos: the rstb device, then the weak oa device, which shares the rn track
    box, y0 = side_row(top, "n", 1, 0.15, [("rstb", "up")], ["vss", "rn"], ["rstb"], ["vss", "rn"], 0.45, "vss")
    weak_y0 = y0 - 2 * (0.385 + TRACK_PITCH) - 0.42
    box, y0 = side_row(weak_y0 + 0.42 + extent(["oa", "rn"]), "n", 0.42, 0.5, [("oa", "up")], ["rn", "rst_n"],
                       ["oa", "rn"], ["rst_n", "vss"], 0.45, "vss")
    assert abs(y0 - weak_y0) < 1e-6
    top = y0 - extent(["rst_n", "vss"]) - GAP

    # oa and ob cross over to the far side's gates
    y_oa = top - 0.385
    y_ob = y_oa - TRACK_PITCH
    track("oa", y_oa, X_OA - 0.6, -INNER_END)
    track("ob", y_ob, X_OB - 0.6, -OUTER_END)
    swap_bottom = y_ob - 0.3

    # side trunks
    for net, x in (("xa", X_XA), ("oa", X_OA), ("ob", X_OB), ("vdd", X_VDD), ("vss", X_VSS), ("rstb", X_RSTB)):
        join(net, x)
    mirror(half, SWAP)
    pmos_boxes += [flip(b) for b in pmos_boxes]

    # axis: cross-overs of a/b, xa/xb, oa/ob
    # xb, not xa, crosses on metal3: the other way round Magic gave xa 0.03 fF more than xb
    # (the vdd track below), worth -0.05 mV of offset
    swap_tracks(y_a, y_b, INNER_END, OUTER_END)
    swap_tracks(y_xb, y_xa, INNER_END, OUTER_END)
    swap_tracks(y_oa, y_ob, INNER_END, OUTER_END)

    # axis: tail, two fingers with the drain between
    box, _ = central_row(tail_y0, "p", 2, 0.5, [("stb", "down")] * 2, ["vdd", "tail", "vdd"], ["tail", "vdd"],
                         ["stb"], 0.29, "vdd")
    pmos_boxes.append(box)

    # axis: strobe inverter
    box, _ = central_row(nand_p_y0, "p", 1, 0.15, [("strobe", "up")] * 2, ["vdd", "stb", "vdd"], ["strobe"],
                         ["vdd", "stb"], 0.45, "vdd")
    pmos_boxes.append(box)
    central_row(xm5_y0, "n", 0.5, 0.15, [("strobe", "up")] * 2, ["vss", "stb", "vss"], ["strobe"],
                ["stb", "vss"], 0.45, "vss")
    nwell(pmos_boxes)
    join("stb", X_STB)
    join("stb", -X_STB)
    join("strobe", 0)

    # sr latch and output inverters: the nand3 (srqb, with the output q) left under rst_n, the
    # nand2 (srq, with qb) right under set_n
    top = swap_bottom - GAP
    reach = {"rst_n": (X_RST - 0.6, X_RST + 0.6), "set_n": (-X_RST - 0.6, -X_RST + 0.6),
             "srqb": (X_SRQB - 0.6, -X_SRQB + 0.6), "srq": (X_SRQB - 0.6, -X_SRQB + 0.6),
             "rstb": (X_RSTB - 0.6, -X_RSTB + 0.6), "vdd": (X_VDD - 0.6, -X_VDD + 0.6),
             "vss": (X_VSS - 0.6, -X_VSS + 0.6), "q": (X_Q - 0.6, X_Q + 0.6), "qb": (-X_Q - 0.6, -X_Q + 0.6),
             "*": NEUTRAL}
    sr_gates = ["rst_n", "srqb", "srq", "rstb"]
    sr_gates_right = ["set_n", "srqb", "srq", "rstb"]
    y0 = top - extent(sr_gates) - 1
    left_p = [("srqb", "up"), ("srqb", "up"), ("rst_n", "up"), ("srq", "up"), ("rstb", "up")]
    right_p = [("srq", "up"), ("srq", "up"), ("set_n", "up"), ("srqb", "up")]
    box_left, _ = mos_strips(-0.75 - strips_width(5, 0.15, 0.72), y0, "p", 1, 0.15, left_p,
                             ["vdd", "q", "vdd", "srqb", "vdd", "srqb"], sr_gates, ["vdd", "q"], reach, sd=0.72,
                             taps="vdd")
    box_right, _ = mos_strips(0.75, y0, "p", 1, 0.15, right_p, ["vdd", "qb", "vdd", "srq", "vdd"], sr_gates_right,
                              ["vdd", "qb"], reach, sd=0.72, taps="vdd")
    nwell([box_left, box_right])
    top = y0 - extent(["vdd", "q"]) - GAP - 1.0

    y0 = top - extent(sr_gates) - 1
    left_n = [("srqb", "up"), ("rstb", "up"), ("srq", "up"), ("rst_n", "up")]
    right_n = [("set_n", "up"), ("srqb", "up"), ("srq", "up")]
    mos_strips(-0.75 - strips_width(4, 0.15, 0.72), y0, "n", 1, 0.15, left_n, ["q", "vss", None, None, "srqb"],
               sr_gates, ["vss", "q"], reach, sd=0.72, taps="vss")
    mos_strips(0.75, y0, "n", 1, 0.15, right_n, ["srq", None, "vss", "qb"], sr_gates_right, ["vss", "qb"], reach,
               sd=0.72, taps="vss")
    top = y0 - extent(["vss", "q"]) - GAP

    # state holders: top plates to srqb (left) and srq (right), bottom plates to vss
    mim_top = top - 0.5
    mim_bottom = mim_top - 7
    for sign, net, output in ((1, "srqb", "q"), (-1, "srq", "qb")):
        mim(min(sign * 1.0, sign * 8.0), mim_bottom, 7, 7)
        # trunks keep 1.34 um from the capacitor
        join(net, sign * X_SRQB, bottom=mim_top + 1.6)
        via3(sign * X_SRQB, mim_top + 1.8)
        rect("met4", sign * X_SRQB - 0.4, mim_top - 1.0, sign * X_SRQB + 0.4, mim_top + 1.99)
        rect("met3", sign * X_VSS, mim_bottom + 3.0, -sign * 8.2, mim_bottom + 4.0)
        join("vss", sign * X_VSS, bottom=mim_bottom + 3.0)
        join("vdd", sign * X_VDD)
        join("rstb", sign * X_RSTB)
        join(output, sign * X_Q)
    join("rst_n", X_RST)
    join("set_n", -X_RST)

    # ports
    for net, x in (("a", -5.0), ("b", 5.0), ("strobe", 0), ("rstb", X_RSTB), ("q", X_Q), ("qb", -X_Q),
                   ("vdd", X_VDD), ("vss", X_VSS)):
        label_track(net, x)

    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
