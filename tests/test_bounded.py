"""Tests of the bounded-VOUT benches' measurements (benches/post/bounded.py) and of the safe
operating area's (benches/post/soa.py)."""

import os
import subprocess
import sys

import tomllib

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import bounded as b  # noqa: E402
import measure as m  # noqa: E402
import soa  # noqa: E402

T = 50e-9
POST = os.path.join(HERE, "..", "benches", "post", "bounded.py")
CONFIG = os.path.join(HERE, "..", "signoff", "kragen_pump.toml")
WAKE = (0.5e-6, 16e-6, 17e-6)
EVENTS = (0.5e-6, 4.5e-6, 19e-6, 29e-6, 39e-6, 42e-6, 56e-6, 66e-6)


def grid(stop, step=1e-9):
    return np.linspace(0, stop, round(stop / step) + 1)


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


# --- helpers ----------------------------------------------------------------------------------

def gauss(t, at, width):
    return np.exp(-((t - at) / width) ** 2)


def rows_on(figure):
    with open(CONFIG, "rb") as f:
        rows = [row for row in tomllib.load(f)["spec"] if row["figure"] == figure]
    assert rows, f"no row judges {figure}"
    return rows


def a_row_fails(figure, value):
    return any(value > row.get("max", np.inf) or value < row.get("min", -np.inf) for row in rows_on(figure))


def wake_wave(t, pd_fall, pd_rise, pd_fall2, over1, over2):
    """VOUT rising from 0 at each release with a 0.3 us time constant, a bump of the given size at 4 us."""
    v = np.zeros_like(t)
    for start, stop, over in ((pd_fall, pd_rise, over1), (pd_fall2, t[-1] + 1, over2)):
        s = (t >= start) & (t < stop + 0.5e-9)
        x = t[s] - start
        v[s] = 3.3 * (1 - np.exp(-x / 0.3e-6)) + 3.3 * over / 100 * np.exp(-((x - 4e-6) / 0.5e-6) ** 2)
    return v


def write_run(folder, t, vout, nodes=None):
    """bounded.dat and soa.dat as the decks write them (every node of soa.dat at 1 V but VOUT's and
    those given)."""
    np.savetxt(folder / "bounded.dat", np.column_stack((t, vout)))
    waves = {name: np.full_like(t, 1.0) for name in soa.NODES} | {"vout": vout} | (nodes or {})
    np.savetxt(folder / "soa.dat", np.column_stack([c for name in soa.NODES for c in (t, waves[name])]))


def run_post(what, folder, times):
    flags = {"wake": ("--pd-fall", "--pd-rise", "--pd-fall2"),
             "events": ("--pd-fall", "--clk-start", "--release", "--back", "--stop1", "--start1",
                        "--stop2", "--start2")}[what]
    argv = [sys.executable, POST, what, str(folder)] + [x for pair in zip(flags, map(str, times)) for x in pair]
    result = subprocess.run(argv, capture_output=True, text=True)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()
               if " = " in line and not line.startswith("*")}
    return result, printed


# --- settled values, settling, excursion, peak ------------------------------------------------

@pytest.mark.parametrize("start", [2.9, 3.7])
def test_a_settling_ramp_settles_at_its_value_and_time(start):
    # from start at 1 us in a straight line to 3.3 V at 6 us, then flat: a period's average is the
    # ramp at its middle, inside 33 mV from 6 - 5 x 33/400 = 5.5875 us; the periods (from 0.5 us)
    # centred at 5.575 and 5.625 us are 34 and 30 mV off, so it is in from the end 5.65 us on
    t = grid(16e-6)
    v = np.interp(t, [0, 1e-6, 6e-6, 16e-6], [start, start, 3.3, 3.3])
    ends, means = m.cycle_average(t, v, T, 0.5e-6, 16e-6)
    final, slope = b.settled_value(t, v, ends, means, 14e-6, 16e-6)
    assert final == pytest.approx(3.3, abs=1e-9)
    assert slope == pytest.approx(0, abs=1e-9)
    assert b.settle_within(ends, means, 1e-6, 16e-6, final, slope) == pytest.approx(4.65e-6, abs=1e-9)


def test_a_settling_ramp_through_wake():
    # 0 -> 3.3 V over 0.5-5.5 us: the period ending at 5.5 us is 16.5 mV off, the one before 49.5 mV
    t = grid(16e-6)
    v = np.interp(t, [0, 0.5e-6, 5.5e-6, 16e-6], [0, 0, 3.3, 3.3])
    found = b.wake(t, v, *WAKE)
    assert found["vout_v"] == pytest.approx(3.3, abs=1e-9)
    assert found["vout_slope_pct_per_us"] == pytest.approx(0, abs=1e-9)
    assert found["wake_us"] == pytest.approx(5.0, abs=1e-6)
    assert found["wake_overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert b.NOTES not in found


@pytest.mark.parametrize("rate", [0.02, -0.02, 0.2, -0.2])
def test_the_slope_of_a_drift(rate):
    # VOUT drifting at rate %/us of 3.3 V through the window: that slope, its sign kept
    t = grid(3e-6)
    v = 3.3 * (1 + rate / 100 * (t - 2e-6) / 1e-6)
    ends, means = m.cycle_average(t, v, T, 0, 3e-6)
    assert b.slope_pct_per_us(ends, means, 1e-6, 3e-6) == pytest.approx(rate, rel=1e-6)
    assert b.has_settled(ends, means, 3e-6, 3.3, rate) == (abs(rate) < 0.1)


@pytest.mark.parametrize("up, down", [(2.5, 1.5), (1.5, 2.5)])
def test_a_ring_overshoots_by_its_first_peak(up, down):
    # a wake-up that rings +up% then -down% about 3.3 V: the overshoot is up, and the dip is down
    t = grid(16e-6)
    v = wake_wave(t, *WAKE, 0, 0) + 3.3 / 100 * (up * gauss(t, 4.5e-6, 0.5e-6) - down * gauss(t, 6.5e-6, 0.5e-6))
    found = b.wake(t, v, *WAKE)
    assert found["wake_overshoot_pct"] == pytest.approx(up, abs=0.01)
    ends, means = m.cycle_average(t, v, T, 0.5e-6, 16e-6)
    assert b.excursion_pct(ends, means, 5.5e-6, 16e-6, 3.3, -1) == pytest.approx(down, abs=0.01)


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_saw_that_never_settles_gives_its_window_and_fails_its_row(sign):
    # after the wake-up a saw of 0.1 V every 4 us (rising or falling), through 3.275-3.325 V over
    # the settled window: its average is 3.300 V, in band, but it moves 25 mV/us (0.758%/us), so
    # the wake-up has not settled: wake_us is the window's 15.5 us (under light_wake's 20 us, so
    # light_wake_settled, on the slope, is the row that fails), and the overshoot is still judged
    # against 3.300 V (the saw's top period, 3.35 V less half a period of the ramp: 1.496%)
    t = grid(16e-6)
    v = wake_wave(t, *WAKE, 0, 0)
    saw = t >= 3e-6
    v[saw] = 3.3 + sign * (0.1 * (((t[saw] - 1e-6) / 4e-6) % 1) - 0.05)
    found = b.wake(t, v, *WAKE)
    assert found["vout_v"] == pytest.approx(3.3, abs=1e-6)
    assert found["vout_slope_pct_per_us"] == pytest.approx(sign * 100 * 0.025 / 3.3, rel=1e-4)
    assert found["wake_us"] == pytest.approx(15.5)
    assert found["wake_overshoot_pct"] == pytest.approx(100 * (0.05 - 25e-9 * 0.025e6) / 3.3, abs=1e-6)
    assert "wake_us" in found[b.NOTES][0]
    assert a_row_fails("wake.vout_slope_pct_per_us", found["vout_slope_pct_per_us"])
    assert not a_row_fails("wake.vout_v", found["vout_v"])


def test_excursion_up_and_down_have_their_signs():
    t = grid(10e-6)
    bump = 3.3 + 0.066 * gauss(t, 5e-6, 1e-6)  # +2% at 5 us
    ends, means = m.cycle_average(t, bump, T, 0, 10e-6)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, +1) == pytest.approx(2.0, abs=0.01)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, -1) == pytest.approx(0.0, abs=0.01)
    dip = 3.3 - 0.099 * gauss(t, 5e-6, 1e-6)  # -3%
    ends, means = m.cycle_average(t, dip, T, 0, 10e-6)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, -1) == pytest.approx(3.0, abs=0.01)
    assert b.excursion_pct(ends, means, 0, 10e-6, 3.3, +1) == pytest.approx(0.0, abs=0.01)


def test_raw_peak_sees_ripple_that_averages_hide():
    t = grid(2e-6, 0.1e-9)
    v = 3.3 + 0.01 * np.sin(2 * np.pi * t / T)
    assert b.raw_peak(t, v, 0, 2e-6) == pytest.approx(3.31, abs=1e-5)
    with pytest.raises(m.MeasureError):
        b.raw_peak(t, v, 3e-6, 4e-6)


# --- light-load ripple ------------------------------------------------------------------------

@pytest.mark.parametrize("inside, before", [(8e-3, 30e-3), (30e-3, 8e-3)])
@pytest.mark.parametrize("rising", [True, False])
def test_light_ripple_is_the_saw_inside_the_settled_window(inside, before, rising):
    # a saw of 50 samples a clock period (1 ns apart), 0 to 49/50 of its height: peak-to-peak
    # 0.98 x its height; the saw before 14 us is not in the window
    t = grid(16e-6)
    k = np.rint(t / 1e-9).astype(int) % 50
    saw = (k if rising else 49 - k) / 50
    v = 3.3 + np.where(t >= 14e-6 - 0.5e-9, inside, before) * saw
    v[t < 0.5e-6] = 0
    found = b.wake(t, v, *WAKE)
    assert found["light_ripple_mv"] == pytest.approx(0.98e3 * inside, abs=1e-6)
    assert found["vout_v"] == pytest.approx(3.3 + inside * 0.49, abs=1e-5)
    assert found["vout_slope_pct_per_us"] == pytest.approx(0, abs=1e-6)


def test_light_ripple_row_judges_it():
    (row,) = rows_on("wake.light_ripple_mv")
    assert row["max"] == 20 and row["unit"] == "mV" and row["at"] == {"iload": ["0", "5u"]}


# --- the sense's error ------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-12e-3, 7e-3), (7e-3, -12e-3), (12e-3, -7e-3), (-7e-3, 12e-3)])
def test_sense_error_of_a_known_offset(first, second):
    # FB 3/11 of VOUT (with 5 mV of ripple on VOUT) but for two offsets inside the release window
    # and a larger one after it: the largest inside, 12 mV, whatever its sign and order
    t = grid(40e-6)
    vout = 3.3 + 0.005 * np.sin(2 * np.pi * t / T)
    fb = 3 / 11 * vout
    fb[(t >= 20e-6) & (t < 24e-6)] += first
    fb[(t >= 24e-6) & (t < 28e-6)] += second
    fb[t >= 35e-6] -= 0.05
    assert b.sense_error_mv(t, vout, fb, 19e-6, 29.5e-6) == pytest.approx(12.0, abs=1e-9)
    # any column of soa.dat: kp_ovc's own sense the same way, beside FB
    waves = {"vout": vout, "fb": fb, "fbs": 3 / 11 * vout + 0.002}
    found = b.sense_errors(t, waves, 19e-6, 29.5e-6, (("fb", "release_fb_err_mv"), ("fbs", "release_fbs_err_mv")))
    assert found == pytest.approx({"release_fb_err_mv": 12.0, "release_fbs_err_mv": 2.0}, abs=1e-9)


def test_sense_error_fails_without_its_column_or_outside_the_record():
    t = grid(40e-6)
    vout = np.full_like(t, 3.3)
    with pytest.raises(m.MeasureError):
        b.sense_errors(t, {"vout": vout}, 19e-6, 29.5e-6)
    with pytest.raises(m.MeasureError):
        b.sense_error_mv(t, vout, 3 / 11 * vout, 39e-6, 41e-6)
    with pytest.raises(m.MeasureError):
        b.sense_error_mv(t, vout, (3 / 11 * vout)[:-1], 19e-6, 29.5e-6)


# --- the benches' figures on known waveforms ----------------------------------------------------

def test_wake_figures_in_both_orders():
    t = grid(31e-6)
    for o1, o2 in ((2.5, 1.5), (1.5, 2.5)):
        v = wake_wave(t, *WAKE, o1, o2)
        found = b.wake(t, v, *WAKE)
        assert found["wake_overshoot_pct"] == pytest.approx(o1, abs=0.03)
        assert found["rewake_overshoot_pct"] == pytest.approx(o2, abs=0.03)
        assert found["vout_v"] == pytest.approx(3.3, abs=1e-3)
        assert 4e-6 < found["wake_us"] * 1e-6 < 6e-6
        assert 4e-6 < found["rewake_us"] * 1e-6 < 6e-6
        assert found["vout_slope_pct_per_us"] == pytest.approx(0, abs=1e-3)
        assert found["light_ripple_mv"] == pytest.approx(0, abs=1e-3)


def test_an_unsettled_second_wake_up_gives_its_window():
    # the second wake-up still falling 10 mV/us at the end (judged against the first's 3.3 V)
    t = grid(31e-6)
    v = wake_wave(t, *WAKE, 0, 0)
    tail = t >= 25e-6
    v[tail] = 3.3 - 0.01e6 * (t[tail] - 25e-6)
    found = b.wake(t, v, *WAKE)
    assert found["rewake_end_slope_pct_per_us"] == pytest.approx(-100 * 0.01 / 3.25, rel=1e-6)
    assert found["rewake_us"] == pytest.approx(14.0)
    assert found["wake_us"] < 6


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
    found = b.events(t, events_wave(t), *EVENTS)
    assert found["vout_v"] == pytest.approx(3.3, abs=1e-3)
    assert found["vout_slope_pct_per_us"] == pytest.approx(0, abs=1e-3)
    assert found["late_noclk_v"] == pytest.approx(0, abs=1e-9)
    assert found["late_overshoot_pct"] == pytest.approx(2.0, abs=0.03)
    assert 4 < found["late_wake_us"] < 5
    assert found["release_pct"] == pytest.approx(2.0, abs=0.03)
    assert found["return_pct"] == pytest.approx(1.0, abs=0.03)
    assert found["release_drift_mv"] == pytest.approx(0, abs=1e-6)
    # the release: +66 mV (t/1us) e^(1-t/1us), inside 33 mV from 2.678 us (x e^(1-x) = 0.5): the
    # period centred at 2.675 us is 33.07 mV off, the next one, ending at 2.75 us, is in
    assert found["release_back_us"] == pytest.approx(2.75, abs=1e-6)
    assert found["gap1_ref_v"] == pytest.approx(3.3, abs=1e-4)  # the return's tail: 66 uV
    assert found["gap1_ref_slope_pct_per_us"] == pytest.approx(0, abs=0.01)
    assert found["gap2_ref_v"] == pytest.approx(3.3, abs=1e-6)
    assert found["gap2_end_slope_pct_per_us"] == pytest.approx(0, abs=1e-6)
    assert found["gap1_min_v"] == pytest.approx(2.7, abs=2e-3)
    assert found["gap2_min_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["gap1_peak_v"] == pytest.approx(3.3 - 0.6 * np.exp(-6) + 0.05, abs=1e-3)
    assert found["gap2_peak_v"] == pytest.approx(3.3 - 2.0 * np.exp(-6) + 0.02, abs=1e-3)
    # gap 1: the 50 mV bump 3 us after the restart is outside 33 mV until 3 + 0.3 sqrt(ln(50/33)) us;
    # gap 2: 2 V below at the restart, e^(-t/0.5us), inside 33 mV after 0.5 ln(2/0.033) us
    assert found["gap1_back_us"] == pytest.approx(3 + 0.3 * np.sqrt(np.log(0.05 / 0.033)), abs=0.08)
    assert found["gap2_back_us"] == pytest.approx(0.5 * np.log(2.0 / 0.033), abs=0.06)
    assert b.NOTES not in found


def test_events_timeline_out_of_order_fails():
    t = grid(80e-6)
    with pytest.raises(m.MeasureError):
        b.events(t, events_wave(t), 0.5e-6, 4.5e-6, 29e-6, 19e-6, 39e-6, 42e-6, 56e-6, 66e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_events_unsettled_before_the_load_step_prints_every_figure(sign):
    # a saw of 0.1 V every 3 us (rising or falling) from 10 us to the load step, half-way up at
    # 18 us: the late wake-up has not settled (its window, 14.5 us), and the load steps are judged
    # against the average of 18-19 us, 3.3 V +- 2/3 of 0.1 V, moving 33 mV/us
    t = grid(80e-6)
    v = events_wave(t)
    late = (t > 10e-6) & (t < 19e-6 + 0.5e-9)
    v[late] += sign * 0.1 * (((t[late] - 10.5e-6) / 3e-6) % 1)
    found = b.events(t, v, *EVENTS)
    ref = 3.3 + sign * 0.1 * 2 / 3
    assert found["vout_v"] == pytest.approx(ref, abs=1e-4)
    assert found["vout_slope_pct_per_us"] == pytest.approx(sign * 100 * 0.1 / 3e-6 * 1e-6 / ref, rel=1e-6)
    assert found["late_wake_us"] == pytest.approx(14.5)
    assert found["release_pct"] == pytest.approx(100 * (3.3 + 0.066 - ref) / ref, abs=0.03)
    assert {"late_overshoot_pct", "return_pct", "release_back_us", "return_back_us", "gap1_back_us"} <= set(found)
    assert [n.split(":")[0] for n in found[b.NOTES]][0] == "late_wake_us"
    # the clock gaps' peaks are absolute, and the second gap has its own settled regulation
    assert found["gap1_peak_v"] == pytest.approx(3.3 - 0.6 * np.exp(-6) + 0.05, abs=1e-3)
    assert found["gap2_back_us"] == pytest.approx(0.5 * np.log(2.0 / 0.033), abs=0.06)


def test_a_wake_up_that_settles_off_its_band_prints_it():
    # VOUT settled at 0.13 V (the pump never started): every figure printed, and vout_v's row fails
    t = grid(16e-6)
    v = np.where(t > 0.5e-6, 0.13, 0.0)
    found = b.wake(t, v, *WAKE)
    assert found["vout_v"] == pytest.approx(0.13, abs=1e-3)
    assert a_row_fails("wake.vout_v", found["vout_v"])
    assert {"wake_overshoot_pct", "wake_us", "light_ripple_mv", "vout_slope_pct_per_us"} <= set(found)


def test_wake_with_a_load_ends_at_pd_rise_and_gives_the_first_wake_up_only():
    t = grid(16e-6)
    v = wake_wave(t, *WAKE, 2.5, 0.0)
    found = b.wake(t, v, *WAKE)
    assert found["wake_overshoot_pct"] == pytest.approx(2.5, abs=0.03)
    assert "rewake_overshoot_pct" not in found and "rewake_us" not in found


def test_wake_record_cut_short_fails():
    t = grid(19e-6)
    v = wake_wave(t, *WAKE, 2.5, 0.0)
    with pytest.raises(m.MeasureError):
        b.wake(t, v, *WAKE)


# --- the script: its files, and every figure that a row names -------------------------------------

def test_main_prints_every_figure_that_a_row_names(tmp_path):
    with open(CONFIG, "rb") as f:
        named = {row["figure"] for row in tomllib.load(f)["spec"]}
    t = grid(31e-6, 10e-9)
    (tmp_path / "w").mkdir()
    write_run(tmp_path / "w", t, wake_wave(t, *WAKE, 1.0, 1.0))
    result, printed = run_post("wake", tmp_path / "w", WAKE)
    assert result.returncode == 0, result.stderr
    assert {f"wake.{name}" for name in printed} >= {n for n in named if n.startswith("wake.")}
    t = grid(80e-6, 10e-9)
    v = events_wave(t)
    (tmp_path / "e").mkdir()
    write_run(tmp_path / "e", t, v, {"fb": 3 / 11 * v - 0.015 * (t > 19e-6)})
    result, printed = run_post("events", tmp_path / "e", EVENTS)
    assert result.returncode == 0, result.stderr
    assert {f"events.{name}" for name in printed} >= {n for n in named if n.startswith("events.")}
    assert printed["release_fb_err_mv"] == pytest.approx(15.0, abs=1e-3)


def test_main_prints_an_unsettled_wake_up_with_a_note(tmp_path):
    t = grid(16e-6, 2e-9)
    v = wake_wave(t, *WAKE, 0, 0)
    saw = t >= 3e-6
    v[saw] = 3.3 + 0.1 * (((t[saw] - 1e-6) / 4e-6) % 1) - 0.05
    write_run(tmp_path, t, v)
    result, printed = run_post("wake", tmp_path, WAKE)
    assert result.returncode == 0
    assert printed["wake_us"] == pytest.approx(15.5)
    assert printed["soa_5v_v"] == pytest.approx(3.35, abs=1e-3)
    assert "wake_us: not settled" in result.stderr


@pytest.mark.parametrize("what, times", [("wake", WAKE), ("events", EVENTS)])
@pytest.mark.parametrize("spoil", ["no bounded.dat", "no soa.dat", "garbled bounded.dat", "garbled soa.dat",
                                   "soa.dat short of a column", "a NaN in VOUT"])
def test_main_fails_on_a_missing_or_garbled_file(tmp_path, what, times, spoil):
    t = grid(31e-6 if what == "wake" else 80e-6, 20e-9)
    v = wake_wave(t, *WAKE, 1.0, 1.0) if what == "wake" else events_wave(t)
    write_run(tmp_path, t, v)
    bounded, soa_dat = tmp_path / "bounded.dat", tmp_path / "soa.dat"
    if spoil == "no bounded.dat":
        bounded.unlink()
    elif spoil == "no soa.dat":
        soa_dat.unlink()
    elif spoil == "garbled bounded.dat":
        lines = bounded.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        bounded.write_text("\n".join(lines) + "\n")
    elif spoil == "garbled soa.dat":
        soa_dat.write_text(soa_dat.read_text()[: len(soa_dat.read_text()) // 2 - 7])
    elif spoil == "soa.dat short of a column":
        data = np.loadtxt(soa_dat)
        np.savetxt(soa_dat, data[:, :-2])
    else:
        data = np.loadtxt(bounded)
        data[len(data) // 2, 1] = np.nan
        np.savetxt(bounded, data)
    result, printed = run_post(what, tmp_path, times)
    assert result.returncode != 0
    assert not printed


def test_main_fails_without_its_times(tmp_path):
    result = subprocess.run([sys.executable, POST, "events", str(tmp_path), "--stop1", "3e-6"],
                            capture_output=True, text=True)
    assert result.returncode != 0
