"""Figures of `wake` and `events`: light load, late clock, load steps, clock gaps.

  python3 benches/post/bounded.py wake DIR --pd-fall 0.5e-6 --pd-rise 21e-6 --pd-fall2 22e-6
  python3 benches/post/bounded.py events DIR --pd-fall 0.5e-6 --clk-start 4.5505e-6 --release 19e-6
      --back 29.5e-6 --stop1 43.53e-6 --start1 46.5505e-6 --stop2 65.03e-6 --start2 75.0505e-6
Reads DIR/bounded.dat and DIR/soa.dat; prints `name = number`; exits non-zero on a figure it
can't measure. Settled: cycle-average slope under 0.1%/us; not settled: the window's length.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, average, cycle_average, peak_to_peak, read_wrdata  # noqa: E402
from soa import NODES, soa_figures  # noqa: E402

PERIOD = 50e-9   # the clock's period
BAND = 0.01      # "within 1%"
SLOPE = 0.1      # settled: cycle averages moving under 0.1% of the value per us
REG = 1e-6       # the window of a settled value before an event in `events`
WAKE_REG = 2e-6  # the window before PD rises in `wake`: settled value and ripple
DIVIDER = 3 / 11  # kp_div: FB = 3R / (8R + 3R) of VOUT
NOTES = "notes"   # out[NOTES]: what the figures alone don't say, printed on stderr

# sense nodes of soa.dat whose error against DIVIDER x VOUT is printed through the load release:
# (column of soa.NODES, figure): the divider's tap FB and kp_ovc's own FBS
SENSES = (("fb", "release_fb_err_mv"), ("fbs", "release_fbs_err_mv"))


def _window(ends, means, start, stop):
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    inside = (ends > start + PERIOD / 2) & (ends <= stop + PERIOD / 2)
    return ends[inside], means[inside]


def slope_pct_per_us(ends, means, start, stop):
    """Slope of the least-squares line through the cycle averages ending in (start, stop], in %
    of their mean per us."""
    e, m = _window(ends, means, start, stop)
    if len(e) < 3:
        raise MeasureError(f"fewer than 3 cycle averages between {start:g} and {stop:g} s")
    mean = float(np.mean(m))
    if mean == 0:
        raise MeasureError(f"the cycle averages between {start:g} and {stop:g} s average zero")
    rate = np.polyfit(e - e[0], m, 1)[0]  # V/s
    return float(100 * rate * 1e-6 / abs(mean))


def settled_value(t, v, ends, means, start, stop):
    """(average of v over start..stop, the slope of its cycle averages there in %/us)."""
    return average(t, v, start, stop), slope_pct_per_us(ends, means, start, stop)


def has_settled(ends, means, stop, final, slope):
    """Whether a case has settled by stop: |slope| under SLOPE there, the last cycle average up to
    stop within BAND of final."""
    e, m = _window(ends, means, stop - 2 * PERIOD, stop)
    if not len(e) or final == 0:
        raise MeasureError(f"no average at {stop:g} s, or a final value of zero")
    return bool(abs(slope) < SLOPE and abs(m[-1] - final) <= BAND * abs(final))


def settle_within(ends, means, event, stop, final, slope):
    """Time from event until the cycle averages in (event, stop] stay within BAND of final; slope
    is that at the window's end. A case not settled by stop (has_settled): stop - event."""
    e, m = _window(ends, means, event - PERIOD / 2, stop)
    if not len(e):
        raise MeasureError(f"no average between {event:g} and {stop:g} s")
    if not has_settled(ends, means, stop, final, slope):
        return float(stop - event)
    outside = np.abs(m - final) > BAND * abs(final)
    if not np.any(outside):
        return float(e[0] - event)
    return float(e[np.nonzero(outside)[0][-1] + 1] - event)


def excursion_pct(ends, means, start, stop, final, direction):
    """How far the averages in (start, stop] go beyond final, in % of final: up (+1) or down (-1)."""
    e, m = _window(ends, means, start - PERIOD / 2, stop)
    if not len(e) or final == 0 or direction not in (1, -1):
        raise MeasureError("no average in the window, a final value of zero, or no direction")
    return float(100 * np.max(direction * (m - final)) / abs(final))


def raw_peak(t, v, start, stop):
    """The highest sample of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(v[inside]))


def sense_error_mv(t, vout, sense, start, stop, ratio=DIVIDER):
    """The largest |sense - ratio x VOUT| over [start, stop], samples and the two ends, in mV."""
    t, vout, sense = (np.asarray(x, float) for x in (t, vout, sense))
    if not (t.shape == vout.shape == sense.shape) or len(t) < 3:
        raise MeasureError("time, VOUT and the sense node differ in length")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(sense))):
        raise MeasureError("a sample is not a number")
    error = sense - ratio * vout
    inside = error[(t >= start) & (t <= stop)]
    both = np.concatenate((inside, np.interp([start, stop], t, error)))
    return float(1e3 * np.max(np.abs(both)))


def sense_errors(t, waves, start, stop, senses=SENSES):
    """{figure: sense_error_mv} for each (column, figure) of senses, from soa.dat's columns."""
    out = {}
    for column, figure in senses:
        if column not in waves or "vout" not in waves:
            raise MeasureError(f"soa.dat has no column {column!r} or no VOUT")
        out[figure] = sense_error_mv(t, waves["vout"], waves[column], start, stop)
    return out


def start_drift_mv(t, vout, event):
    """How much VOUT's average moves between the two halves of the microsecond before event."""
    return 1e3 * abs(average(t, vout, event - REG / 2, event) - average(t, vout, event - REG, event - REG / 2))


def case(out, name, ends, means, event, stop, final, slope):
    """out[name] = settling time in us, with a note when the case has not settled by stop."""
    out[name] = 1e6 * settle_within(ends, means, event, stop, final, slope)
    if not has_settled(ends, means, stop, final, slope):
        out.setdefault(NOTES, []).append(
            f"{name}: not settled by {stop:g} s (slope {slope:.3g} %/us, judged against {final:.4f} V): "
            "the window's length")


def wake(t, vout, pd_fall, pd_rise, pd_fall2):
    """First wake-up and regulation before PD rises; when the record goes on past pd_fall2 (the
    run at no load), the 1 us power-down and the second wake-up to the end too. A record that
    ends anywhere else is not one of the deck's two."""
    end = t[-1]
    if not pd_fall + 4e-6 < pd_rise < pd_fall2:
        raise MeasureError("the times are out of order")
    second = end > pd_fall2 + 4e-6
    if not (second or abs(end - pd_rise) <= PERIOD):
        raise MeasureError(f"the record ends at {end:g} s: neither at PD's rise nor well after its second fall")
    ends, means = cycle_average(t, vout, PERIOD, pd_fall, end)
    final, slope = settled_value(t, vout, ends, means, pd_rise - WAKE_REG, pd_rise)
    out = {
        "vout_v": final,
        "vout_slope_pct_per_us": slope,
        "light_ripple_mv": 1e3 * peak_to_peak(t, vout, pd_rise - WAKE_REG, pd_rise),
        "wake_overshoot_pct": excursion_pct(ends, means, pd_fall, pd_rise, final, +1),
    }
    case(out, "wake_us", ends, means, pd_fall, pd_rise, final, slope)
    if second:
        out["rewake_overshoot_pct"] = excursion_pct(ends, means, pd_fall2, end, final, +1)
        out["rewake_end_slope_pct_per_us"] = slope_pct_per_us(ends, means, end - WAKE_REG, end)
        case(out, "rewake_us", ends, means, pd_fall2, end, final, out["rewake_end_slope_pct_per_us"])
    return out


def events(t, vout, pd_fall, clk_start, release, back, stop1, start1, stop2, start2):
    """One run at 50 uA: PD falls with no clock and the clock starts late (C2); from regulation the
    load steps 50 -> 0 uA at release and back at back (C3); the clock stops over stop1..start1 and
    stop2..start2 (C1). Each case is judged against the microsecond before it."""
    end = t[-1]
    order = (pd_fall, clk_start, release - 2 * REG, release, back, stop1 - 2 * REG, stop1, start1,
             stop2 - 2 * REG, stop2, start2, end - 4e-6)
    if not all(a < b for a, b in zip(order, order[1:])):
        raise MeasureError("the record does not hold the late clock, two load steps and two clock gaps")
    ends, means = cycle_average(t, vout, PERIOD, pd_fall, end)
    ref, ref_slope = settled_value(t, vout, ends, means, release - REG, release)
    out = {
        "vout_v": ref,
        "vout_slope_pct_per_us": ref_slope,
        "late_noclk_v": float(np.max(vout[(t >= pd_fall) & (t <= clk_start)])),
        "late_overshoot_pct": excursion_pct(ends, means, pd_fall, release, ref, +1),
        "release_drift_mv": start_drift_mv(t, vout, release),
        "release_pct": excursion_pct(ends, means, release, back, ref, +1),
        "return_pct": excursion_pct(ends, means, back, stop1, ref, -1),
        "release_end_slope_pct_per_us": slope_pct_per_us(ends, means, back - REG, back),
    }
    case(out, "late_wake_us", ends, means, clk_start, release, ref, ref_slope)
    case(out, "release_back_us", ends, means, release, back, ref, out["release_end_slope_pct_per_us"])
    gaps = (("gap1", stop1, start1, stop2), ("gap2", stop2, start2, end))
    slopes = {}
    for name, stop, start, nxt in gaps:
        before, slopes[stop] = settled_value(t, vout, ends, means, stop - REG, stop)
        out[f"{name}_ref_v"] = before
        out[f"{name}_ref_slope_pct_per_us"] = slopes[stop]
    out["gap2_end_slope_pct_per_us"] = slopes[end] = slope_pct_per_us(ends, means, end - REG, end)
    case(out, "return_back_us", ends, means, back, stop1, ref, slopes[stop1])
    for name, stop, start, nxt in gaps:
        out[f"{name}_min_v"] = float(np.min(vout[(t >= stop) & (t <= start)]))
        out[f"{name}_peak_v"] = raw_peak(t, vout, stop, nxt)
        case(out, f"{name}_back_us", ends, means, start, nxt, out[f"{name}_ref_v"], slopes[nxt])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["wake", "events"])
    parser.add_argument("dir")
    for name in ("pd-fall", "pd-rise", "pd-fall2", "clk-start", "stop1", "start1", "stop2",
                 "start2", "release", "back"):
        parser.add_argument(f"--{name}", type=float)
    args = parser.parse_args(argv)
    needs = {"wake": ("pd_fall", "pd_rise", "pd_fall2"),
             "events": ("pd_fall", "clk_start", "release", "back", "stop1", "start1", "stop2", "start2")}
    try:
        times = [getattr(args, name) for name in needs[args.what]]
        if any(value is None for value in times):
            raise MeasureError(f"{args.what} needs --{' --'.join(n.replace('_', '-') for n in needs[args.what])}")
        t, wave = read_wrdata(os.path.join(args.dir, "bounded.dat"), ["vout"])
        found = {"wake": wake, "events": events}[args.what](t, wave["vout"], *times)
        ts, waves = read_wrdata(os.path.join(args.dir, "soa.dat"), NODES)
        if args.what == "events":
            found.update(sense_errors(ts, waves, args.release, args.back))
        soa = soa_figures(waves)
    except MeasureError as error:
        print(f"bounded.py: {error}", file=sys.stderr)
        return 1
    for note in found.pop(NOTES, []):
        print(f"bounded.py: {note}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, (volts, device, a, b) in sorted(soa.items()):
        print(f"{name} = {volts:.6g}")
        print(f"* {name}: {device}, {a} to {b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
