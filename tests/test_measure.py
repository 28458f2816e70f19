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


def synthetic_top(path):
    """A top.dat with known figures: wake as 1-exp(-t/1us) from 1 us to 3.3 V, 10 mV ripple, 0.5 mA,
    a 33 mV step at 25 us with 16.3 % overshoot, a fall to 0 V in 1 us after 35 us, a second wake at 40 us."""
    t = np.arange(0, 60e-6 + 0.25e-9, 0.5e-9)
    tau = 1e-6
    v = np.where(t > 1e-6, 3.3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau)), 0.0)
    v = v + second_order(t, 0.5, 2 * np.pi * 300e3, 25e-6, 0.033)
    fall = np.clip(1 - (t - 35e-6) / 1e-6, 0, 1) * (3.333 * (1 - 0 * t))
    v = np.where(t >= 35e-6, fall, v)
    v = np.where(t >= 40e-6, 3.333 * (1 - np.exp(-(t - 40e-6) / tau)), v)
    v = v + np.where(t > 20e-6, 0.005 * np.sin(2 * np.pi * t / T), 0)
    i = np.full_like(t, -0.5e-3)
    np.savetxt(path, np.column_stack([t, v, t, i]))


def test_top_post_script_known_answers(tmp_path):
    synthetic_top(tmp_path / "top.dat")
    got = top.figures(str(tmp_path / "top.dat"), 1e-6, 25e-6, 35e-6, 40e-6)
    assert abs(got["vout_v"] - 3.3) < 1e-3
    assert abs(got["ripple_mv"] - 10.0) < 0.2
    assert abs(got["idd_ma"] - 0.5) < 1e-6
    assert 4.5 < got["wake_us"] < 4.8  # tau ln(100) = 4.6 us after PD falls
    assert got["wake_overshoot_pct"] < 0.2
    assert abs(got["step_overshoot_pct"] - 16.3) < 1.0
    assert abs(got["pd_fall_us"] - (1 - 0.1 / 3.333)) < 0.01
    assert 4.5 < got["rewake_us"] < 4.8


def test_top_post_script_rewake_against_the_regulated_value(tmp_path):
    # the second wake-up rises in 2 us to 5% over 3.333 V and decays with 8 us, still 0.5% over at
    # the end of the record: its overshoot is 5% of the regulated value before PD rose (a final
    # taken from the record's last average would give 4.4%), and it enters the 1% band
    # 2 us + 8 us ln 5 = 14.9 us after PD falls
    synthetic_top(tmp_path / "top.dat")
    data = np.loadtxt(tmp_path / "top.dat")
    t = data[:, 0]
    rise = 3.333 * 1.05 * np.clip((t - 40e-6) / 2e-6, 0, 1)
    decay = 3.333 * (1 + 0.05 * np.exp(-(t - 42e-6) / 8e-6))
    second = np.where(t < 42e-6, rise, decay) + 0.005 * np.sin(2 * np.pi * t / T)
    data[:, 1] = np.where(t >= 40e-6, second, data[:, 1])
    np.savetxt(tmp_path / "top.dat", data)
    got = top.figures(str(tmp_path / "top.dat"), 1e-6, 25e-6, 35e-6, 40e-6)
    assert abs(got["rewake_overshoot_pct"] - 5.0) < 0.2
    assert abs(got["rewake_us"] - 14.9) < 0.2


def test_top_post_script_fails_on_a_short_record(tmp_path):
    t = np.arange(0, 30e-6, 1e-9)
    np.savetxt(tmp_path / "top.dat", np.column_stack([t, 3.3 + 0 * t, t, -1e-3 + 0 * t]))
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "top.py"), str(tmp_path),
                           "--pd-fall", "1e-6", "--step", "25e-6", "--pd-rise", "35e-6", "--pd-fall2", "40e-6"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
