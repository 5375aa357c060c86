"""Centroids of the matched devices in the block scripts' finger patterns."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import latch  # noqa: E402
import preamp  # noqa: E402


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
