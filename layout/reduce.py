"""Merge the parallel MOS fingers of Magic's extraction into one device with nf, as the
schematic writes them, so the chain simulates 6 amplifier transistors instead of 92 fingers.
Without --ground every other line (resistors, capacitors, wiring capacitance) is copied unchanged.

With --units, parallel devices are written as one device of m = mult = their count instead,
with one unit's w, l and junction areas, as the test DAC's schematic writes its unit arrays, so
each bit keeps the mismatch draw of its units. A lone device is copied unchanged.

With --ground KEEP (a comma list of nets, may be empty), every coupling capacitor that touches
none of KEEP is moved to ground at both ends, and each net's capacitance to each rail becomes one
capacitor: the chain's netlists of the blocks after the core, whose couplings made the solver's
matrix dense. Couplings to the nets in KEEP stay.

usage: python3 layout/reduce.py [--units] [--ground KEEP] EXTRACTED REDUCED
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.5k, 2meg, 3e-6)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of an extracted MOS line, or None."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    models = [i for i, f in enumerate(fields) if MOS.match(f)]
    if not models:
        return None
    if models[0] != 5:
        raise ReduceError(f"a MOS line without four terminals: {line.strip()}")
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise ReduceError(f"unparsed parameter '{field}' in: {line.strip()}")
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise ReduceError(f"parameter '{field}' is not a number in: {line.strip()}")
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ReduceError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def reduce(lines, units=False):
    """Lines of a netlist with every group of parallel fingers (same gate, bulk, model, l and
    finger width, drain and source either way round) written as one device: with nf and their
    summed width, or with units, as m = mult = their count of one unit each."""
    groups, order, out = {}, [], []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = mos
        key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0, "line": line,
                           **{k: 0.0 for k in AREAS}}
            order.append(key)
            out.append(("mos", key))
        group = groups[key]
        group["fingers"] += 1
        same = drain == group["drain"]
        group["ad"] += params["ad"] if same else params["as"]
        group["as"] += params["as"] if same else params["ad"]
        group["pd"] += params["pd"] if same else params["ps"]
        group["ps"] += params["ps"] if same else params["pd"]
    result = []
    for kind, item in out:
        if kind == "line":
            result.append(item)
            continue
        group = groups[item]
        _, gate, bulk, model, length, width = item
        n = group["fingers"]
        if units:
            if n == 1:
                result.append(group["line"])
                continue
            result.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                          f"ad={group['ad'] / n:.6g} pd={group['pd'] / n:.6g} as={group['as'] / n:.6g} "
                          f"ps={group['ps'] / n:.6g} w={width:.6g} l={length:.6g} m={n} mult={n}\n")
            continue
        result.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} "
                      f"ps={group['ps']:.6g} w={width * n:.6g} l={length:.6g} nf={n}\n")
    return result


def ground_couplings(lines, keep, ground="vss", rails=("vdd", "vss")):
    """Lines with every capacitor between two nets that are neither rails nor in keep moved to
    ground at both ends, and each net's capacitance to a rail written as one capacitor."""
    keep = set(keep) | set(rails)
    lumped, out = {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ReduceError(f"a capacitor line not read: {line.strip()}")
            _, a, b, value = fields
            try:
                farads = number(value)
            except ValueError:
                raise ReduceError(f"capacitance '{value}' is not a number in: {line.strip()}")
            if a in rails and b in rails:
                out.append(line)
            elif a in rails or b in rails:
                net, rail = (b, a) if a in rails else (a, b)
                lumped[(net, rail)] = lumped.get((net, rail), 0.0) + farads
            elif a not in keep and b not in keep:
                for net in (a, b):
                    lumped[(net, ground)] = lumped.get((net, ground), 0.0) + farads
            else:
                out.append(line)
            continue
        if line.lower().startswith(".ends"):
            out.extend(f"Cg{k} {net} {rail} {total:.6g}\n" for k, ((net, rail), total) in enumerate(sorted(lumped.items())))
        out.append(line)
    return out


def main(argv):
    units = "--units" in argv[1:2]
    if units:
        argv = argv[:1] + argv[2:]
    keep = None
    if len(argv) > 2 and argv[1] == "--ground":
        keep = [net for net in argv[2].split(",") if net]
        argv = argv[:1] + argv[3:]
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as fh:
        lines = fh.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError(f"{argv[1]}: no .subckt, not an extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise ReduceError(f"{argv[1]}: continuation lines are not read")
    reduced = reduce(lines, units)
    if keep is not None:
        reduced = ground_couplings(reduced, keep)
    with open(argv[2], "w") as fh:
        fh.writelines(reduced)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in reduced if parse_mos(line))
    print(f"reduce: {before} MOS fingers written as {after} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReduceError as error:
        sys.exit(f"reduce: {error}")
