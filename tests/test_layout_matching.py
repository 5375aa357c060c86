"""Centroids of the matched devices in the block scripts' finger patterns."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import latch  # noqa: E402
import preamp  # noqa: E402
import tdac  # noqa: E402


def centroid(rows, device):
    """Mean (column, row) of a device's fingers; a tap ("|") takes one column."""
    places = [(x, y) for y, row in enumerate(rows) for x, name in enumerate(row) if name == device]
    if not places:
        raise ValueError(f"no finger of {device}")
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def mirrored(row, swap):
    return "".join(swap.get(name, name) for name in reversed(row))


def test_centroid_known_answer():
    assert centroid(["AB", "BA"], "A") == (0.5, 0.5)
    assert centroid(["AAB"], "A") == (0.5, 0.0)
    assert centroid(["AAB"], "B") == (2.0, 0.0)
    assert centroid(["A", "B"], "B") == (0.0, 1.0)


def test_centroid_missing_device_fails():
    with pytest.raises(ValueError):
        centroid(["AABB"], "C")


def test_unmatched_rows_are_seen():
    # all of A in the upper row: the centroids part by a row
    assert centroid(["AAAA", "BBBB"], "A") != centroid(["AAAA", "BBBB"], "B")
    assert centroid(["AABB"], "A") != centroid(["AABB"], "B")


def test_preamp_pair_common_centroid():
    rows = [preamp.PAIR, preamp.PAIR[::-1]]
    assert centroid(rows, "A") == centroid(rows, "B")
    assert centroid(rows, "A")[0] == (len(preamp.PAIR) - 1) / 2


def test_preamp_loads_interleaved():
    assert centroid([preamp.LOADS], "L") == centroid([preamp.LOADS], "R")


def test_latch_pair_common_centroid():
    row = latch.PAIR + mirrored(latch.PAIR, {"A": "B", "B": "A"})
    assert centroid([row], "A") == centroid([row], "B") == ((len(row) - 1) / 2, 0.0)


def point_symmetric(grid, rows, cols, lsb):
    """Names of the groups whose units are not each paired with a unit of the same group through
    the array's centre; the two one-unit groups must pair with each other."""
    broken = set()
    for (r, c), name in grid.items():
        twin = grid[(rows - 1 - r, cols - 1 - c)]
        if name in lsb:
            if twin != (lsb[1] if name == lsb[0] else lsb[0]):
                broken.add(name)
        elif twin != name:
            broken.add(name)
    return broken


def test_point_symmetry_known_answer():
    good = {(0, 0): "a", (0, 1): "b", (1, 0): "c", (1, 1): "a"}
    assert point_symmetric(good, 2, 2, ("b", "c")) == set()
    raster = {(0, 0): "a", (0, 1): "a", (1, 0): "b", (1, 1): "b"}
    assert point_symmetric(raster, 2, 2, ("x", "y")) == {"a", "b"}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tdac_arrays_common_centroid(kind):
    rows, cols, lsb = tdac.ARRAYS[kind]
    table = tdac.groups(kind)
    grid = tdac.centroid_map(rows, cols, table, lsb)
    assert len(grid) == rows * cols
    assert point_symmetric(grid, rows, cols, lsb) == set()
    for name, entry in table.items():
        assert sum(1 for n in grid.values() if n == name) == entry[4]
        if entry[4] > 1:
            assert centroid([[grid[(r, c)] for c in range(cols)] for r in range(rows)], name) == \
                ((cols - 1) / 2, (rows - 1) / 2)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tdac_msb_spread_over_rows(kind):
    rows, cols, lsb = tdac.ARRAYS[kind]
    grid = tdac.centroid_map(rows, cols, tdac.groups(kind), lsb)
    for name in [n for n, e in tdac.groups(kind).items() if e[4] >= 32]:
        assert {r for (r, _), n in grid.items() if n == name} == set(range(rows))
