"""benches/top_run.py: the deck it writes for each sequencer view."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import blocks  # noqa: E402
import top_run  # noqa: E402


def test_transistor_view_at_tt():
    body = top_run.deck_body("kragen_pump")
    assert "xdut vdd 0 ref clk pd vout kragen_pump\n" in body + "\n"
    assert "kp_seq_rtl" not in body
    assert ".include ../spice/kragen_pump.spice" not in body
    assert not any(line.strip() == ".end" for line in body.splitlines())


def test_rtl_view_elsewhere():
    body = top_run.deck_body("kragen_pump_rtl")
    assert "xdut vdd 0 ref clk pd vout kragen_pump_rtl" in body
    assert "$ROOT/" not in body
    assert ".subckt kp_seq_rtl " in body


def test_load_parameter():
    assert ".param iload=5e-06" in top_run.deck_body("kragen_pump", "5e-06")
    assert ".param iload=50u" in top_run.deck_body("kragen_pump")


def test_moved_dut_line_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "top.sp").write_text("* top\n.include ../spice/kragen_pump.spice\nxdut x kragen_pump\n.end\n")
    monkeypatch.setattr(top_run, "ROOT", tmp_path)
    with pytest.raises(blocks.BlockError):
        top_run.deck_body("kragen_pump")


def test_values_with_trailing_words():
    out = "rail_v              =  1.207061e+00 from=  1.500000e-05 to=  1.900000e-05\nssdone_us = 12.876\nWarning: Eta0 = -0.02 is negative\n"
    assert top_run._VALUE.findall(out) == [("rail_v", "1.207061e+00"), ("ssdone_us", "12.876")]
