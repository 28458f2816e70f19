"""Figures of the `top` bench from its waveforms (top.dat: VOUT and the supply source's current).

Usage: python3 benches/post/top.py DIR --pd-fall 1e-6 --step 22e-6 --pd-rise 30e-6 --pd-fall2 33e-6
Prints `name = number` lines; exits non-zero if any figure can't be measured.
Cycle averages are over whole 50 ns clock periods, counted from PD falling.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, average, cycle_average, excess_pct, first_crossing,  # noqa: E402
                     peak_to_peak, read_wrdata, settling_time, step_overshoot_pct)


def figures(path, pd_fall, step, pd_rise, pd_fall2, period=50e-9, settle=4e-6):
    t, wave = read_wrdata(path, ["vout", "isup"])
    vout, isup = wave["vout"], wave["isup"]
    if t[-1] < pd_fall2 + 2 * settle:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the second wake-up can settle")
    steady = (step - settle, step)  # regulation before the REF step
    ends, means = cycle_average(t, vout, period, pd_fall, pd_rise)
    final = average(t, vout, *steady)
    out = {"vout_v": final}
    out["ripple_mv"] = 1e3 * peak_to_peak(t, vout, step - settle / 2, step)
    out["idd_ma"] = -1e3 * average(t, isup, *steady)  # a supply source's current is negative
    before = ends <= step
    out["wake_us"] = 1e6 * settling_time(ends[before], means[before], pd_fall, final, 0.01)
    out["wake_overshoot_pct"] = excess_pct(ends, means, pd_fall, step, final)
    after = average(t, vout, pd_rise - settle / 2, pd_rise)
    out["vout_step_mv"] = 1e3 * (after - final)
    out["step_overshoot_pct"] = step_overshoot_pct(ends, means, step, pd_rise, final, after)
    window = (ends > step) & (ends <= pd_rise)
    band = abs(after - final) * 0.1
    out["step_settle_us"] = 1e6 * settling_time(ends[window], means[window], step, after, band / abs(after))
    # power-down from regulation, with the load removed (VOUT must be pulled to ground)
    out["pd_fall_us"] = 1e6 * (first_crossing(t, vout, 0.1, pd_rise, falling=True) - pd_rise)
    out["vout_pd_mv"] = 1e3 * average(t, vout, pd_fall2 - 0.5e-6, pd_fall2)
    # the second wake-up is judged against the regulated VOUT before PD rose (same REF, same load),
    # not against the end of the record, which need not have settled
    ends2, means2 = cycle_average(t, vout, period, pd_fall2, t[-1])
    final2 = after
    out["rewake_us"] = 1e6 * settling_time(ends2, means2, pd_fall2, final2, 0.01)
    out["rewake_overshoot_pct"] = excess_pct(ends2, means2, pd_fall2, t[-1], final2)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("dir")
    for name in ("pd-fall", "step", "pd-rise", "pd-fall2"):
        parser.add_argument(f"--{name}", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(os.path.join(args.dir, "top.dat"), args.pd_fall, args.step, args.pd_rise, args.pd_fall2)
    except MeasureError as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
