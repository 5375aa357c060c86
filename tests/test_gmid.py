"""Tests of sizing/gmid.py: the gm/ID table arithmetic and the check of ngspice's output."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import gmid  # noqa: E402

N_UT = 1.4 * 0.02585  # subthreshold slope factor x thermal voltage


def sweep(sign=1.0, scale=None):
    """A weak-inversion device: I = I0 exp(VGS / (n UT)), so gm/ID = 1/(n UT) exactly; each L
    carries the current times scale[L]; gds = I / 10 V (gm/gds = 10 V / (n UT))."""
    vg = np.linspace(0.1, 0.5, 41)
    scale = scale or [1.0] * len(gmid.LENGTHS)
    cols = [vg]
    for s in scale:
        i = 1e-9 * s * np.exp(vg / N_UT)
        cols += [sign * i, i / N_UT, i / 10.0]
    return np.column_stack(cols)


def test_nfet_known_answer():
    t = gmid.table("nfet", sweep())
    assert t[:, 5] == pytest.approx(1 / N_UT, rel=1e-9)        # gm/ID
    assert t[:, 7] == pytest.approx(10.0 / N_UT, rel=1e-9)     # gm/gds
    first = t[t[:, 0] == gmid.LENGTHS[0]][0]
    assert first[1] == pytest.approx(0.1)                       # VGS is V(g) for the nfet
    assert first[6] == pytest.approx(first[2] / gmid.W)         # ID/W


def test_pfet_vgs_and_sign():
    # the pfet's drain current is negative in ngspice and its VSG is VDD - V(g)
    t = gmid.table("pfet", sweep(sign=-1.0))
    assert np.all(t[:, 2] > 0)
    assert t[:, 5] == pytest.approx(1 / N_UT, rel=1e-9)
    first = t[t[:, 0] == gmid.LENGTHS[0]][0]
    assert first[1] == pytest.approx(gmid.VDD - 0.1)


def test_lengths_kept_apart_in_both_orders():
    for scale in ([1.0, 2.0, 1, 1, 1, 1], [2.0, 1.0, 1, 1, 1, 1]):
        t = gmid.table("nfet", sweep(scale=scale))
        a = t[t[:, 0] == gmid.LENGTHS[0]][0, 2]
        b = t[t[:, 0] == gmid.LENGTHS[1]][0, 2]
        assert b / a == pytest.approx(scale[1] / scale[0])


def test_load_rejects_bad_files(tmp_path):
    missing = tmp_path / "none.dat"
    with pytest.raises((SystemExit, OSError)):
        gmid.load(str(missing), "nfet")
    garbled = tmp_path / "g.dat"
    garbled.write_text("v-sweep i\n0.1 abc\n")
    with pytest.raises(SystemExit):
        gmid.load(str(garbled), "nfet")
    short = tmp_path / "s.dat"
    np.savetxt(short, sweep()[:, :4], header="h", comments="")
    with pytest.raises(SystemExit):
        gmid.load(str(short), "nfet")
    bad = sweep()
    bad[3, 2] = np.nan
    nan = tmp_path / "n.dat"
    np.savetxt(nan, bad, header="h", comments="")
    with pytest.raises(SystemExit):
        gmid.load(str(nan), "nfet")
    good = tmp_path / "ok.dat"
    np.savetxt(good, sweep(), header="h", comments="")
    assert gmid.load(str(good), "nfet").shape == sweep().shape
