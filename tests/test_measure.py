"""Tests of the waveform measurements (benches/post/measure.py) and of the top bench's post script."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import measure as m  # noqa: E402
import top  # noqa: E402

T = 50e-9  # the clock period


def sampled(f, stop, step=0.5e-9):
    t = np.arange(0, stop + step / 2, step)
    return t, f(t)


def test_cycle_average_of_a_triangle_is_its_mean():
    # a 0..2 V triangle at the clock period averages to 1.0 V: not 2 (peak) and not 0.5
    t, v = sampled(lambda t: 2 * np.abs(((t / T) % 1) * 2 - 1), 20 * T)
    ends, means = m.cycle_average(t, v, T, 0, 20 * T)
    assert len(means) == 20
    assert np.allclose(means, 1.0, atol=1e-3)
    assert np.allclose(ends, T * np.arange(1, 21))


def test_cycle_average_removes_ripple_but_keeps_a_ramp():
    t, v = sampled(lambda t: 3.3 + 1e5 * t + 0.01 * np.sin(2 * np.pi * t / T), 40 * T)
    ends, means = m.cycle_average(t, v, T, 0, 40 * T)
    # each mean is the ramp at the middle of its period
    assert np.allclose(means, 3.3 + 1e5 * (ends - T / 2), atol=2e-5)


def test_settling_time_of_an_exponential():
    tau = 1e-6
    t, v = sampled(lambda t: 3.3 * (1 - np.exp(-t / tau)), 12e-6, 2e-9)
    ends, means = m.cycle_average(t, v, T, 0, 12e-6)
    got = m.settling_time(ends, means, 0.0, 3.3, 0.01)
    # 1 % is reached at tau*ln(100) = 4.605 us; one period of quantisation (and the average lags half of one)
    assert 4.6e-6 - 1e-9 <= got <= 4.605e-6 + 2 * T


def test_settling_time_counts_a_late_excursion():
    t, v = sampled(lambda t: np.where((t > 6e-6) & (t < 7e-6), 3.5, 3.3), 10e-6, 2e-9)
    ends, means = m.cycle_average(t, v, T, 0, 10e-6)
    assert abs(m.settling_time(ends, means, 1e-6, 3.3, 0.01) - 6e-6) <= 2 * T


def test_settling_time_fails_if_never_settled():
    t, v = sampled(lambda t: 3.0 * t / 10e-6, 10e-6, 2e-9)  # still rising, 10 % short, at the end
    ends, means = m.cycle_average(t, v, T, 0, 10e-6)
    with pytest.raises(m.MeasureError):
        m.settling_time(ends, means, 0.0, 3.3, 0.01)


def second_order(t, zeta, wn, t0, size):
    s = np.clip(t - t0, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * s) * (np.cos(wd * s) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * s))
    return size * np.where(t >= t0, y, 0.0)


@pytest.mark.parametrize("size", [+0.033, -0.033])  # a rising and a falling step give the same overshoot
def test_step_overshoot_of_a_second_order_step(size):
    zeta, wn = 0.5, 2 * np.pi * 300e3
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))  # 16.3 %
    t, v = sampled(lambda t: 3.3 + second_order(t, zeta, wn, 2e-6, size), 20e-6, 1e-9)
    ends, means = m.cycle_average(t, v, T, 0, 20e-6)
    got = m.step_overshoot_pct(ends, means, 2e-6, 20e-6, 3.3, 3.3 + size)
    assert abs(got - expected) < 0.5


def test_step_overshoot_without_overshoot_is_negative():
    t, v = sampled(lambda t: 3.3 + 0.033 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)) * (t > 1e-6), 8e-6, 1e-9)
    ends, means = m.cycle_average(t, v, T, 0, 8e-6)
    assert m.step_overshoot_pct(ends, means, 1e-6, 8e-6, 3.3, 3.333) < 0


@pytest.mark.parametrize("order", [(3.40, 3.35), (3.35, 3.40)])  # the larger peak first, and second
def test_excess_takes_the_highest_peak_in_either_order(order):
    first, second = order
    f = lambda t: np.where((t > 1e-6) & (t < 1.5e-6), first, np.where((t > 3e-6) & (t < 3.5e-6), second, 3.3))
    t, v = sampled(f, 6e-6, 1e-9)
    ends, means = m.cycle_average(t, v, T, 0, 6e-6)
    assert abs(m.excess_pct(ends, means, 0, 6e-6, 3.3) - 100 * 0.10 / 3.3) < 0.01


def test_peak_to_peak_is_twice_the_amplitude():
    t, v = sampled(lambda t: 3.3 + 0.005 * np.sin(2 * np.pi * t / T), 10 * T, 0.1e-9)
    assert abs(m.peak_to_peak(t, v, 2 * T, 8 * T) - 0.010) < 1e-5


def test_average_and_first_crossing():
    t, v = sampled(lambda t: 3.3 - 1e6 * t, 3e-6, 1e-9)
    assert abs(m.average(t, v, 0, 2e-6) - 2.3) < 1e-9
    assert abs(m.first_crossing(t, v, 1.3, 0, falling=True) - 2.0e-6) < 1e-9
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, v, 1.3, 0, falling=False)  # a rising crossing is not a falling one


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0, 4.0])),  # time not rising
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([1.0, np.nan, 3.0, 4.0])),  # not a number
    (np.array([0.0, 1.0]), np.array([1.0, 2.0])),  # too short
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(m.MeasureError):
        m.average(*bad, 0.0, 1.0)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(HERE, "cases", "garbled_wrdata.txt"), ["vout", "isup"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "absent.dat"), ["vout", "isup"])
    with pytest.raises(m.MeasureError):  # one vector where two are expected
        m.read_wrdata(os.path.join(HERE, "cases", "one_vector_wrdata.txt"), ["vout", "isup"])


def synthetic_wake(path):
    """A top.dat with known figures: wake as 1-exp(-t/1us) from 1 us to 3.3 V, 10 mV ripple from
    10 us, 0.5 mA, a 33 mV step at 16 us with 16.3 % overshoot, to 26 us."""
    t = np.arange(0, 26e-6 + 0.25e-9, 0.5e-9)
    v = np.where(t > 1e-6, 3.3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)), 0.0)
    v = v + second_order(t, 0.5, 2 * np.pi * 300e3, 16e-6, 0.033)
    v = v + np.where(t > 10e-6, 0.005 * np.sin(2 * np.pi * t / T), 0)
    i = np.full_like(t, -0.5e-3)
    np.savetxt(path, np.column_stack([t, v, t, i]))


def synthetic_rewake(path, second=None):
    """A top.dat for top_pd: regulated at 3.333 V from 1 us, PD at 15 us pulls VOUT to 0 V linearly
    in 1 us (0.1 V reached 0.97 us after PD rose), PD falls at 17 us and VOUT wakes as
    1-exp(-t/1us), to 32 us; `second` replaces the wake-up after 17 us."""
    t = np.arange(0, 32e-6 + 0.25e-9, 0.5e-9)
    v = np.where(t > 1e-6, 3.333 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)), 0.0)
    v = np.where(t >= 15e-6, 3.333 * np.clip(1 - (t - 15e-6) / 1e-6, 0, 1), v)
    wake = 3.333 * (1 - np.exp(-np.clip(t - 17e-6, 0, None) / 1e-6)) if second is None else second(t)
    v = np.where(t >= 17e-6, wake, v)
    v = v + np.where(t > 8e-6, 0.005 * np.sin(2 * np.pi * t / T), 0)
    i = np.full_like(t, -0.5e-3)
    np.savetxt(path, np.column_stack([t, v, t, i]))


def test_wake_post_script_known_answers(tmp_path):
    synthetic_wake(tmp_path / "top.dat")
    got = top.wake_figures(str(tmp_path / "top.dat"), 1e-6, 16e-6)
    assert abs(got["vout_v"] - 3.3) < 1e-3
    assert abs(got["ripple_mv"] - 10.0) < 0.2
    assert abs(got["idd_ma"] - 0.5) < 1e-6
    assert 4.5 < got["wake_us"] < 4.8  # tau ln(100) = 4.6 us after PD falls
    assert got["wake_overshoot_pct"] < 0.2
    assert abs(got["vout_step_mv"] - 33.0) < 0.5
    assert abs(got["step_overshoot_pct"] - 16.3) < 1.0
    # the second-order step last leaves the 10% band 2.50 us after the step, just after its first
    # peak; cycle averages lag half a period and are stamped a period late at most
    assert 2.45 < got["step_settle_us"] < 2.65


def test_rewake_post_script_known_answers(tmp_path):
    synthetic_rewake(tmp_path / "top.dat")
    got = top.rewake_figures(str(tmp_path / "top.dat"), 1e-6, 15e-6, 17e-6)
    assert abs(got["vout_before_pd_v"] - 3.333) < 1e-3
    assert abs(got["pd_fall_us"] - (1 - 0.1 / 3.333)) < 0.01
    assert abs(got["vout_pd_mv"]) < 1e-6
    assert 4.5 < got["rewake_us"] < 4.8
    assert got["rewake_overshoot_pct"] < 0.2


def test_rewake_against_the_regulated_value(tmp_path):
    # the second wake-up rises in 2 us to 5% over 3.333 V and decays with 8 us, still 0.5% over at
    # the end of the record: its overshoot is 5% of the regulated value before PD rose (a final
    # taken from the record's last average would give 4.4%), and it enters the 1% band
    # 2 us + 8 us ln 5 = 14.9 us after PD falls; the record runs to 17 + 15.5 us
    def second(t):
        rise = 3.333 * 1.05 * np.clip((t - 17e-6) / 2e-6, 0, 1)
        decay = 3.333 * (1 + 0.05 * np.exp(-(t - 19e-6) / 8e-6))
        return np.where(t < 19e-6, rise, decay)
    synthetic_rewake(tmp_path / "top.dat", second)
    data = np.loadtxt(tmp_path / "top.dat")
    t = np.arange(data[-1, 0] + 0.5e-9, 32.5e-6 + 0.25e-9, 0.5e-9)  # extend to 32.5 us
    v = second(t) + 0.005 * np.sin(2 * np.pi * t / T)
    data = np.vstack([data, np.column_stack([t, v, t, np.full_like(t, -0.5e-3)])])
    np.savetxt(tmp_path / "top.dat", data)
    got = top.rewake_figures(str(tmp_path / "top.dat"), 1e-6, 15e-6, 17e-6)
    assert abs(got["rewake_overshoot_pct"] - 5.0) < 0.2
    assert abs(got["rewake_us"] - 14.9) < 0.2


@pytest.mark.parametrize("args", [
    ["wake", "--pd-fall", "1e-6", "--step", "16e-6"],
    ["rewake", "--pd-fall", "1e-6", "--pd-rise", "15e-6", "--pd-fall2", "17e-6"],
])
def test_post_script_fails_on_a_short_record(tmp_path, args):
    t = np.arange(0, 12e-6, 1e-9)
    np.savetxt(tmp_path / "top.dat", np.column_stack([t, 3.3 + 0 * t, t, -1e-3 + 0 * t]))
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "top.py"), args[0],
                           str(tmp_path)] + args[1:], capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


def test_post_script_fails_without_its_times(tmp_path):
    synthetic_wake(tmp_path / "top.dat")
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "top.py"), "rewake",
                           str(tmp_path), "--pd-fall", "1e-6"], capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


def test_wake_step_measured_from_just_before_it(tmp_path):
    # VOUT drifts from 3.300 V to 3.304 V over the 4 us before the step at 19 us, then steps by
    # 33 mV with a 0.5 us first-order rise: the step is read from the last 1 us before it
    # (3.3035 V), so 33.5 mV; the 4 us regulation window's mean (3.302 V) would give 35 mV
    t = np.arange(0, 26e-6 + 0.25e-9, 0.5e-9)
    v = np.where(t > 1e-6, 3.3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)), 0.0)
    v = v + np.where(t > 15e-6, 0.004 * np.clip((t - 15e-6) / 4e-6, 0, 1), 0.0)
    v = v + np.where(t > 19e-6, 0.033 * (1 - np.exp(-np.clip(t - 19e-6, 0, None) / 0.5e-6)), 0.0)
    np.savetxt(tmp_path / "top.dat", np.column_stack([t, v, t, np.full_like(t, -0.5e-3)]))
    got = top.wake_figures(str(tmp_path / "top.dat"), 1e-6, 19e-6)
    assert abs(got["vout_step_mv"] - 33.5) < 0.2
    assert got["step_overshoot_pct"] < 0.01  # a first-order rise never passes its final value
    assert abs(got["vout_v"] - 3.302) < 2e-4
