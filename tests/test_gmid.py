"""Tests of the gm/ID table arithmetic in sizing/gmid.py (known answers and garbled input)."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))
import gmid  # noqa: E402


def _case(name):
    with open(os.path.join(HERE, "cases", name)) as f:
        return f.read()


def test_parse_and_derive_known_answer():
    # pfet-like signs: negative id and vth must come out as magnitudes
    rows = gmid.parse_wrdata(_case("gmid_wrdata_known.txt"), 5)
    t = gmid.derive(0.5, rows, w_um=10.0)
    r0, r1 = t
    assert r0[0] == 0.5
    assert r0[3] == pytest.approx(10.0, rel=1e-9)         # gm/ID = 1e-4 / 1e-5
    assert r1[3] == pytest.approx(5.0, rel=1e-9)          # gm/ID = 1e-4 / 2e-5
    assert r0[4] == pytest.approx(1.0e-6, rel=1e-9)       # ID/W = 1e-5 A / 10 um
    assert r0[5] == pytest.approx(100.0, rel=1e-9)        # gm/gds
    assert r1[5] == pytest.approx(50.0, rel=1e-9)
    assert r0[6] == pytest.approx(1e-4 / (2 * math.pi * 1e-14), rel=1e-9)  # 1.59 GHz
    assert r1[6] == pytest.approx(r0[6] / 2, rel=1e-9)
    assert r0[7] == pytest.approx(0.40)


def test_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        gmid.parse_wrdata(_case("gmid_wrdata_garbled.txt"), 5)
    with pytest.raises(ValueError):
        gmid.parse_wrdata("", 5)
    with pytest.raises(ValueError):
        gmid.parse_wrdata(_case("gmid_wrdata_known.txt").replace("1.0e-4", "abc", 1), 5)
    with pytest.raises(ValueError):
        gmid.parse_wrdata(_case("gmid_wrdata_known.txt"), 4)   # wrong vector count


def _square_law_rows(vt=0.5, k=1e-4, L=1.0):
    """Square law above V_T: ID = k*Vov^2, gm/ID = 2/Vov (a known answer for at_overdrive)."""
    rows = []
    for i in range(0, 91):
        vgs = 0.02 * i
        vov = vgs - vt
        if vov > 0.001:
            idd = k * vov * vov
            gmid_ = 2.0 / vov
        else:  # weak-inversion stand-in below V_T, continuous enough for the table
            idd = k * 1e-6 * math.exp((vgs - vt) / 0.04)
            gmid_ = 25.0
        rows.append(dict(L_um=L, vgs_v=vgs, id_a=idd, gm_over_id=gmid_, id_over_w=idd / 10,
                         gm_ro=50.0, ft_hz=1e9, vth_v=vt))
    return rows


def test_at_overdrive_known_answer():
    rows = _square_law_rows()
    assert gmid.vth_at(rows, 1.0) == pytest.approx(0.5)
    g, i = gmid.at_overdrive(rows, 1.0, 0.2)
    assert g == pytest.approx(10.0, rel=0.02)             # 2/0.2
    assert i == pytest.approx(1e-4 * 0.04 / 10, rel=0.02)
    g1, _ = gmid.at_overdrive(rows, 1.0, 0.1)
    assert g1 == pytest.approx(20.0, rel=0.02)            # 2/0.1, twice the 0.2 V value


def test_at_overdrive_rejects_missing_length_and_range():
    rows = _square_law_rows()
    with pytest.raises(ValueError):
        gmid.at_overdrive(rows, 0.5, 0.1)
    with pytest.raises(ValueError):
        gmid.at_overdrive(rows, 1.0, 5.0)


def test_read_csv_rejects_garbled(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text("L_um,vgs_v\n0.5,0.1\n")
    with pytest.raises(ValueError):
        gmid.read_csv(str(p))


def test_generated_tables_are_sane():
    """The committed tables: every device and corner present, lvt pfet V_T ordered by corner."""
    d = os.path.join(HERE, "..", "sizing", "tables")
    vt = {}
    for dev in gmid.DEVICES:
        for c in gmid.CORNERS:
            rows = gmid.read_csv(os.path.join(d, "%s_%s.csv" % (dev, c)))
            assert 100 <= len(rows) <= 600
            vt[(dev, c)] = gmid.vth_at(rows, 0.5)
    for dev in gmid.DEVICES:
        assert vt[(dev, "fast_hot")] < vt[(dev, "tt")] < vt[(dev, "slow_cold")]
