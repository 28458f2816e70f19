"""The top's three views (spice/kragen_pump.spice) wire the same macro: kragen_pump (the
sequencer's transistors), kragen_pump_rtl and kragen_pump_rtl_run (its RTL through d_cosim) must
differ in the sequencer's subcircuit name alone."""

import os
import re

import pytest

TOP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "kragen_pump.spice")
SEQ = {"kragen_pump": "kp_seq", "kragen_pump_rtl": "kp_seq_rtl", "kragen_pump_rtl_run": "kp_seq_rtl_run"}


def views(text):
    found = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends\s+(\S+)\s*$", text, re.M | re.S):
        if m.group(1) != m.group(3):
            raise ValueError(f".subckt {m.group(1)} closed by .ends {m.group(3)}")
        lines = [l for l in (m.group(2)).splitlines() if l.strip() and not l.startswith("*")]
        found[m.group(1)] = lines
    return found


def normalised(lines, seq):
    """The view's lines with its sequencer's subcircuit name replaced by a placeholder."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].upper() == "XSEQ":
            if words[-1] != seq:
                raise ValueError(f"XSEQ is {words[-1]}, not {seq}")
            words[-1] = "SEQ"
        out.append(" ".join(words))
    return out


def check(text):
    found = views(text)
    if set(found) != set(SEQ):
        raise ValueError(f"views {sorted(found)}, expected {sorted(SEQ)}")
    wiring = {name: normalised(lines, SEQ[name]) for name, lines in found.items()}
    base = wiring["kragen_pump"]
    for name, lines in wiring.items():
        if lines != base:
            raise ValueError(f"{name} is wired differently from kragen_pump")
    return base


def test_the_three_views_are_wired_alike():
    base = check(open(TOP).read())
    assert any(l.startswith("XSEQ") for l in base)
    assert any(l.startswith("XCORE") for l in base)


def test_a_view_wired_differently_is_found():
    text = open(TOP).read()
    broken = text.replace("XPASS VDD VSS PDI HOLD GATE RAIL kp_pass", "XPASS VDD VSS PDI PDI GATE RAIL kp_pass", 1)
    assert broken != text
    with pytest.raises(ValueError):
        check(broken)


def test_a_view_with_the_wrong_sequencer_is_found():
    text = open(TOP).read()
    broken = text.replace("PDI HOLD kp_seq_rtl_run", "PDI HOLD kp_seq_rtl", 1)
    assert broken != text
    with pytest.raises(ValueError):
        check(broken)
