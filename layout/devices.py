import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
GRID = 0.005

# wiring
TRACK = 0.5
TRACK_PITCH = 1.0
TRUNK = 0.8
STRAP = 0.29

lib = None
cell = None
tracks = []


def start(name):
    """A new library holding one top cell; every function below draws into that cell."""
    global lib, cell
    lib = gdstk.Library("shaft_trip", unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    tracks.clear()
    return cell


def write(path):
    lib.write_gds(path)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside the box; at least one."""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(layer, x, y, x + size, y + size)


def label(net, layer, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=5))


# vias, each with its own landing pads

def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def track(net, y, x0, x1):
    """Horizontal met2 wire; trunks of the same net drop a via2 where they cross it."""
    rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
    tracks.append((net, y, min(x0, x1), max(x0, x1)))


def trunk(net, x, y0, y1, width=TRUNK):
    """Vertical met3 wire joined to every track of its net that it crosses."""
    rect("met3", x - width / 2, y0, x + width / 2, y1)
    low, high = sorted((y0, y1))
    for name, y, x0, x1 in tracks:
        if name == net and low + 0.2 <= y <= high - 0.2 and x0 + 0.2 <= x <= x1 - 0.2:
            via2(x, y)


def strap(x, y0, y1, via_at=None):
    """Vertical met1 strap, with a via1 onto the track it ends on."""
    rect("met1", x - STRAP / 2, y0, x + STRAP / 2, y1)
    if via_at is not None:
        via1(x, via_at)


# devices

def tap_body(x, y0, y1, kind):
    """Body tap from x, 0.41 um wide, contacted to metal1; returns its centre."""
    rect("tap", x, y0, x + 0.41, y1)
    rect("nsdm" if kind == "p" else "psdm", x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.125)
    cx = x + 0.205
    rect("li", cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
    cuts("licon", cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12, 0.17, 0.17)
    cuts("mcon", cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12, 0.17, 0.19)
    return cx


def strip_body(cx, y0, y1, contacted=True):
    """Source or drain strip on the diffusion y0..y1, to metal1 where contacted."""
    rect("li", cx - 0.085, y0 + 0.02, cx + 0.085, y1 - 0.02)
    cuts("licon", cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1, 0.17, 0.17)
    if contacted:
        cuts("mcon", cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1, 0.17, 0.19)


def gate_body(gx0, l, pitch, y0, y1, side, draw=True):
    """Gate finger over the diffusion y0..y1, contacted to a metal1 pad beyond the side edge.

    Returns the gate's centre, the pad's contact span lo..hi and its cut span cx0..cx1; with draw
    false only those."""
    gx1 = gx0 + l
    gc = (gx0 + gx1) / 2
    sign = 1 if side == "up" else -1
    edge = y1 if side == "up" else y0
    far = y0 - 0.13 if side == "up" else y1 + 0.13
    lo, hi = sorted((edge + sign * 0.3, edge + sign * 0.47))
    if l >= 0.6:
        cx0, cx1 = gx0 + 0.25, gx1 - 0.25
    else:
        cx0, cx1 = gc - 0.085, gc + 0.085
    if not draw:
        return gc, lo, hi, cx0, cx1
    rect("poly", gx0, far, gx1, edge + sign * 0.2)
    if l >= 0.6:
        rect("poly", gx0, edge, gx1, edge + sign * 0.55)
        rect("npc", cx0 - 0.1, edge + sign * 0.2, cx1 + 0.1, edge + sign * 0.57)
    else:
        # npc of neighbouring narrow gates must merge, so it is drawn a full pitch wide
        rect("poly", cx0 - 0.08, edge + sign * 0.2, cx1 + 0.08, edge + sign * 0.55)
        rect("npc", gc - pitch / 2, edge + sign * 0.2, gc + pitch / 2, edge + sign * 0.57)
    cuts("licon", cx0, lo, cx1, hi, 0.17, 0.17)
    rect("li", cx0 - 0.08, lo - 0.02, cx1 + 0.08, hi + 0.02)
    cuts("mcon", cx0, lo, cx1, hi, 0.17, 0.19)
    rect("met1", cx0 - 0.06, lo - 0.1, cx1 + 0.06, hi + 0.1)
    return gc, lo, hi, cx0, cx1


def tap_column(x, y0, y1, kind, net, level):
    """Body tap the height of the row, strapped to the track of its net."""
    cx = tap_body(x, y0, y1, kind)
    return cx, strap_to_track(cx, y0, y1, net, level)


def strap_to_track(cx, y0, y1, net, level, side="up"):
    """Strap a strip spanning y0..y1 to its net's track on side, else on the other side."""
    other = "down" if side == "up" else "up"
    key = (side, net) if (side, net) in level else (other, net)
    ty = level[key]
    if ty > y1:
        strap(cx, y0, ty + 0.16, ty)
    else:
        strap(cx, ty - 0.16, y1, ty)
    return key


def extent(names):
    """Height that the tracks of names take beside a row, from its diffusion edge."""
    return 0.385 + (len(names) - 1) * TRACK_PITCH + 0.3 if names else 0.7


def centred_row(top, kind, w, l, pattern, nets, up, down, spans, gap=1.5, **options):
    """A mos_row centred on x = 0 whose upper tracks end at top; returns its box and the next
    free top, gap below its lower tracks."""
    width = row_width(pattern, l, options.get("sd", 0.29))
    y0 = top - extent(up) - w
    box, level = mos_row(-width / 2, y0, kind, w, l, pattern, nets, up, down, spans, **options)
    return box, y0 - extent(down) - gap


def row_width(pattern, l, sd=0.29):
    parts = pattern.split("|")
    return sum(len(part) * (l + sd) + sd for part in parts) + len(parts) * 1.21 + 0.41


def diffusion_strip(cx, y0, y1, net, level, side="up"):
    """Source or drain strip of a row, strapped to its net's track (on side where it has two)."""
    strip_body(cx, y0, y1)
    return strap_to_track(cx, y0, y1, net, level, side)


def gate_contact(gx0, l, pitch, y0, y1, gate, side, level):
    """Gate finger over the diffusion y0..y1, contacted beyond the side edge and strapped to its track."""
    gc, lo, hi, _, _ = gate_body(gx0, l, pitch, y0, y1, side)
    sign = 1 if side == "up" else -1
    ty = level[(side, gate)]
    if abs(ty - (lo + hi) / 2) < 0.01:
        via1(gc, ty)
    else:
        strap(gc, (lo + hi) / 2, ty + sign * 0.16, ty)


def row_tracks(x0, x_end, y0, y1, up, down, spans, draw=True):
    """The tracks above and below a row, nearest first; returns their heights by (side, net).

    With draw false only the heights are given, for fitted tracks."""
    level = {}
    for side, names, edge, sign in (("up", up, y1, 1), ("down", down, y0, -1)):
        for k, net in enumerate(names):
            level[(side, net)] = edge + sign * (0.385 + k * TRACK_PITCH)
    if draw:
        for (side, net), y in level.items():
            low, high = spans.get(net, spans["*"])
            track(net, y, min(low, x0 - 0.5), max(high, x_end + 0.5))
    return level


def mos_row(x0, y0, kind, w, l, pattern, nets, up, down, spans, first="D", sd=0.29, taps="vss", strips="up",
            fit=False, reach=None):
    """One row of vertical fingers sharing diffusion, cut by body taps at "|" and at both ends.

    pattern names each finger's device; nets maps a device to (gate, drain, source, gate side).
    first gives, a letter a segment, whether the segment starts on a drain or a source.
    up and down list the track nets above and below, nearest first, and spans gives each
    track's x extent (key "*" for the rest). strips names the side whose track a source or
    drain strip takes where its net has one on both sides. With fit, a track reaches only its
    own straps and the span given for its net, which keeps rows of many nets from coupling
    them all; given reach, the straps' places are added to it and the caller draws the tracks.
    Returns the row's box and the track heights."""
    pitch = l + sd
    y1 = y0 + w
    x_end = x0 + row_width(pattern, l, sd)

    # tracks
    level = row_tracks(x0, x_end, y0, y1, up, down, spans, draw=not fit)
    own = reach is None
    reach = {} if own else reach

    x = x0
    cx, key = tap_column(x, y0, y1, kind, taps, level)
    reach.setdefault(key, []).append(cx)
    for segment, start in zip(pattern.split("|"), first * 8):
        x += 0.81
        n = len(segment)
        x1 = x + n * pitch + sd
        rect("diff", x, y0, x1, y1)
        rect("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

        # source and drain strips
        for j in range(n + 1):
            if (j % 2 == 0) == (start == "D"):
                if 0 < j < n:
                    assert segment[j - 1] == segment[j], f"drain strip {j} between two devices in {segment}"
                net = nets[segment[j - 1] if j > 0 else segment[0]][1]
            else:
                net = nets[segment[min(j, n - 1)]][2]
            cx = x + j * pitch + sd / 2
            reach.setdefault(diffusion_strip(cx, y0, y1, net, level, strips), []).append(cx)

        # gates
        for i, device in enumerate(segment):
            gx0 = x + sd + i * pitch
            gate_contact(gx0, l, pitch, y0, y1, nets[device][0], nets[device][3], level)
            reach.setdefault((nets[device][3], nets[device][0]), []).append(gx0 + l / 2)

        x = x1 + 0.4
        cx, key = tap_column(x, y0, y1, kind, taps, level)
        reach.setdefault(key, []).append(cx)

    if fit and own:
        fitted_tracks(level, reach, spans)
    return (x0, y0, x + 0.41, y1), level


def fitted_tracks(level, reach, spans):
    for (side, net), y in level.items():
        xs = reach.get((side, net), []) + list(spans.get(net, ()))
        if xs:
            track(net, y, min(xs) - 0.3, max(xs) + 0.3)


def mixed_row(x0, y0, kind, w, parts, nets, up, down, spans, taps="vss", strips="up", fit=False):
    """Devices of one width and several lengths in one row sharing its tracks.

    parts lists (l, pattern, first, sd) as mos_row takes them, placed left to right, each
    between body taps. Returns the row's box and the track heights."""
    x = x0
    reach = {}
    for l, pattern, first, sd in parts:
        box, level = mos_row(x, y0, kind, w, l, pattern, nets, up, down, spans, first=first, sd=sd, taps=taps,
                             strips=strips, fit=fit, reach=reach)
        # implants of neighbouring taps 0.45 um apart
        x = box[2] + 0.7
    if fit:
        fitted_tracks(level, reach, spans)
    return (x0, box[1], box[2], box[3]), level


def mos_strips(x0, y0, kind, w, l, gates, strips, up, down, spans, sd=0.29, taps="vss"):
    """One segment of fingers between two body taps, with the net of every strip given.

    gates lists each finger's (gate net, side) and strips the n + 1 source and drain nets from
    left to right, so that series stacks share diffusion too; a strip named None is left bare
    (the inner node of a stack). Tracks as in mos_row; returns the row's box and the track
    heights."""
    n = len(gates)
    assert len(strips) == n + 1, f"{n} fingers need {n + 1} strips"
    pitch = l + sd
    y1 = y0 + w
    x_end = x0 + n * pitch + sd + 1.21 + 0.41
    level = row_tracks(x0, x_end, y0, y1, up, down, spans)

    tap_column(x0, y0, y1, kind, taps, level)
    x = x0 + 0.81
    x1 = x + n * pitch + sd
    rect("diff", x, y0, x1, y1)
    rect("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for j, net in enumerate(strips):
        if net is not None:
            diffusion_strip(x + j * pitch + sd / 2, y0, y1, net, level)
    for i, (gate, side) in enumerate(gates):
        gate_contact(x + sd + i * pitch, l, pitch, y0, y1, gate, side, level)
    tap_column(x1 + 0.4, y0, y1, kind, taps, level)
    return (x0, y0, x_end, y1), level


def mark():
    """The shapes and tracks drawn so far, for mirror."""
    return len(cell.polygons), len(tracks)


def mirror(since, swap):
    """Copy every shape and track drawn since the mark about x = 0, exchanging the nets in swap.

    Labels are not copied."""
    shapes, count = since
    for polygon in cell.polygons[shapes:]:
        cell.add(polygon.copy().mirror((0, 0), (0, 1)))
    pairs = dict(swap)
    pairs.update({b: a for a, b in swap.items()})
    for net, y, x0, x1 in tracks[count:]:
        tracks.append((pairs.get(net, net), y, -x1, -x0))


def swap_tracks(y1, y2, inner, outer):
    """Cross two nets over at x = 0, between tracks drawn by the caller.

    The net whose track ends at -inner on y1 goes on from +outer on y2 (met3), and the one
    whose track ends at +inner on y1 goes on from -outer on y2 (met4). outer - inner must be at
    least 0.64 and |y2 - y1| at least 0.7."""
    half = 0.15
    rect("met3", -inner - half, y1, -inner + half, y2)
    rect("met3", -inner - half, y2 - half, outer, y2 + half)
    rect("met4", inner - half, y1, inner + half, y2)
    rect("met4", -outer, y2 - half, inner + half, y2 + half)

    # both nets end in the same via stack, so only the bodies' layers differ
    for x, y in ((-inner, y1), (outer, y2), (inner, y1), (-outer, y2)):
        via2(x, y)
        via3(x, y)
        rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def res_array(x0, y0, w, l, top, bottom, top_rows, bottom_rows, span, gap=1.0):
    """Straight res_high_po segments side by side, heads contacted to met1.

    top and bottom give each column's net at that end; top_rows and bottom_rows list the
    track rows, nearest first, each a list of nets that share the row. Nets named in span
    get tracks across span (x0, x1) to meet their trunks; the others join only their columns."""
    head = 2.08
    pitch = w + gap
    n = len(top)
    width = n * w + (n - 1) * gap
    rect("rpm", x0 - 0.2, y0 - head - 0.2, x0 + width + 0.2, y0 + l + head + 0.2)
    rect("psdm", x0 - 0.11, y0 - head - 0.11, x0 + width + 0.11, y0 + l + head + 0.11)
    rect("npc", x0 - 0.095, y0 - head - 0.095, x0 + width + 0.095, y0 + l + head + 0.095)
    slots = max(1, int((w - 0.16 - 0.19) / 0.52 + 1e-6) + 1)
    centres = [x0 + i * pitch + w / 2 for i in range(n)]
    for cx in centres:
        rect("poly", cx - w / 2, y0 - head, cx + w / 2, y0 + l + head)
        rect("polyres", cx - w / 2, y0, cx + w / 2, y0 + l)
        for body_edge, sign in ((y0 + l, 1), (y0, -1)):
            for s in range(slots):
                sx = cx + (s - (slots - 1) / 2) * 0.52
                rect("licon", sx - 0.095, body_edge, sx + 0.095, body_edge + sign * 2.0)
            rect("li", cx - w / 2, body_edge - sign * 0.08, cx + w / 2, body_edge + sign * head)
            mx0, mx1 = cx - max(w / 2, 0.145), cx + max(w / 2, 0.145)
            lo, hi = sorted((body_edge + sign * 0.1, body_edge + sign * (head - 0.1)))
            cuts("mcon", cx - w / 2 + 0.06, lo, cx + w / 2 - 0.06, hi, 0.17, 0.19)
            rect("met1", mx0, body_edge + sign * 0.04, mx1, body_edge + sign * head)

    # tracks and straps
    for rows, ends, edge, sign in ((top_rows, top, y0 + l + head, 1), (bottom_rows, bottom, y0 - head, -1)):
        level = {}
        for k, row in enumerate(rows):
            for net in row:
                level[net] = edge + sign * (0.6 + k * TRACK_PITCH)
        for net, y in level.items():
            xs = [centres[i] for i, end in enumerate(ends) if end == net]
            if net in span:
                track(net, y, *span[net])
            else:
                track(net, y, min(xs) - 0.3, max(xs) + 0.3)
        for cx, net in zip(centres, ends):
            y = level[net]
            strap(cx, edge - sign * 0.5, y + sign * 0.16, y)
    return (x0, y0 - head, x0 + width, y0 + l + head), centres


def mim(x0, y0, w, l):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 field and met4 top plate."""
    rect("capm", x0, y0, x0 + w, y0 + l)
    rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    cuts("via3", x0 + 0.5, y0 + 0.5, x0 + w - 0.5, y0 + l - 0.5, 0.2, 1.8)


def nwell(boxes):
    rect("nwell", min(b[0] for b in boxes) - 0.3, min(b[1] for b in boxes) - 0.3,
         max(b[2] for b in boxes) + 0.3, max(b[3] for b in boxes) + 0.3)


def join(net, x, top=None, bottom=None):
    """A trunk over every track of the net that reaches x, stretched to top or bottom if given."""
    ys = [y for name, y, x0, x1 in tracks if name == net and x0 + 0.2 <= x <= x1 - 0.2]
    if top is not None and bottom is None:
        ys = [y for y in ys if y < top]
    if bottom is not None and top is None:
        ys = [y for y in ys if y > bottom]
    high = top if top is not None else max(ys) + 0.4
    low = bottom if bottom is not None else min(ys) - 0.4
    trunk(net, x, low, high)


def label_track(net, x, layer="met2"):
    y = next(y for name, y, x0, x1 in tracks if name == net and x0 <= x <= x1)
    label(net, layer, x, y)


# rows of fingers with named strips, and the channels of tracks between rows

PAD = 0.385


def fingers(x0, y0, kind, segments, taps, sd=0.29, draw=True):
    """Vertical fingers on runs of diffusion bottom-aligned at y0, with a body tap before, between
    and after the runs.

    A segment is (w, items), its items alternating strips and gates from left to right. A strip
    is (net, side) and a gate (net, l, side) or (net, l, side, offset), where side ("up", "down"
    or None) names the channel that the strap reaches and offset moves a wide gate's strap from
    its centre. A net may be a pair (net, key) whose key names its own track. taps is (net, side).
    Returns the box and the pins, each a dict: net, key, x of the strap, lo and hi of the metal1
    that it and its gate pad take in the channel, side, y where the strap starts, pad (a gate)."""
    pins = []

    def pin(net, x, lo, hi, side, y, pad):
        if side is not None:
            name, key = (net, net) if isinstance(net, str) else (net[0], net)
            pins.append(dict(net=name, key=key, x=snap(x), lo=lo, hi=hi, side=side, y=y, pad=pad))

    def tap(x, height):
        y1 = y0 + height
        if draw:
            tap_body(x, y0, y1, kind)
        cx = x + 0.205
        pin(taps[0], cx, cx - 0.145, cx + 0.145, taps[1], y0 if taps[1] == "up" else y1, False)

    widths = [w for w, _ in segments]
    x = x0
    tap(x, widths[0])
    for k, (w, items) in enumerate(segments):
        x += 0.81
        y1 = y0 + w
        cursor = x
        for item in items:
            if len(item) == 2:
                net, side = item
                cx = cursor + sd / 2
                if draw:
                    strip_body(cx, y0, y1, contacted=side is not None)
                pin(net, cx, cx - 0.145, cx + 0.145, side, y0 if side == "up" else y1, False)
                cursor += sd
                continue
            net, l, side = item[:3]
            offset = item[3] if len(item) > 3 else 0.0
            gc, lo, hi, cx0, cx1 = gate_body(cursor, l, l + sd, y0, y1, side, draw)
            assert abs(offset) <= max(0.0, (cx1 - cx0) / 2 - 0.09), f"strap offset {offset} off the gate of {net}"
            pin(net, gc + offset, cx0 - 0.06, cx1 + 0.06, side, (lo + hi) / 2, True)
            cursor += l
        if draw:
            rect("diff", x, y0, cursor, y1)
            rect("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, cursor + 0.125, y1 + 0.125)
        x = cursor + 0.4
        tap(x, max(widths[k:k + 2]))
    return (x0, y0, x + 0.41, y0 + max(widths)), pins


def pack(below, above, reach=None):
    """Track levels, counted from the lower edge, for a channel between two rows: the straps of
    the pins below rise to their tracks and those of the pins above drop to theirs.

    Tracks that overlap take different levels. Where a strap from below and one from above share
    an x, the lower one must end first, and no strap may reach the gate pads of the other row,
    which sit on the lowest and the highest level. reach gives each key more x that its track
    must span (the trunks that join it). Returns ({key: level}, number of levels, spans)."""
    reach = reach or {}
    xs = {}
    for p in below + above:
        xs.setdefault(p["key"], []).append(p["x"])
    for key, extra in reach.items():
        if key in xs or extra:
            xs.setdefault(key, []).extend(extra)
    spans = {}
    for key, values in xs.items():
        if len(values) < 2:
            raise ValueError(f"track {key} would join nothing")
        spans[key] = (snap(min(values) - 0.4), snap(max(values) + 0.4))

    def near(a_lo, a_hi, b_lo, b_hi):
        return a_lo < b_hi + 0.14 and b_lo < a_hi + 0.14

    after = {key: set() for key in spans}
    above_level_zero = set()
    below_top = set()
    pads_meet = False
    for b in below:
        for a in above:
            if b["net"] == a["net"]:
                continue
            if near(b["x"] - 0.145, b["x"] + 0.145, a["x"] - 0.145, a["x"] + 0.145):
                after[a["key"]].add(b["key"])
            if a["pad"] and near(b["x"] - 0.145, b["x"] + 0.145, a["lo"], a["hi"]):
                below_top.add(b["key"])
            if b["pad"] and near(a["x"] - 0.145, a["x"] + 0.145, b["lo"], b["hi"]):
                above_level_zero.add(a["key"])
            if a["pad"] and b["pad"] and near(a["lo"], a["hi"], b["lo"], b["hi"]):
                pads_meet = True

    level, taken = {}, []
    waiting = dict(after)
    while waiting:
        ready = [key for key, before in waiting.items() if not before - set(level)]
        if not ready:
            raise ValueError(f"straps cross in a cycle among {sorted(map(str, waiting))}")
        key = min(ready, key=lambda k: (spans[k][0], str(k)))
        del waiting[key]
        lowest = max([level[k] + 1 for k in after[key]] + [1 if key in above_level_zero else 0])
        n = lowest
        while any(t == n and near(*spans[key], *spans[k]) for k, t in level.items()):
            n += 1
        level[key] = n
    count = max(level.values()) + 1 if level else 0
    if any(level[k] == count - 1 for k in below_top) or (pads_meet and count < 2):
        count += 1
    return level, count, spans


def channel_height(count):
    return 2 * PAD + max(count - 1, 0) * TRACK_PITCH


def route(plan, base, below, above):
    """Draws the tracks of a packed channel whose lowest level sits PAD above base, and the
    straps of its pins."""
    level, count, spans = plan
    for key, n in level.items():
        net = key if isinstance(key, str) else key[0]
        track(net, base + PAD + n * TRACK_PITCH, *spans[key])
    drawn = {}
    for p in sorted(below + above, key=lambda p: p["x"]):
        y = base + PAD + level[p["key"]] * TRACK_PITCH
        # a pin too near another of its own track joins it in metal1 instead of taking its own via
        shared = [x for x in drawn.get(p["key"], []) if abs(x - p["x"]) < 0.5]
        if shared:
            rect("met1", min(shared[-1], p["x"]) - 0.145, y - 0.16, max(shared[-1], p["x"]) + 0.145, y + 0.16)
        drawn.setdefault(p["key"], []).append(p["x"])
        via_at = None if shared else y
        if p["pad"] and abs(p["y"] - y) < 0.01:
            if via_at is not None:
                via1(p["x"], y)
        elif p in below:
            strap(p["x"], p["y"], y + 0.16, via_at)
        else:
            strap(p["x"], y - 0.16, p["y"], via_at)
