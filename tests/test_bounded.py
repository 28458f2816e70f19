"""Tests of the bounded-VOUT benches' measurements (benches/post/bounded.py) and of the safe
operating area's (benches/post/soa.py)."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import bounded as b  # noqa: E402
import measure as m  # noqa: E402
import soa  # noqa: E402

T = 50e-9
POST = os.path.join(HERE, "..", "benches", "post", "bounded.py")


def grid(stop, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def zero_waves(t):
    return {name: np.zeros_like(t) for name in soa.NODES}


# --- safe operating area ----------------------------------------------------------------------

def test_soa_known_answer_across_drain_and_gate():
    t = grid(1e-6)
    w = zero_waves(t)
    w["vout"][:] = 3.3
    w["b2"][500] = -1.0  # gate of XMP2A 4.3 V below its source for one sample
    w["vdd"][:] = 1.8
    found = soa.soa_figures(w)
    assert found["soa_5v_v"][0] == pytest.approx(4.3)
    assert found["soa_5v_v"][1] in ("kp_pump XMP2A", "kp_pump XMN2B", "kp_pump XMP2B", "kp_pump XMN2A")
    assert found["soa_1v8_v"][0] == pytest.approx(1.8)


def test_soa_picks_the_worst_in_either_order():
    t = grid(1e-6)
    for first, second in ((2.0, 2.5), (2.5, 2.0)):
        w = zero_waves(t)
        w["fb"][:] = first    # FB against ground: a 1.8 V device's
        w["vdd"][:] = second  # VDD against ground
        assert soa.soa_figures(w)["soa_1v8_v"][0] == pytest.approx(max(first, second))


def test_soa_is_a_difference_not_a_level():
    # every node at 3 V: nothing across any device
    t = grid(1e-6)
    w = {name: np.full_like(t, 3.0) for name in soa.NODES}
    w["pdi"][:] = 3.0
    found = soa.soa_figures(w)
    # devices with a terminal on ground see 3 V; a device between two 3 V nodes sees 0
    assert soa.largest_across(w, ("a1", "b1", "rail", "rail"))[0] == 0
    assert found["soa_5v_v"][0] == pytest.approx(3.0)


def test_soa_missing_node_fails():
    t = grid(1e-6)
    w = zero_waves(t)
    del w["mid"]
    with pytest.raises(m.MeasureError):
        soa.soa_figures(w)


def test_soa_garbled_file_fails(tmp_path):
    path = tmp_path / "soa.dat"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(m.MeasureError):
        soa.read_soa(str(path))


def test_soa_too_few_columns_fails(tmp_path):
    path = tmp_path / "soa.dat"
    rows = ["%g %g" % (k * 1e-9, 1.0) for k in range(5)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(m.MeasureError):
        soa.read_soa(str(path))


# --- settling, excursion, peak ----------------------------------------------------------------

def test_settle_within_an_exponential():
    # 3.3 V + 0.33 V e^(-t/1us) from the event at 1 us: inside 1% (33 mV) after ln(10) us
    t = grid(12e-6)
    v = np.where(t < 1e-6, 3.3, 3.3 + 0.33 * np.exp(-(t - 1e-6) / 1e-6))
    ends, means = m.cycle_average(t, v, T, 0, 12e-6)
    got = b.settle_within(ends, means, 1e-6, 12e-6, 3.3, 20e-6)
    assert got == pytest.approx(np.log(10) * 1e-6, abs=2 * T)


def test_settle_within_unsettled_long_window_gives_its_length():
    t = grid(12e-6)
    v = np.where(t < 1e-6, 3.3, 3.5)
    ends, means = m.cycle_average(t, v, T, 0, 12e-6)
    assert b.settle_within(ends, means, 1e-6, 12e-6, 3.3, 10e-6) == pytest.approx(11e-6)


def test_settle_within_unsettled_short_window_fails():
    t = grid(12e-6)
    v = np.where(t < 1e-6, 3.3, 3.5)
    ends, means = m.cycle_average(t, v, T, 0, 12e-6)
    with pytest.raises(m.MeasureError):
        b.settle_within(ends, means, 1e-6, 12e-6, 3.3, 20e-6)


def test_excursion_up_and_down_have_their_signs():
    t = grid(10e-6)
    bump = 3.3 + 0.066 * np.exp(-((t - 5e-6) / 1e-6) ** 2)  # +2% at 5 us
    ends, means = m.cycle_average(t, bump, T, 0, 10e-6)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, +1) == pytest.approx(2.0, abs=0.01)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, -1) == pytest.approx(0.0, abs=0.01)
    dip = 3.3 - 0.099 * np.exp(-((t - 5e-6) / 1e-6) ** 2)  # -3%
    ends, means = m.cycle_average(t, dip, T, 0, 10e-6)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, -1) == pytest.approx(3.0, abs=0.01)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, +1) == pytest.approx(0.0, abs=0.01)


def test_raw_peak_sees_ripple_that_averages_hide():
    t = grid(2e-6, 0.1e-9)
    v = 3.3 + 0.01 * np.sin(2 * np.pi * t / T)
    assert b.raw_peak(t, v, 0, 2e-6) == pytest.approx(3.31, abs=1e-5)
    with pytest.raises(m.MeasureError):
        b.raw_peak(t, v, 3e-6, 4e-6)


# --- the benches' figures on known waveforms ----------------------------------------------------

def wake_wave(t, pd_fall, pd_rise, pd_fall2, over1, over2):
    """VOUT rising from 0 at each release with a 0.3 us time constant, a bump of the given size at 4 us."""
    v = np.zeros_like(t)
    for start, stop, over in ((pd_fall, pd_rise, over1), (pd_fall2, t[-1] + 1, over2)):
        s = (t >= start) & (t < stop)
        x = t[s] - start
        v[s] = 3.3 * (1 - np.exp(-x / 0.3e-6)) + 3.3 * over / 100 * np.exp(-((x - 4e-6) / 0.5e-6) ** 2)
    return v


def test_wake_figures_in_both_orders():
    t = grid(31e-6)
    for o1, o2 in ((2.5, 1.5), (1.5, 2.5)):
        v = wake_wave(t, 0.5e-6, 16e-6, 17e-6, o1, o2)
        found = b.wake(t, v, 0.5e-6, 16e-6, 17e-6)
        assert found["wake_overshoot_pct"] == pytest.approx(o1, abs=0.03)
        assert found["rewake_overshoot_pct"] == pytest.approx(o2, abs=0.03)
        assert found["vout_v"] == pytest.approx(3.3, abs=1e-3)
        assert 4e-6 < found["wake_us"] * 1e-6 < 6e-6


def events_wave(t):
    """The events bench's timeline with known answers (see test_events_figures)."""
    v = np.zeros_like(t)
    x = t - 4.5e-6
    on = t >= 4.5e-6
    v[on] = 3.3 * (1 - np.exp(-x[on] / 0.3e-6)) + 0.066 * np.exp(-((x[on] - 4e-6) / 0.5e-6) ** 2)
    bump = lambda t0: np.where(t > t0, (t - t0) / 1e-6 * np.exp(1 - (t - t0) / 1e-6), 0)  # peak 1 at t0 + 1 us
    v += 0.066 * bump(19e-6) * (t < 29e-6) - 0.033 * bump(29e-6) * (t < 39e-6)
    for stop, start, sag, over in ((39e-6, 42e-6, 0.6, 0.05), (56e-6, 66e-6, 2.0, 0.02)):
        g = (t >= stop) & (t < start)
        v[g] = 3.3 - sag * (t[g] - stop) / (start - stop)
        r = (t >= start) & (t < start + 14e-6)
        v[r] = 3.3 - sag * np.exp(-(t[r] - start) / 0.5e-6) + over * np.exp(-((t[r] - start - 3e-6) / 0.3e-6) ** 2)
    return v


def test_events_figures():
    t = grid(80e-6)
    found = b.events(t, events_wave(t), 0.5e-6, 4.5e-6, 19e-6, 29e-6, 39e-6, 42e-6, 56e-6, 66e-6)
    assert found["vout_v"] == pytest.approx(3.3, abs=1e-3)
    assert found["late_noclk_v"] == pytest.approx(0, abs=1e-9)
    assert found["late_overshoot_pct"] == pytest.approx(2.0, abs=0.03)
    assert 4 < found["late_wake_us"] < 5
    assert found["release_pct"] == pytest.approx(2.0, abs=0.03)
    assert found["return_pct"] == pytest.approx(1.0, abs=0.03)
    assert found["release_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["gap1_min_v"] == pytest.approx(2.7, abs=2e-3)
    assert found["gap2_min_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["gap1_peak_v"] == pytest.approx(3.3 - 0.6 * np.exp(-6) + 0.05, abs=1e-3)
    assert found["gap2_peak_v"] == pytest.approx(3.3 - 2.0 * np.exp(-6) + 0.02, abs=1e-3)
    # gap 1: the 50 mV bump 3 us after the restart is outside 33 mV until 3 + 0.3 sqrt(ln(50/33)) us;
    # gap 2: 2 V below at the restart, e^(-t/0.5us), inside 33 mV after 0.5 ln(2/0.033) us
    assert found["gap1_back_us"] == pytest.approx(3 + 0.3 * np.sqrt(np.log(0.05 / 0.033)), abs=0.08)
    assert found["gap2_back_us"] == pytest.approx(0.5 * np.log(2.0 / 0.033), abs=0.06)


def test_events_timeline_out_of_order_fails():
    t = grid(80e-6)
    with pytest.raises(m.MeasureError):
        b.events(t, events_wave(t), 0.5e-6, 4.5e-6, 29e-6, 19e-6, 39e-6, 42e-6, 56e-6, 66e-6)


def test_main_fails_without_its_files(tmp_path):
    result = subprocess.run([sys.executable, POST, "wake", str(tmp_path), "--pd-fall", "0.5e-6",
                             "--pd-rise", "16e-6", "--pd-fall2", "17e-6"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_main_fails_without_its_times(tmp_path):
    result = subprocess.run([sys.executable, POST, "events", str(tmp_path), "--stop1", "3e-6"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_an_unsettled_wake_up_leaves_out_every_figure_judged_by_its_regulated_value():
    # VOUT that never settles (a 3.45-3.6 V saw-tooth after the first wake-up): wake_us can't be
    # decided inside its 15.5 us window, and the saw-tooth's mean is no regulated value, so the
    # overshoots, judged against it, are left out too (a 1.8% "overshoot" of the second wake-up
    # over that mean would read as met)
    t = grid(31e-6)
    v = wake_wave(t, 0.5e-6, 16e-6, 17e-6, 0.0, 1.5)
    first = (t > 3e-6) & (t < 16e-6)
    v[first] += 0.15 + 0.15 * (((t[first] - 3e-6) / 3e-6) % 1)
    found = b.wake(t, v, 0.5e-6, 16e-6, 17e-6)
    left = [w.split(":")[0] for w in found[b.UNDECIDED]]
    assert set(left) == {"wake_us", "rewake_us", "vout_v", "wake_overshoot_pct", "rewake_overshoot_pct"}
    assert set(found) == {b.UNDECIDED}


def test_main_prints_what_it_can_and_says_what_it_left_out(tmp_path):
    t = grid(31e-6, 2e-9)
    v = wake_wave(t, 0.5e-6, 16e-6, 17e-6, 0.0, 1.5)
    first = (t > 3e-6) & (t < 16e-6)
    v[first] += 0.15 + 0.15 * (((t[first] - 3e-6) / 3e-6) % 1)
    np.savetxt(tmp_path / "bounded.dat", np.column_stack((t, v)))
    nodes = np.column_stack([c for _ in soa.NODES for c in (t, np.full_like(t, 1.0))])
    np.savetxt(tmp_path / "soa.dat", nodes)
    result = subprocess.run([sys.executable, POST, "wake", str(tmp_path), "--pd-fall", "0.5e-6",
                             "--pd-rise", "16e-6", "--pd-fall2", "17e-6"], capture_output=True, text=True)
    assert result.returncode == 0
    printed = {line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line}
    assert printed == {"soa_1v8_v", "soa_5v_v"}
    assert "soa_1v8_v = 1\n" in result.stdout
    assert "left out, wake_us" in result.stderr


def test_wake_with_a_load_ends_at_pd_rise_and_gives_the_first_wake_up_only():
    t = grid(16e-6)
    v = wake_wave(t, 0.5e-6, 16e-6, 17e-6, 2.5, 0.0)
    found = b.wake(t, v, 0.5e-6, 16e-6, 17e-6)
    assert found["wake_overshoot_pct"] == pytest.approx(2.5, abs=0.03)
    assert "rewake_overshoot_pct" not in found and "rewake_us" not in found


def test_wake_record_cut_short_fails():
    t = grid(19e-6)
    v = wake_wave(t, 0.5e-6, 16e-6, 17e-6, 2.5, 0.0)
    with pytest.raises(m.MeasureError):
        b.wake(t, v, 0.5e-6, 16e-6, 17e-6)


def test_events_unsettled_before_the_load_step_leaves_out_what_is_judged_by_it():
    t = grid(80e-6)
    v = events_wave(t)
    late = (t > 10e-6) & (t < 19e-6)
    v[late] += 0.3 * (((t[late] - 10e-6) / 3e-6) % 1)  # still saw-toothing when the load steps
    found = b.events(t, v, 0.5e-6, 4.5e-6, 19e-6, 29e-6, 39e-6, 42e-6, 56e-6, 66e-6)
    left = {w.split(":")[0] for w in found[b.UNDECIDED]}
    assert {"late_wake_us", "late_overshoot_pct", "release_pct", "return_pct", "gap1_back_us"} <= left
    assert "release_pct" not in found and "gap1_back_us" not in found
    # the clock gaps' peaks are absolute, and the second gap has its own settled regulation
    assert found["gap1_peak_v"] == pytest.approx(3.3 - 0.6 * np.exp(-6) + 0.05, abs=1e-3)
    assert "gap2_back_us" in found


def test_a_wake_up_that_settles_off_its_band_is_no_regulation():
    # VOUT settled at 0.13 V (the pump never started): its vout_v is printed, so that the row on it
    # fails, and nothing is judged against it
    t = grid(16e-6)
    v = np.where(t > 0.5e-6, 0.13, 0.0)
    found = b.wake(t, v, 0.5e-6, 16e-6, 17e-6)
    assert found["vout_v"] == pytest.approx(0.13, abs=1e-3)
    assert "wake_overshoot_pct" not in found and "wake_us" not in found
    assert b.in_band(3.30) and b.in_band(3.33) and not b.in_band(3.34) and not b.in_band(3.26)
