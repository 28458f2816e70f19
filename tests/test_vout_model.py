"""Known answers of the VOUT model's equations (model/vout.py) and of its parsers (model/blocks.py,
model/bench.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import bench  # noqa: E402
import vout  # noqa: E402
from vout import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# --- VOUT at DC ------------------------------------------------------------------------------

def test_pure_offset_of_1_mv_gives_11_3_mv_at_vout():
    moved = vout.vout_dc(0.9, 1e-3, 3 / 11) - vout.vout_dc(0.9, 0.0, 3 / 11)
    assert moved == pytest.approx(11e-3 / 3, rel=1e-9)


def test_negative_offset_moves_vout_down():
    assert vout.vout_dc(0.9, -1e-3, 3 / 11) < 3.3


def test_divider_unit_one_percent_high():
    # 11 units, 8 over 3: a top unit 1% high lowers beta to 3/11.01 and raises VOUT by 0.01/11
    top = vout.vout_dc(0.9, 0.0, 3 / 11.01)
    assert top == pytest.approx(3.3 * 11.01 / 11, rel=1e-12)
    assert 100 * (top - 3.3) / 3.3 == pytest.approx(0.0909, abs=1e-3)
    # a bottom unit 1% high raises beta to 3.01/11.01: VOUT falls by 0.0608%
    bottom = vout.vout_dc(0.9, 0.0, 3.01 / 11.01)
    assert 100 * (bottom - 3.3) / 3.3 == pytest.approx(-0.2415, abs=1e-3)


def test_divider_ratio_must_be_positive():
    with pytest.raises(ModelError):
        vout.vout_dc(0.9, 0.0, 0.0)
    with pytest.raises(ModelError):
        vout.vout_dc(0.9, 0.0, float("nan"))


def test_error_figure_is_abs_mean_plus_three_sigma():
    # samples 3.3033 +- 3.3 mV (even count): mean error +0.1%, sigma of two values in percent
    v = np.array([3.3033 - 0.0033, 3.3033 + 0.0033] * 50)
    sigma = np.std(100 * (v - 3.3) / 3.3, ddof=1)
    assert vout.error_figure_pct(v) == pytest.approx(0.1 + 3 * sigma, rel=1e-9)
    # the same spread below 3.30 V gives the same figure: |mean|
    w = 6.6 - v
    assert vout.error_figure_pct(w) == pytest.approx(vout.error_figure_pct(v), rel=1e-9)


def test_error_figure_rejects_garbled_samples():
    with pytest.raises(ModelError):
        vout.error_figure_pct([3.3, float("nan"), 3.31])
    with pytest.raises(ModelError):
        vout.error_figure_pct([3.3])


def test_spread_needs_ten_finite_samples():
    with pytest.raises(ModelError):
        vout.spread([1e-3] * 9, "x")
    with pytest.raises(ModelError):
        vout.spread([1e-3] * 20 + [float("inf")], "x")
    mean, sigma = vout.spread(np.arange(10.0), "x")
    assert mean == 4.5 and sigma == pytest.approx(np.std(np.arange(10.0), ddof=1))


def test_monte_carlo_terms():
    mc = vout.monte_carlo(0.0, 1e-3, 3 / 11, 0.0, np.zeros(10), count=2000, seed=3)
    # an offset sigma of 1 mV is 11/3 mV at VOUT (2000 samples: within 5%)
    assert np.std(mc["vout"], ddof=1) == pytest.approx(11e-3 / 3, rel=0.05)
    assert np.all(mc["divider"] == 0) and np.all(mc["ripple"] == 0)
    mc2 = vout.monte_carlo(0.0, 0.0, 3 / 11, 1e-3, np.zeros(10), count=2000, seed=3)
    # a ratio sigma of 0.1% is 3.3 mV at VOUT
    assert np.std(mc2["vout"], ddof=1) == pytest.approx(3.3e-3, rel=0.05)
    # a square ripple of +-1 mV: every sample is 1 mV off its DC value
    mc3 = vout.monte_carlo(0.0, 0.0, 3 / 11, 0.0, np.array([1e-3, -1e-3]), count=500, seed=3)
    assert np.allclose(np.abs(mc3["vout"] - 3.3), 1e-3)
    # same seed, same samples
    again = vout.monte_carlo(0.0, 1e-3, 3 / 11, 0.0, np.zeros(10), count=2000, seed=3)
    assert np.array_equal(again["vout"], mc["vout"])


def test_monte_carlo_rejects_bad_inputs():
    with pytest.raises(ModelError):
        vout.monte_carlo(0.0, -1e-3, 3 / 11, 0.0, np.zeros(10))
    with pytest.raises(ModelError):
        vout.monte_carlo(0.0, 1e-3, 3 / 11, 0.0, np.array([]))


# --- The loop --------------------------------------------------------------------------------

def test_plant_is_the_architecture_integrator_in_band():
    f = np.array([1e5])
    c_out = 130e-12
    p = vout.plant(f, 3e-3, 1e-6, 1e-15, 3.0, 1.0, c_out)
    # -g_mp/(3 s C_out): magnitude and a phase of +90 deg (-1/j)
    expect = 3e-3 / (3 * 2 * math.pi * 1e5 * c_out)
    assert abs(p[0]) == pytest.approx(expect, rel=1e-3)
    assert np.angle(p[0], deg=True) == pytest.approx(90, abs=0.1)
    # at DC it is -g_mp k_p / G_rail: gate up, VOUT down
    p0 = vout.plant(np.array([1e-6]), 3e-3, 1e-4, 1e-15, 3.0, 1.0, c_out)
    assert p0[0].real == pytest.approx(-3e-3 * 3 / 1e-4, rel=1e-3)


def test_plant_second_pole():
    # pole at (C_rail + 3 k_p C_out)/(2 pi C_rail R_out C_out)
    g, cr, kp, r, co = 3e-3, 50e-12, 3.0, 5e3, 130e-12
    fp = (cr + 3 * kp * co) / (2 * math.pi * cr * r * co)
    f = np.array([fp / 100, fp])
    p = vout.plant(f, g, 0.0, cr, kp, r, co)
    # the integrator's 90 deg less 45 deg of the pole at fp
    assert np.angle(p[1], deg=True) - np.angle(p[0], deg=True) == pytest.approx(-45, abs=1.0)


def _two_pole(f, fc_target, fp):
    s = 2j * np.pi * f
    wp = 2 * np.pi * fp
    # L = K/(s (1 + s/wp)): |L(fc)| = 1 at fc_target
    wc = 2 * np.pi * fc_target
    k = wc * math.sqrt(1 + (wc / wp) ** 2)
    return k / (s * (1 + s / wp))


def test_crossover_of_a_two_pole_loop():
    f = np.logspace(0, 9, 901)
    loop = _two_pole(f, 300e3, 1e6)
    fc, pm = vout.crossover(f, loop)
    assert fc == pytest.approx(300e3, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(0.3)), abs=0.3)


def test_crossover_reads_a_right_half_plane_pole_as_no_margin():
    # two right-half-plane poles well below the crossing lead the phase by 180 deg: the Bode
    # phase there is near +90 deg, which is no margin (-90), not 270
    f = np.logspace(0, 9, 901)
    s = 2j * np.pi * f
    wr = 2 * np.pi * 1e3
    loop = 1e15 / (s * (1 - s / wr) ** 2)
    fc, pm = vout.crossover(f, loop)
    assert 1e3 < fc < 1e8
    assert pm == pytest.approx(-90, abs=2)
    # the same magnitude with left-half-plane poles: -270 deg, also no margin
    _, pm_lhp = vout.crossover(f, 1e15 / (s * (1 + s / wr) ** 2))
    assert pm_lhp == pytest.approx(-90, abs=2)


def test_crossover_needs_a_crossing():
    f = np.logspace(0, 3, 10)
    with pytest.raises(ModelError):
        vout.crossover(f, 10 * np.ones(10, complex))
    with pytest.raises(ModelError):
        vout.crossover(f[::-1], _two_pole(f, 10, 100))


def test_step_response_of_a_second_order_loop():
    # H = w0^2/(s^2 + 2 zeta w0 s + w0^2), zeta 0.5: overshoot exp(-pi zeta/sqrt(1-zeta^2)) = 16.3%
    f = np.logspace(0, 9, 1801)
    s = 2j * np.pi * f
    w0, zeta = 2 * np.pi * 300e3, 0.5
    h = w0 ** 2 / (s ** 2 + 2 * zeta * w0 * s + w0 ** 2)
    t, y = vout.step_response(f, h, 30e-6)
    assert vout.overshoot_pct(t, y, 20e-6, 30e-6) == pytest.approx(16.3, abs=0.5)
    assert np.mean(y[t > 20e-6]) == pytest.approx(1.0, abs=0.005)
    # the peak comes at pi/(w0 sqrt(1 - zeta^2))
    assert t[np.argmax(y)] == pytest.approx(math.pi / (w0 * math.sqrt(1 - zeta ** 2)), rel=0.03)
    # an inverted H gives the same overshoot of a negative final value
    t2, y2 = vout.step_response(f, -h, 30e-6)
    assert np.mean(y2[t2 > 20e-6]) == pytest.approx(-1.0, abs=0.005)
    assert vout.overshoot_pct(t2, y2, 20e-6, 30e-6) == pytest.approx(16.3, abs=0.5)


def test_closed_loop_ref_gain_is_11_3_at_dc():
    # a matched network: A_ref = -(11/3) A, and a large loop gain: VOUT/REF -> +11/3
    a = np.array([1e4 + 0j])
    p = np.array([-1.0 + 0j])
    h = vout.closed_loop_ref(-(11 / 3) * a, p, vout.loop_gain(a, p))
    assert h[0].real == pytest.approx(11 / 3, rel=1e-3)


def test_overshoot_window_must_lie_in_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ModelError):
        vout.overshoot_pct(t, np.ones(11), 2e-6, 3e-6)


def test_output_noise_of_a_flat_density():
    f = np.linspace(1, 1e6, 1001)
    loop = 1e9 * np.ones_like(f, complex)   # L/(1+L) = 1
    rms = vout.output_noise_rms(f, 1e-7 * np.ones_like(f), loop, 1.0, 1e6)
    assert rms == pytest.approx(1e-7 * math.sqrt(1e6 - 1), rel=1e-6)
    with pytest.raises(ModelError):
        vout.output_noise_rms(f, -1e-7 * np.ones_like(f), loop, 1.0, 1e6)
    with pytest.raises(ModelError):
        vout.output_noise_rms(f, 1e-7 * np.ones_like(f), loop, 1.0, 2e6)


# --- Parsers of the block runs ---------------------------------------------------------------

def test_figures_takes_the_last_value_and_fails_on_garble():
    out = "a = 1\nnoise\nb = 2.5e-3\na = 3\n"
    assert blocks.figures(out, ["a", "b"], "t") == {"a": 3.0, "b": 2.5e-3}
    with pytest.raises(blocks.BlockError):
        blocks.figures(out, ["c"], "t")
    with pytest.raises(blocks.BlockError):
        blocks.figures("a = 1.2.3\n", ["a"], "t")
    with pytest.raises(blocks.BlockError):
        blocks.figures("a = nan\n", ["a"], "t")


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    rows = [f"{f} {f} {f} {-f} {f} {3.0} {f} 0" for f in (1.0, 10.0, 100.0)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks._complex(path, 1)   # eight columns are two complex values, not one
    f, (a, b) = blocks._complex(path, 2)
    assert np.array_equal(f, [1.0, 10.0, 100.0])
    assert a[1] == 10.0 - 10.0j and b[2] == 3.0 + 0j
    path.write_text("\n".join(r.replace(' 3.0 ', ' 3.0 ', 1) for r in rows).replace('100.0 3.0 100.0', '100.0 3.0 99.0') + "\n")
    with pytest.raises(blocks.BlockError):
        blocks._complex(path, 2)   # a frequency column that differs from the first


def test_complex_columns_garbled():
    with pytest.raises(blocks.BlockError):
        blocks._complex(CASES / "garbled_wrdata.txt", 1)


def test_bench_body_drops_title_includes_and_end(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("* title\n.include ../spice/kp_pump.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    body = blocks._bench_body(deck, ["print v(a)"])
    assert body.splitlines() == ["v1 a 0 1", ".control", "op", "print v(a)", ".endc"]
