import sys

from devices import extent, join, label_track, mixed_row, nwell, start, write

GAP = 1.5
# short gates, their contacts a pitch apart
L = 0.15
SD = 0.45


TRUNKS = {net: 1.0 + 1.2 * i for i, net in enumerate(
    ["vss", "qb", "q", "o1", "b1", "o2", "b2", "state", "stateb", "out", "outb", "vdd"])}
SPAN = {net: (x - 0.5, x + 0.5) for net, x in TRUNKS.items()}



def stack(rows):
    """Rows bottom to top: (kind, w, parts, nets, up, down); returns the boxes of each kind."""
    boxes = {"n": [], "p": []}
    bottom = 0.0
    for kind, w, parts, nets, up, down in rows:
        y0 = bottom + extent(down)
        box, _ = mixed_row(0.0, y0, kind, w, parts, nets, up, down, SPAN, taps="vss" if kind == "n" else "vdd",
                           fit=True)
        boxes[kind].append(box)
        bottom = y0 + w + extent(up) + GAP
    return boxes


def main(path):
    start("state")

    # nmos below with gates up, pmos above with gates down
    rows = [
        ("n", 0.5, [(L, "AB", "D", SD)],
         {"A": ("qb", "o1", "vss", "up"), "B": ("q", "b1", "vss", "up")},
         ["qb", "q"], ["vss", "o1", "b1"]),
        ("n", 1, [(L, "ST|OOBB", "DS", SD)],
         {"S": ("qb", "state", "vss", "up"), "T": ("q", "stateb", "vss", "up"),
          "O": ("o1", "o2", "vss", "up"), "B": ("b1", "b2", "vss", "up")},
         ["qb", "q", "o1", "b1"], ["vss", "state", "stateb", "o2", "b2"]),
        ("n", 4, [(L, "OOBB", "S", SD)],
         {"O": ("o2", "out", "vss", "up"), "B": ("b2", "outb", "vss", "up")},
         ["o2", "b2"], ["vss", "out", "outb"]),
        ("p", 4, [(L, "OOOOBBBB", "S", SD)],
         {"O": ("o2", "out", "vdd", "down"), "B": ("b2", "outb", "vdd", "down")},
         ["vdd", "out", "outb"], ["o2", "b2"]),
        ("p", 2, [(L, "ST|OOBB", "DS", SD)],
         {"S": ("qb", "state", "vdd", "down"), "T": ("q", "stateb", "vdd", "down"),
          "O": ("o1", "o2", "vdd", "down"), "B": ("b1", "b2", "vdd", "down")},
         ["vdd", "state", "stateb", "o2", "b2"], ["qb", "q", "o1", "b1"]),
        ("p", 1, [(L, "AB", "D", SD)],
         {"A": ("qb", "o1", "vdd", "down"), "B": ("q", "b1", "vdd", "down")},
         ["vdd", "o1", "b1"], ["qb", "q"]),
    ]
    boxes = stack(rows)
    nwell(boxes["p"])

    # one trunk a net, over the rows
    for net, x in TRUNKS.items():
        join(net, x)

    for net in ("vdd", "vss", "q", "qb", "out", "outb", "state", "stateb"):
        label_track(net, TRUNKS[net])
    write(path)


if __name__ == "__main__":
    main(sys.argv[1])
