"""Figures of the whole-circuit benches from their waveforms (top.dat: VOUT and the supply current).

Usage:
  python3 benches/post/top.py wake DIR --pd-fall 1e-6 --step 19e-6
  python3 benches/post/top.py rewake DIR --pd-fall 1e-6 --pd-rise 14.5e-6 --pd-fall2 15.5e-6
`wake` reads bench `top` (first wake-up, regulation, REF step), `rewake` bench `top_pd` (power-down
from regulation and the second wake-up). Prints `name = number` lines; exits non-zero if any figure
can't be measured. Cycle averages are over whole 50 ns clock periods, counted from PD falling.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, average, cycle_average, excess_pct, first_crossing,  # noqa: E402
                     peak_to_peak, read_wrdata, settling_time, step_overshoot_pct)

PERIOD = 50e-9
SETTLE = 4e-6  # the regulation window before an event
BASE = 1e-6    # the window just before the REF step that gives the value it steps from
TAIL = 2e-6    # the window at the end of the record that gives the value after the REF step


def wake_figures(path, pd_fall, step):
    """First wake-up from PD falling, regulation before the REF step, and the step to the end."""
    t, wave = read_wrdata(path, ["vout", "isup"])
    vout, isup = wave["vout"], wave["isup"]
    end = t[-1]
    if step - SETTLE <= pd_fall or end < step + 2 * TAIL:
        raise MeasureError(f"the record ({t[0]:g}..{end:g} s) does not hold the wake-up, regulation and the step")
    steady = (step - SETTLE, step)
    ends, means = cycle_average(t, vout, PERIOD, pd_fall, end)
    final = average(t, vout, *steady)
    before_step = average(t, vout, step - BASE, step)
    out = {"vout_v": final}
    out["ripple_mv"] = 1e3 * peak_to_peak(t, vout, step - SETTLE / 2, step)
    out["idd_ma"] = -1e3 * average(t, isup, *steady)  # a supply source's current is negative
    before = ends <= step
    out["wake_us"] = 1e6 * settling_time(ends[before], means[before], pd_fall, final, 0.01)
    out["wake_overshoot_pct"] = excess_pct(ends, means, pd_fall, step, final)
    after = average(t, vout, end - TAIL, end)
    out["vout_step_mv"] = 1e3 * (after - before_step)
    out["step_overshoot_pct"] = step_overshoot_pct(ends, means, step, end, before_step, after)
    window = ends > step
    band = abs(after - before_step) * 0.1
    out["step_settle_us"] = 1e6 * settling_time(ends[window], means[window], step, after, band / abs(after))
    return out


def rewake_figures(path, pd_fall, pd_rise, pd_fall2):
    """Power-down from regulation (the load removed) and the second wake-up, judged against the
    regulated VOUT before PD rose (same REF, same load), not the end of the record."""
    t, wave = read_wrdata(path, ["vout", "isup"])
    vout = wave["vout"]
    end = t[-1]
    if not (pd_fall < pd_rise - SETTLE and pd_rise < pd_fall2 < end - SETTLE):
        raise MeasureError(f"the record ({t[0]:g}..{end:g} s) does not hold regulation, power-down and a wake-up")
    final = average(t, vout, pd_rise - SETTLE / 2, pd_rise)
    out = {"vout_before_pd_v": final}
    out["pd_fall_us"] = 1e6 * (first_crossing(t, vout, 0.1, pd_rise, falling=True) - pd_rise)
    out["vout_pd_mv"] = 1e3 * average(t, vout, pd_fall2 - 0.2e-6, pd_fall2)
    ends, means = cycle_average(t, vout, PERIOD, pd_fall2, end)
    out["rewake_us"] = 1e6 * settling_time(ends, means, pd_fall2, final, 0.01)
    out["rewake_overshoot_pct"] = excess_pct(ends, means, pd_fall2, end, final)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["wake", "rewake"])
    parser.add_argument("dir")
    parser.add_argument("--pd-fall", type=float, required=True)
    parser.add_argument("--step", type=float)
    parser.add_argument("--pd-rise", type=float)
    parser.add_argument("--pd-fall2", type=float)
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, "top.dat")
    try:
        if args.what == "wake":
            if args.step is None:
                raise MeasureError("wake needs --step")
            found = wake_figures(path, args.pd_fall, args.step)
        else:
            if args.pd_rise is None or args.pd_fall2 is None:
                raise MeasureError("rewake needs --pd-rise and --pd-fall2")
            found = rewake_figures(path, args.pd_fall, args.pd_rise, args.pd_fall2)
    except MeasureError as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
