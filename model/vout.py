"""The VOUT model of kragen-pump: VOUT's error, the loop, and the output noise, as equations.

Every parameter comes from block runs at the same corner (model/blocks.py runs them); this file
holds only the equations, so that it reads like them and its tests need no simulator.

VOUT at DC (architecture: The loop). At DC the type-II network's C_f is open, INM sits at REFSS
and INP at FB, and the op-amp holds its output at the gate level that the pass device and pump need
for 3.30 V at 53 uA (V_G,reg).  So

    FB = REF + V_os,            V_os = V_os,sys + V_os,mm
    VOUT = FB / beta,           beta = FB/VOUT = (3/11)(1 + e_beta)

V_os,sys is the input difference that holds the output at V_G,reg with no mismatch: the finite
loop gain's term, (V_G,reg - V_G,bal)/A_0.  V_os,mm is the mismatch offset, e_beta the divider's
ratio error.  At an instant VOUT adds the pump's ripple about its cycle average, which the loop
(f_c ~ 0.3 MHz) does not follow at 20 MHz.

The error of one sample, in percent of 3.30 V, is 100 (VOUT - 3.30)/3.30, and the figure that the
specification asks for is |mean| + 3 sigma over the samples.

The loop (architecture: The loop). Small signal, the pump as its averaged equivalent: its output
follows k_p times the rail less R_out times its output current, and it draws 3 times its output
current from the rail (charge per period: each coulomb delivered at 3x takes three from the rail),
plus G_p v_rail of the clock driver's and switches' own current:

    v_out = k_p v_rail - R_out i_out,       i_out = s C_out v_out      (the 50 uA load is a sink)
    s C_rail v_rail + G_rail v_rail + 3 i_out = -g_mp v_g              (G_rail = g_ds + G_p)

so that the plant, gate to VOUT, is

    P(s) = v_out/v_g = -g_mp k_p / [ (s C_rail + G_rail)(1 + s R_out C_out) + 3 k_p s C_out ]

With k_p = 3 and C_rail small this is -g_mp / (3 s C_out) over the band of interest, the
architecture's integrator (FB/v_g = g_mp/(11 s C_L)).  The amplifier, network and divider,
VOUT to gate, A(s), come as the AC response of the drawn core (every pole and zero of the
op-amp, of the network's R_f C_f zero and node poles, and the divider's doublet).  The loop gain
is L = -A P; the phase margin is 180 deg + arg L at |L| = 1, with arg L taken in (-360, 0].
A REF step sees H = VOUT/REF = P A_ref / (1 + L), A_ref = gate/REF (negative: REF is on INM).

Output noise: the core's noise referred to VOUT (in its feedback path) reaches VOUT through
L/(1 + L).  ngspice has no periodic noise analysis and its devices are silent in transient, so
the figure is an estimate from .noise of the core at its operating point, and says so.
"""

import math

import numpy as np

VOUT_TARGET = 3.30  # V, the specification's output
REF = 0.900         # V, the specification's reference
BETA = 3.0 / 11.0   # the divider's design ratio, FB/VOUT


class ModelError(Exception):
    """A parameter or response that the model cannot use."""


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value}")
    return value


# --- VOUT at DC ------------------------------------------------------------------------------

def vout_dc(ref, vos, beta):
    """VOUT = (REF + V_os)/beta: the loop holds FB at REF plus the op-amp's input offset."""
    beta = np.asarray(beta, float)
    if not np.all(np.isfinite(beta)) or np.any(beta <= 0):
        raise ModelError("the divider ratio must be a positive number")
    return (ref + np.asarray(vos, float)) / beta


def error_pct(vout):
    """VOUT's error in percent of 3.30 V."""
    return 100.0 * (np.asarray(vout, float) - VOUT_TARGET) / VOUT_TARGET


def spread(samples, name):
    """Mean and sigma (n - 1) of a block's mismatch samples; at least 10 finite ones."""
    x = np.asarray(samples, float)
    if x.ndim != 1 or len(x) < 10:
        raise ModelError(f"{name}: {x.size} samples, at least 10 are needed")
    if not np.all(np.isfinite(x)):
        raise ModelError(f"{name}: a sample is not a finite number")
    return float(np.mean(x)), float(np.std(x, ddof=1))


def monte_carlo(vos_sys, sigma_vos, beta_nom, sigma_beta_rel, ripple, count=2000, seed=1):
    """VOUT of `count` samples: V_os,sys plus a normal V_os,mm, beta_nom times (1 + a normal
    e_beta), and the ripple at a random instant (`ripple`: VOUT less its cycle average, sampled
    evenly in time over whole periods).  Returns a dict of arrays: vout and each term's share."""
    for name, value in (("vos_sys", vos_sys), ("sigma_vos", sigma_vos), ("beta_nom", beta_nom),
                        ("sigma_beta_rel", sigma_beta_rel)):
        _finite(name, value)
    if sigma_vos < 0 or sigma_beta_rel < 0:
        raise ModelError("a sigma is negative")
    ripple = np.asarray(ripple, float)
    if ripple.ndim != 1 or len(ripple) < 2 or not np.all(np.isfinite(ripple)):
        raise ModelError("the ripple waveform is empty or not finite")
    rng = np.random.default_rng(seed)
    vos_mm = sigma_vos * rng.standard_normal(count)
    e_beta = sigma_beta_rel * rng.standard_normal(count)
    instant = ripple[rng.integers(0, len(ripple), count)]
    nominal = vout_dc(REF, vos_sys, beta_nom)
    vout = vout_dc(REF, vos_sys + vos_mm, beta_nom * (1 + e_beta)) + instant
    return {
        "vout": vout,
        "offset": vos_mm / beta_nom,                                   # V at VOUT
        "divider": vout_dc(REF, vos_sys, beta_nom * (1 + e_beta)) - nominal,
        "ripple": instant,
        "nominal": nominal,
    }


def error_figure_pct(vout):
    """|mean| + 3 sigma of VOUT's error, in percent of 3.30 V (the model_accuracy rows)."""
    e = error_pct(vout)
    if e.size < 2 or not np.all(np.isfinite(e)):
        raise ModelError("too few or non-finite VOUT samples")
    return float(abs(np.mean(e)) + 3 * np.std(e, ddof=1))


# --- The loop --------------------------------------------------------------------------------

def plant(f, g_mp, g_rail, c_rail, k_p, r_out, c_out):
    """P(jw) = v_out/v_g of the pass device, rail and averaged pump (see the module's text)."""
    for name, value in (("g_mp", g_mp), ("c_rail", c_rail), ("k_p", k_p), ("r_out", r_out),
                        ("c_out", c_out)):
        if not _finite(name, value) > 0:
            raise ModelError(f"{name} must be positive")
    _finite("g_rail", g_rail)
    s = 2j * np.pi * np.asarray(f, float)
    return -g_mp * k_p / ((s * c_rail + g_rail) * (1 + s * r_out * c_out) + 3 * k_p * s * c_out)


def loop_gain(a_net, p):
    """L = -A P: positive and large at low frequencies for negative feedback."""
    return -np.asarray(a_net) * np.asarray(p)


def crossover(f, loop):
    """(f_c, phase margin in deg) where |L| first falls through 1, interpolated in log f.

    The phase is unwrapped from the lowest frequency and taken into (-360, 0] at f_c: a loop
    of lags only has its phase there, so a phase above 0 means no margin (a pole in the right
    half plane)."""
    f = np.asarray(f, float)
    loop = np.asarray(loop, complex)
    if f.ndim != 1 or len(f) != len(loop) or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ModelError("the frequencies must rise and match the loop gain")
    mag = np.abs(loop)
    if not np.all(np.isfinite(mag)):
        raise ModelError("the loop gain is not finite")
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if mag[0] < 1 or len(below) == 0:
        raise ModelError("|L| does not fall through 1 inside the sweep")
    k = below[0]
    x0, x1 = np.log10(f[k]), np.log10(f[k + 1])
    y0, y1 = np.log10(mag[k]), np.log10(mag[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    ph = phase[k] + (x - x0) / (x1 - x0) * (phase[k + 1] - phase[k])
    lag = ph - 360 * math.ceil(ph / 360)
    return float(10 ** x), float(180 + lag)


def closed_loop_ref(a_ref, p, loop):
    """H = VOUT/REF = P A_ref / (1 + L): VOUT = P gate, gate = A VOUT + A_ref REF."""
    return np.asarray(p) * np.asarray(a_ref) / (1 + np.asarray(loop))


def step_response(f, h, t_end, df=2e3, f_max=200e6):
    """Unit-step response of H given on the rising grid f (log-spaced, as AC gives it).

    H is carried onto an even grid 0..f_max by interpolating log|H| and the unwrapped phase in
    log f (constant below the first point), its impulse response comes from the inverse real
    FFT, and the step is its running integral.  The record is 1/df long; t_end must be well
    inside it.  Returns (t, s) up to t_end."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("H must be finite, non-zero, on rising frequencies")
    if not 0 < t_end < 0.5 / df:
        raise ModelError("t_end must lie inside half the record 1/df")
    n = int(round(f_max / df)) + 1
    grid = np.arange(n) * df
    lf = np.log10(np.maximum(grid, f[0]))
    logmag = np.interp(lf, np.log10(f), np.log10(np.abs(h)), right=np.log10(np.abs(h[-1])))
    phase = np.interp(lf, np.log10(f), np.unwrap(np.angle(h)))
    if grid[-1] > f[-1]:
        # above the sweep: roll off at the last decade's slope, so that nothing aliases back
        slope = (np.log10(np.abs(h[-1])) - np.log10(np.abs(h[np.searchsorted(f, f[-1] / 10)])))
        above = grid > f[-1]
        logmag[above] = np.log10(np.abs(h[-1])) + min(slope, -1.0) * np.log10(grid[above] / f[-1])
    spectrum = 10 ** logmag * np.exp(1j * phase)
    spectrum[0] = abs(spectrum[0]) * np.sign(np.real(h[0]))  # DC is real
    samples = 2 * (n - 1)
    dt = 1.0 / (samples * df)
    impulse = np.fft.irfft(spectrum, samples) / dt
    t = np.arange(samples) * dt
    s = np.cumsum(impulse) * dt
    keep = t <= t_end
    return t[keep], s[keep]


def overshoot_pct(t, s, final_from, final_to):
    """Overshoot of a unit-step response in percent of its final value, read as the transistor
    benches read theirs: the final value is the mean over final_from..final_to, the peak the
    largest value up to final_to; negative if the response never passes its final value."""
    t, s = np.asarray(t, float), np.asarray(s, float)
    if len(t) != len(s) or len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(s)):
        raise ModelError("the step response is garbled")
    tail = (t >= final_from) & (t <= final_to)
    if not 0 < final_from < final_to <= t[-1] or np.count_nonzero(tail) < 2:
        raise ModelError("the final window lies outside the record")
    final = float(np.mean(s[tail]))
    if final == 0:
        raise ModelError("the step settles to zero")
    peak = float(np.max(s[t <= final_to] * np.sign(final)))
    return 100.0 * (peak - abs(final)) / abs(final)


# --- Output noise ----------------------------------------------------------------------------

def output_noise_rms(f, inoise, loop, f_lo, f_hi):
    """RMS of the core's noise at VOUT, inoise(f) (V/sqrt(Hz), referred to VOUT in the feedback
    path) shaped by |L/(1+L)|, integrated over f_lo..f_hi by the trapezoid rule in f."""
    f = np.asarray(f, float)
    inoise = np.asarray(inoise, float)
    loop = np.asarray(loop, complex)
    if not (len(f) == len(inoise) == len(loop)) or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ModelError("noise, loop gain and frequencies must match and rise")
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise ModelError("a noise density is negative or not finite")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ModelError("the band lies outside the sweep")
    band = (f >= f_lo) & (f <= f_hi)
    density = (inoise * np.abs(loop / (1 + loop))) ** 2
    fb, db = f[band], density[band]
    return float(math.sqrt(np.sum((db[1:] + db[:-1]) * np.diff(fb)) / 2))
