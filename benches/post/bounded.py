"""Figures of the benches that show VOUT bounded in every state (design review C1 to C4).

Usage (the times are each deck's timeline, in seconds):
  python3 benches/post/bounded.py wake DIR --pd-fall 0.5e-6 --pd-rise 16e-6 --pd-fall2 17e-6
  python3 benches/post/bounded.py events DIR --pd-fall 0.5e-6 --clk-start 4.5505e-6 --release 19e-6
      --back 29.5e-6 --stop1 43.53e-6 --start1 46.5505e-6 --stop2 60.53e-6 --start2 70.5505e-6
Each reads DIR/bounded.dat (VOUT) and DIR/soa.dat (the nodes of soa.NODES) and prints
`name = number` lines; it exits non-zero when a figure can't be measured. Cycle averages are over
whole 50 ns clock periods. A settling time is the time from its event until the cycle averages
stay within 1% of the value they are judged against; if they are still outside at the end of the
event's window, the figure is the window's length when that is longer than the row's limit
(`need`), so the row fails; otherwise the window can't decide it, and the figure is left out (said
on stderr), so its row reads as not measured and fails, while the bench's other figures stand.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, average, cycle_average, read_wrdata  # noqa: E402
from soa import read_soa, soa_figures  # noqa: E402

PERIOD = 50e-9
UNDECIDED = "undecided"  # a settling time that its window can't decide: the figure is left out
VOUT_NOM, VOUT_TOL = 3.30, 0.01  # the specification: VOUT within 1.0% of 3.30 V


def in_band(v):
    """Whether a settled VOUT is regulation at all: within the specification's band."""
    return abs(v - VOUT_NOM) <= VOUT_TOL * VOUT_NOM
BAND = 0.01      # "within 1%"
REG = 1e-6       # the window of regulation before an event that gives the value it is judged against


class Undecided(MeasureError):
    """A settling time that its window can't decide (not settled, window not past the limit)."""


def settled_or_left_out(out, name, *args):
    """out[name] = 1e6 x settle_within(*args), or the name under out[UNDECIDED] when the window
    can't decide it: the figure is then not printed, so its row reads as not measured. Returns
    whether the figure was decided."""
    try:
        out[name] = 1e6 * settle_within(*args)
        return True
    except Undecided as why:
        out.setdefault(UNDECIDED, []).append(f"{name}: {why}")
        return False


def leave_out(out, names, why):
    """Take figures out (their rows then read as not measured) and say why under out[UNDECIDED]:
    a figure judged against a value that VOUT never settled to is no figure."""
    for name in names:
        if name in out:
            del out[name]
            out.setdefault(UNDECIDED, []).append(f"{name}: {why}")


def settle_within(ends, means, event, stop, final, need):
    """Time from event until the averages in (event, stop] stay within BAND of final.

    Still outside at stop: the window's length if it is longer than need (a figure that fails a
    row whose limit is need), else MeasureError (the window can't decide it).
    """
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    window = (ends > event) & (ends <= stop + PERIOD / 2)
    if not np.any(window):
        raise MeasureError(f"no average between {event:g} and {stop:g} s")
    e, m = ends[window], means[window]
    outside = np.abs(m - final) > BAND * abs(final)
    if outside[-1]:
        length = stop - event
        if length > need:
            print(f"bounded.py: still outside 1% of {final:.4f} V at {stop:g} s", file=sys.stderr)
            return float(length)
        raise Undecided(f"still outside 1% of {final:.4f} V at {stop:g} s, and the window is not longer than {need:g} s")
    if not np.any(outside):
        return float(e[0] - event)
    return float(e[np.nonzero(outside)[0][-1] + 1] - event)


def excursion_pct(ends, means, start, stop, final, direction):
    """How far the averages in (start, stop] go beyond final, in % of final: up (+1) or down (-1)."""
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    window = (ends > start) & (ends <= stop + PERIOD / 2)
    if not np.any(window) or final == 0 or direction not in (1, -1):
        raise MeasureError("no average in the window, a final value of zero, or no direction")
    beyond = direction * (means[window] - final)
    return float(100 * np.max(beyond) / abs(final))


def raw_peak(t, v, start, stop):
    """The highest sample of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(v[inside]))


def start_drift_mv(t, vout, event):
    """How much VOUT's average moves between the two halves of the microsecond before event."""
    return 1e3 * abs(average(t, vout, event - REG / 2, event) - average(t, vout, event - REG, event - REG / 2))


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
    final = average(t, vout, pd_rise - 2 * REG, pd_rise)
    ends, means = cycle_average(t, vout, PERIOD, pd_fall, end)
    out = {
        "vout_v": final,
        "wake_overshoot_pct": excursion_pct(ends, means, pd_fall, pd_rise, final, +1),
    }
    settled = settled_or_left_out(out, "wake_us", ends, means, pd_fall, pd_rise, final, 20e-6)
    if second:
        out["rewake_overshoot_pct"] = excursion_pct(ends, means, pd_fall2, end, final, +1)
        settled_or_left_out(out, "rewake_us", ends, means, pd_fall2, end, final, 20e-6)
    if not settled:
        leave_out(out, ("vout_v", "wake_overshoot_pct", "rewake_overshoot_pct", "rewake_us"),
                  "VOUT had not settled before PD rose, so there is no regulated value to judge it by")
    elif not in_band(final):
        leave_out(out, ("wake_us", "wake_overshoot_pct", "rewake_overshoot_pct", "rewake_us"),
                  f"VOUT settled at {final:.4f} V, outside 3.30 V +- 1%: not regulation")
    return out


def events(t, vout, pd_fall, clk_start, release, back, stop1, start1, stop2, start2):
    """One run at 50 uA: PD falls with no clock and the clock starts late (C2); from regulation the
    load steps 50 -> 0 uA at release and back at back (C3); the clock stops over stop1..start1 and
    stop2..start2 (C1). Each case is judged against the microsecond of regulation before it."""
    end = t[-1]
    order = (pd_fall, clk_start, release - 2 * REG, release, back, stop1 - 2 * REG, stop1, start1,
             stop2 - 2 * REG, stop2, start2, end - 4e-6)
    if not all(a < b for a, b in zip(order, order[1:])):
        raise MeasureError("the record does not hold the late clock, two load steps and two clock gaps")
    ends, means = cycle_average(t, vout, PERIOD, pd_fall, end)
    ref = average(t, vout, release - REG, release)
    out = {
        "vout_v": ref,
        "late_noclk_v": float(np.max(vout[(t >= pd_fall) & (t <= clk_start)])),
        "late_overshoot_pct": excursion_pct(ends, means, pd_fall, release, ref, +1),
        "release_drift_mv": start_drift_mv(t, vout, release),
        "release_pct": excursion_pct(ends, means, release, back, ref, +1),
        "return_pct": excursion_pct(ends, means, back, stop1, ref, -1),
    }
    late = settled_or_left_out(out, "late_wake_us", ends, means, clk_start, release, ref, 20e-6)
    settled_or_left_out(out, "release_back_us", ends, means, release, back, ref, 10e-6)
    returned = settled_or_left_out(out, "return_back_us", ends, means, back, stop1, ref, 10e-6)
    if not late:
        leave_out(out, ("vout_v", "late_overshoot_pct", "release_pct", "release_back_us", "return_pct",
                        "return_back_us"),
                  "VOUT had not settled before the load step, so there is no regulated value to judge it by")
    elif not in_band(ref):
        late = False
        leave_out(out, ("late_wake_us", "late_overshoot_pct", "release_pct", "release_back_us", "return_pct",
                        "return_back_us"),
                  f"VOUT settled at {ref:.4f} V before the load step, outside 3.30 V +- 1%: not regulation")
    settled = late and returned
    for name, stop, start, nxt in (("gap1", stop1, start1, stop2), ("gap2", stop2, start2, end)):
        before = average(t, vout, stop - REG, stop)
        out[f"{name}_ref_v"] = before
        out[f"{name}_min_v"] = float(np.min(vout[(t >= stop) & (t <= start)]))
        out[f"{name}_peak_v"] = raw_peak(t, vout, stop, nxt)
        back = settled_or_left_out(out, f"{name}_back_us", ends, means, start, nxt, before, 20e-6)
        if settled and not in_band(before):
            settled = False
        if not settled:
            leave_out(out, (f"{name}_ref_v", f"{name}_back_us"),
                      "VOUT was not settled in its band before the clock stopped: no regulated value to judge it by")
        settled = back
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
        found = {"wake": wake, "events": events}[args.what](
            t, wave["vout"], *times)
        soa = soa_figures(read_soa(os.path.join(args.dir, "soa.dat")))
    except MeasureError as error:
        print(f"bounded.py: {error}", file=sys.stderr)
        return 1
    for why in found.pop(UNDECIDED, []):
        print(f"bounded.py: left out, {why}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, (volts, device, a, b) in sorted(soa.items()):
        print(f"{name} = {volts:.6g}")
        print(f"* {name}: {device}, {a} to {b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
