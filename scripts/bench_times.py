"""Print the wall time of each bench run of a sign-off run folder (build/signoff/NAME).

Each run leaves its command line (X.log.cmd, written as the run starts) beside its log (X.log,
closed as it ends); the difference of their times is the run's wall time.  Exits non-zero when the
folder holds no run, so that a missing sign-off run is not read as a fast one.
Usage: python3 scripts/bench_times.py build/signoff/kragen_pump
"""

import collections
import os
import sys


def runs(folder):
    spec = os.path.join(folder, "spec")
    found = []
    for root, _, files in os.walk(spec):
        for name in files:
            if name.endswith(".log.cmd"):
                log = os.path.join(root, name[:-4])
                if os.path.exists(log):
                    seconds = os.path.getmtime(log) - os.path.getmtime(os.path.join(root, name))
                    bench, point = os.path.relpath(root, spec).split(os.sep, 1) if os.sep in os.path.relpath(root, spec) else (os.path.relpath(root, spec), "")
                    found.append((bench, point, name[:-8], seconds))
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    found = runs(argv[1])
    if not found:
        print(f"bench_times: no bench run under {argv[1]}/spec", file=sys.stderr)
        return 1
    total = collections.defaultdict(float)
    longest = collections.defaultdict(float)
    count = collections.Counter()
    for bench, point, what, seconds in found:
        total[bench] += seconds
        longest[bench] = max(longest[bench], seconds)
        count[bench] += 1
    print(f"{'bench':<16} {'runs':>5} {'sum s':>9} {'longest s':>10}")
    for bench in sorted(total, key=lambda b: -total[b]):
        print(f"{bench:<16} {count[bench]:>5} {total[bench]:>9.1f} {longest[bench]:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
