"""Plot the datasheet's curves from sign-off runs.

Usage: python3 scripts/plot_datasheet.py BUILD OUTDIR [--top DIR] [--model DIR] [--ea-model DIR]

BUILD holds spec/<bench>/<corner>/, as `signoff run` leaves it (build/signoff/kragen_pump);
--top, --model and --ea-model take one bench's data from another such folder, e.g. the
build/signoff/kragen_pump.sim.model that `signoff sim signoff/kragen_pump.toml model --corner
tt,slow_cold,fast_hot` leaves. Writes into OUTDIR:
  vout_wake_step.png   `top`: VOUT cycle-averaged over the 50 ns periods from PD falling, the
                       wake-up and the REF step, at each corner
  rail_phases.png      `top` at tt, in regulation: RAIL, the pump's phases P1 and P2, VOUT's ripple
  model_error_hist.png `model`: VOUT's error over its samples at each corner, |mean| + 3 sigma
  ea_bode.png          `ea_model`: the op-amp's loop transmission, ea_ac's circuit and the model
  model_loop.png       `model`: the VOUT loop's gain, its crossover and phase margin
Every input is read and checked before any plot is drawn, and the PNGs replace the old ones only
once all of them are drawn: a missing or garbled file exits non-zero and leaves no PNG behind.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
from measure import MeasureError, average, cycle_average, read_wrdata  # noqa: E402
import vout  # noqa: E402

ME = "scripts/plot_datasheet.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOR = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
PERIOD = 50e-9       # s: the clock period, over which VOUT is averaged
PD_FALL = 1e-6       # s: top.sp's timeline: PD falls ...
REF_STEP = 19e-6     # s: ... REF steps by 9 mV ...
T_END = 26e-6        # s: ... and the run ends
RIPPLE_WINDOW = (17.0e-6, 17.15e-6)   # s: three periods in regulation, before the REF step
F_LOOP_MAX = 100e6   # Hz: the VOUT loop's plot ends a decade and more past its poles above f_c
LIMIT_PCT = 1.5      # %: the specification's bar on the model's |mean| + 3 sigma
# top.sp's `wrdata top_nodes.dat ...`, in its order
TOP_NODES = ["rail", "gate", "refss", "ckpump", "ssdone", "fb", "p1", "p2", "a1", "b1", "mid",
             "inm", "inp", "nx", "ny"]
SIZE = (8, 5)        # inches at DPI: 800 x 500 px
DPI = 100


class PlotError(Exception):
    """An input that is missing or does not hold what the plot needs."""


def run_dir(root, bench, corner):
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no run folder of bench {bench} at {corner}")
    return path


def table(path, columns, min_rows=3, rising=True):
    """A numeric text table ('#' lines are comments): columns wide, finite, the first column
    rising strictly where rising is set."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns; expected "
                        f"{columns} columns and at least {min_rows} rows")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: holds a value that is not a number")
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not rise strictly")
    return data


def crossover(f, loop, path):
    try:
        return vout.crossover(f, loop)
    except vout.ModelError as error:
        raise PlotError(f"{path}: {error}") from None


# --- inputs ------------------------------------------------------------------------------------

def load_top(root):
    """Each corner's VOUT from top.dat and its cycle averages from PD falling; top_nodes.dat at
    tt over the ripple window."""
    out = {}
    for corner in CORNERS:
        path = os.path.join(run_dir(root, "top", corner), "top.dat")
        try:
            t, w = read_wrdata(path, ["vout", "isup"])
            if t[0] > 0 or t[-1] < T_END * (1 - 1e-9):
                raise MeasureError(f"the record runs {t[0]:g}..{t[-1]:g} s, not 0..{T_END:g} s")
            ends, means = cycle_average(t, w["vout"], PERIOD, PD_FALL, T_END)
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        out[corner] = {"t": t, "vout": w["vout"], "ends": ends, "means": means}
    path = os.path.join(run_dir(root, "top", "tt"), "top_nodes.dat")
    try:
        tn, nodes = read_wrdata(path, TOP_NODES)
        if tn[0] > RIPPLE_WINDOW[0] or tn[-1] < RIPPLE_WINDOW[1]:
            raise MeasureError(f"the record runs {tn[0]:g}..{tn[-1]:g} s, past the window")
        t, v = out["tt"]["t"], out["tt"]["vout"]
        mean = average(t, v, *RIPPLE_WINDOW)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    inside = (tn >= RIPPLE_WINDOW[0]) & (tn <= RIPPLE_WINDOW[1])
    keep = (t >= RIPPLE_WINDOW[0]) & (t <= RIPPLE_WINDOW[1])
    out["nodes"] = {"t": tn[inside], **{k: nodes[k][inside] for k in ("rail", "p1", "p2", "a1", "b1")},
                    "t_vout": t[keep], "ripple": v[keep] - mean, "mean": mean}
    return out


def load_model(root):
    """Each corner's samples of VOUT and loop gain from the model bench."""
    out = {}
    for corner in CORNERS:
        folder = run_dir(root, "model", corner)
        samples = table(os.path.join(folder, "model_samples.txt"), 1, min_rows=2, rising=False)[:, 0]
        path = os.path.join(folder, "model_loop.txt")
        loop = table(path, 3)
        f, gain = loop[:, 0], loop[:, 1] + 1j * loop[:, 2]
        fc, pm = crossover(f, gain, path)
        e = vout.error_pct(samples)
        out[corner] = {"error": e, "figure": vout.error_figure_pct(samples), "mean": np.mean(e),
                       "sigma": np.std(e, ddof=1), "f": f, "loop": gain, "fc": fc, "pm": pm}
    return out


def load_ea(root):
    """Each corner's simulated and model loop transmission T of the op-amp (ea_bode.txt)."""
    out = {}
    for corner in CORNERS:
        path = os.path.join(run_dir(root, "ea_model", corner), "ea_bode.txt")
        d = table(path, 5)
        f = d[:, 0]
        both = {}
        for name, db, deg in (("sim", d[:, 1], d[:, 2]), ("model", d[:, 3], d[:, 4])):
            t = 10 ** (db / 20) * np.exp(1j * np.radians(deg))
            gbw, pm = crossover(f, t, path)
            both[name] = {"db": db, "deg": deg, "gbw": gbw, "pm": pm}
        out[corner] = {"f": f, **both}
    return out


# --- plots -------------------------------------------------------------------------------------

def new_figure(rows=1, **kw):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **kw)


def plot_wake_step(top):
    fig, (a, z) = new_figure(2, gridspec_kw={"height_ratios": [1, 1]})
    for corner in CORNERS:
        d = top[corner]
        a.plot(d["ends"] * 1e6, d["means"], lw=1, color=COLOR[corner], label=corner)
        zoom = d["ends"] > 18e-6
        z.plot(d["ends"][zoom] * 1e6, d["means"][zoom], lw=1, color=COLOR[corner], label=corner)
    a.axhspan(vout.VOUT_TARGET * 0.99, vout.VOUT_TARGET * 1.01, color="C2", alpha=0.15,
              label="3.30 V ±1%")
    a.set_xlim(0, T_END * 1e6)
    a.set_ylim(-0.1, 3.7)
    a.set_ylabel("VOUT (V)")
    a.set_xlabel("time (µs): PD falls at 1 µs", fontsize=9)
    a.legend(loc="lower right", fontsize=8, ncol=4)
    z.axvline(REF_STEP * 1e6, color="0.4", lw=0.8, ls=":")
    z.text(REF_STEP * 1e6 + 0.1, 3.296, "REF 0.900 → 0.909 V", fontsize=8, color="0.3", va="bottom")
    z.set_xlim(18, T_END * 1e6)
    z.set_ylim(3.29, 3.345)
    z.set_ylabel("VOUT (V)")
    z.set_xlabel("time (µs)")
    for ax in (a, z):
        ax.grid(alpha=0.3)
    fig.suptitle("VOUT, 50 ns cycle averages from PD falling: wake-up and REF step\n"
                 "transistors, core extracted; bench top at tt, slow_cold, fast_hot "
                 f"(generated by {ME})", fontsize=9)
    fig.tight_layout()
    return fig, "bench top at tt, slow_cold and fast_hot (transistors, core extracted)"


def plot_rail_phases(top):
    n = top["nodes"]
    fig, (a, b) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    t0 = RIPPLE_WINDOW[0]
    # P1 and P2 are in phase (kp_clkdrv gives each stage's caps their own final inverter); the
    # antiphase P1B, P2B are not recorded, so stage 1's cap tops A1 (on P1) and B1 (on P1B) show it
    for key, label, color, ls, lw in (
            ("a1", "A1: top of stage 1's cap on P1", "C2", "-", 1),
            ("b1", "B1: top of stage 1's cap on P1B", "C4", "-", 1),
            ("rail", "RAIL", "k", "-", 1.2),
            ("p1", "P1", "C0", "-", 2.5),
            ("p2", "P2 (in phase with P1)", "C1", "--", 1.2)):
        a.plot((n["t"] - t0) * 1e9, n[key], lw=lw, ls=ls, color=color, label=label)
    a.set_ylabel("V")
    a.set_ylim(-0.1, 2.5)
    a.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    b.plot((n["t_vout"] - t0) * 1e9, n["ripple"] * 1e3, lw=1, color="C2",
           label=f"VOUT − its mean ({n['mean']:.4f} V);\n"
                 f"{np.ptp(n['ripple']) * 1e3:.2f} mV peak to peak here")
    b.set_ylabel("VOUT ripple (mV)")
    b.set_xlabel(f"time from {t0 * 1e6:.2f} µs (ns), in regulation; clock period 50 ns")
    b.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    for ax in (a, b):
        ax.grid(alpha=0.3)
    b.set_xlim(0, (RIPPLE_WINDOW[1] - t0) * 1e9)
    fig.suptitle("RAIL, the pump's clock phases and VOUT's ripple over three clock periods\n"
                 f"transistors, core extracted; bench top at tt (generated by {ME})", fontsize=9)
    fig.tight_layout()
    return fig, "bench top at tt (transistors, core extracted)"


def plot_error_hist(model):
    fig, ax = new_figure()
    bins = np.arange(-LIMIT_PCT - 0.1, LIMIT_PCT + 0.1001, 0.02)
    count = {len(model[c]["error"]) for c in CORNERS}
    for corner in CORNERS:
        d = model[corner]
        c = COLOR[corner]
        ax.hist(d["error"], bins=bins, histtype="step", lw=1.2, color=c,
                label=f"{corner}: mean {d['mean']:+.3f}%, σ {d['sigma']:.3f}%, "
                      f"|mean|+3σ {d['figure']:.3f}%")
        for s in (-1, 1):
            ax.axvline(s * d["figure"], color=c, lw=1, ls="--")
    for s in (-1, 1):
        ax.axvline(s * LIMIT_PCT, color="r", lw=1.5)
    ax.plot([], [], color="0.3", ls="--", label="±(|mean|+3σ) of each corner")
    ax.plot([], [], color="r", lw=1.5, label=f"limit ±{LIMIT_PCT}%")
    ax.set_xlim(bins[0], bins[-1])
    ax.set_ylim(0, 1.6 * ax.get_ylim()[1])     # the legend above the bars
    ax.set_xlabel("VOUT error, 100 (VOUT − 3.30 V)/3.30 V (%)")
    ax.set_ylabel("samples per 0.02% bin")
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3)
    n = "/".join(str(k) for k in sorted(count))
    fig.suptitle(f"VOUT error: model, {n} samples at each corner\n"
                 f"bench model at tt, slow_cold, fast_hot (generated by {ME})", fontsize=9)
    fig.tight_layout()
    return fig, f"bench model at tt, slow_cold and fast_hot (model, {n} samples)"


def bode_axes():
    fig, (m, p) = new_figure(2, sharex=True)
    for ax in (m, p):
        ax.grid(alpha=0.3, which="both")
        ax.set_xscale("log")
    m.axhline(0, color="0.3", lw=0.8)
    p.axhline(-180, color="0.3", lw=0.8)
    m.set_ylabel("magnitude (dB)")
    p.set_ylabel("phase (°)")
    p.set_xlabel("frequency (Hz)")
    return fig, m, p


def mark_crossing(m, p, f, phase, color, ls="--"):
    """A vertical line at the crossover and the margin from -180 deg to the phase there."""
    for ax in (m, p):
        ax.axvline(f, color=color, lw=0.8, ls=ls)
    p.plot([f, f], [-180, -180 + phase], color=color, lw=3, alpha=0.6, solid_capstyle="butt")


def plot_ea_bode(ea):
    fig, m, p = bode_axes()
    for corner in CORNERS:
        d, c = ea[corner], COLOR[corner]
        s, mo = d["sim"], d["model"]
        m.plot(d["f"], s["db"], color=c, lw=1.2,
               label=f"{corner} ea_ac: GBW {s['gbw'] / 1e6:.2f} MHz, PM {s['pm']:.1f}°")
        m.plot(d["f"], mo["db"], color=c, lw=1, ls="--",
               label=f"{corner} model: GBW {mo['gbw'] / 1e6:.2f} MHz, PM {mo['pm']:.1f}°")
        p.plot(d["f"], s["deg"], color=c, lw=1.2)
        p.plot(d["f"], mo["deg"], color=c, lw=1, ls="--")
        mark_crossing(m, p, s["gbw"], s["pm"], c, ls=":")
    f = ea["tt"]["f"]
    m.set_xlim(f[0], f[-1])
    m.set_ylim(-60, 70)
    p.set_ylim(-360, 10)
    p.set_yticks(range(-360, 1, 90))
    m.legend(loc="lower left", fontsize=7)
    p.text(0.01, 0.05, "bars: phase margin at the simulated GBW (dotted)", transform=p.transAxes,
           fontsize=8)
    fig.suptitle("Op-amp loop transmission T = −v(out)/v(inm): ea_ac's circuit (solid) against the "
                 "dual single-Miller model (dashed)\n"
                 f"schematic op-amp with the drawn core's extracted wiring; bench ea_model at tt, "
                 f"slow_cold, fast_hot (generated by {ME})",
                 fontsize=9)
    fig.tight_layout()
    return fig, "bench ea_model at tt, slow_cold and fast_hot (ea_ac's circuit and the amplifier model)"


def plot_model_loop(model):
    fig, m, p = bode_axes()
    lows = []
    for corner in CORNERS:
        d, c = model[corner], COLOR[corner]
        phase = np.degrees(np.unwrap(np.angle(d["loop"])))
        lows.append(np.min(phase[d["f"] <= F_LOOP_MAX]))
        m.plot(d["f"], 20 * np.log10(np.abs(d["loop"])), color=c, lw=1.2,
               label=f"{corner}: f_c {d['fc'] / 1e3:.0f} kHz, PM {d['pm']:.1f}°")
        p.plot(d["f"], phase, color=c, lw=1.2)
        mark_crossing(m, p, d["fc"], d["pm"], c)
    f = model["tt"]["f"]
    m.set_xlim(f[0], F_LOOP_MAX)
    m.set_ylim(-80, 100)
    bottom = min(-360, 90 * np.floor(min(lows) / 90))
    p.set_ylim(bottom - 10, 10)
    p.set_yticks(np.arange(bottom, 1, 90))
    m.legend(loc="lower left", fontsize=8)
    p.text(0.01, 0.05, "bars: phase margin at the crossover f_c (dashed)", transform=p.transAxes,
           fontsize=8)
    fig.suptitle("VOUT loop gain L: model (block runs, core extracted)\n"
                 f"bench model at tt, slow_cold, fast_hot (generated by {ME})", fontsize=9)
    fig.tight_layout()
    return fig, "bench model at tt, slow_cold and fast_hot (model)"


# --- main --------------------------------------------------------------------------------------

def save_all(figures, outdir):
    """Each figure to a temporary file beside its PNG, then all renamed: no partial set."""
    os.makedirs(outdir, exist_ok=True)
    done = []
    try:
        for name, (fig, source) in figures.items():
            tmp = os.path.join(outdir, f".{name}.tmp")
            title = f"kragen-pump datasheet: {name}"
            fig.savefig(tmp, format="png", dpi=DPI, metadata={
                "Title": title, "Description": f"Generated by {ME} from {source}"})
            plt.close(fig)
            done.append((tmp, os.path.join(outdir, name)))
    except BaseException:
        for tmp, _ in done:
            os.remove(tmp)
        raise
    for tmp, final in done:
        os.replace(tmp, final)
    return [final for _, final in done]


def main(argv):
    ap = argparse.ArgumentParser(prog=ME, description=__doc__.split("\n\n")[0])
    ap.add_argument("build", help="folder holding spec/<bench>/<corner>/")
    ap.add_argument("outdir", help="folder for the PNGs (doc/plots)")
    ap.add_argument("--top", help="folder holding spec/top/<corner>/ (default BUILD)")
    ap.add_argument("--model", help="folder holding spec/model/<corner>/ (default BUILD)")
    ap.add_argument("--ea-model", help="folder holding spec/ea_model/<corner>/ (default BUILD)")
    args = ap.parse_args(argv)
    try:
        top = load_top(args.top or args.build)
        model = load_model(args.model or args.build)
        ea = load_ea(args.ea_model or args.build)
        figures = {"vout_wake_step.png": plot_wake_step(top),
                   "rail_phases.png": plot_rail_phases(top),
                   "model_error_hist.png": plot_error_hist(model),
                   "ea_bode.png": plot_ea_bode(ea),
                   "model_loop.png": plot_model_loop(model)}
    except (PlotError, vout.ModelError) as error:
        print(f"{ME}: {error}", file=sys.stderr)
        return 1
    for path in save_all(figures, args.outdir):
        print(f"{path}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
