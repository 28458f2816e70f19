"""kp_core: the drawn core of kragen-pump (kp_bias, kp_ea with the op-amp kp_oa, kp_div, kp_ovc), assembled.

Usage: python3 layout/kp_core.py --out build/layout/kp_core.gds

The blocks of mim.py, res.py and mos.py stand in columns, each a stack of blocks with channels
between them, every column hung from one top channel over one bottom channel: from the left, the
divider's capacitors, kp_ovc's sense capacitors and their trims, and the integrator's, a channel of met4 trunks, the
long resistor rows (kp_ovc's sense string, divider, network, replica), and the op-amp's column (Miller capacitors, loads, amplifier,
switches, nx's second preset switch and the anti-windup, and the over-voltage comparator kp_ovc at its top) with its own trunks.  Some blocks stand upside down so that their pins face their
partners' across one channel.  Every pin's met2 stub runs into the channel at its edge, to a met3
track of its net there; a net found in more than one channel has a met4 trunk that each of its
tracks reaches, beside the op-amp's column if the net stays in it, else after the first column.
No met3 or met4 of the assembly runs over a MIM block, no met2 into a block.  The top cell labels
the ports VDD VSS PD HOLD SSDONE REF REFSS VOUT GATE OV npre, and FB.
"""
import argparse
import datetime
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

import mim
import mos
import res
from geom import cuts, pin, rect, snap
from layers import BOUNDARY, MET2, MET3, MET4, VIA2, VIA3

WIRE = 0.5      # met2 stub, met3 track and met4 trunk width (via2 and via3 landings fit in it)
PITCH = 1.0     # tracks and trunks: 0.5 apart (met3.2, met4.2: 0.3)
MARGIN = 1.0    # block edge to the nearest track's edge
APART = 3.0     # between columns
SPACE = {MET2: 0.14, MET3: 0.3, MET4: 0.3}

# columns, left to right, each a stack of blocks from the bottom up, hung from one top channel
COLUMNS = [["div_caps", "sense_caps", "sense_trim", "integrator"],
           ["sense"], ["divider"], ["network"], ["replica"],
           ["miller", "loads", "amplifier", "switches", "aw", "ovc"]]
# drawn upside down, so that their pins face their partners' (nx, ny up to R_f and R_f'; the
# op-amp's inputs up to the switches, its outputs down to the loads and Miller capacitors)
FLIP = {"integrator", "amplifier", "loads", "miller"}
# trunk order, left to right: each Miller node beside its own capacitor's other node (o1a by GATE,
# aux by o1b), the inputs either side of VSS
TRUNKS = ["NBIAS", "o1a", "GATE", "VDD", "aux", "o1b", "nh",
          "INM", "VSS", "INP", "nx", "ny", "FB", "rm_o", "REFSS", "VOUT", "FBS", "sa4", "o2a", "o2b", "rin_o",
          "rinp_o", "rf_o", "rfp_o", "npre", "nre4", "PD", "HOLD", "SSDONE", "REF", "OV"]
# kp_ovc's trims (XCSTA, XCSM), um square
TRIM_A, TRIM_M = 7.4, 11.0
RENAME = {"OUT": "GATE"}    # kp_oa's and kp_ea's OUT is kp_core's GATE
PORTS = ["VDD", "VSS", "PD", "HOLD", "SSDONE", "REF", "REFSS", "VOUT", "GATE", "FB", "OV", "npre"]


def blocks():
    made = {"div_caps": mim.div_caps(), "integrator": mim.integrator(), "miller": mim.miller(),
            "divider": res.divider(), "network": res.network(), "replica": res.replica(),
            "sense_caps": mim.sense_caps(), "sense_trim": mim.sense_trim(TRIM_A, TRIM_M), "sense": res.sense(),
            "switches": mos.switches(), "aw": mos.antiwindup(), "amplifier": mos.amplifier(), "loads": res.loads(),
            "ovc": mos.comparator()}
    for b in made.values():     # the blocks' own labels go: the top cell names the nets
        b.cell.remove(*b.cell.labels)
    return made


def pins_of(name, b):
    """[(net, edge, rect)]: each pin of block b as placed (upside down if in FLIP), edge 1 on top."""
    h, out = b.outline[3], []
    for n, rs in b.pins.items():
        for r in rs:
            edge = int(abs(r[3] - h) < 1e-6)
            assert edge or abs(r[1]) < 1e-6, (name, n, r)
            if name in FLIP:
                r, edge = (r[0], h - r[3], r[2], h - r[1]), 1 - edge
            out.append((RENAME.get(n, n), edge, r))
    return out


def channel_height(n):
    return 2 * MARGIN + (n - 1) * PITCH + WIRE


def core():
    made = blocks()
    pins = {name: pins_of(name, b) for name, b in made.items()}

    def facing(c, k, edge):
        """The channel that edge (1: top) of block k of column c faces."""
        col = COLUMNS[c]
        if edge:
            return (c, k + 1) if k + 1 < len(col) else "top"
        return (c, k) if k else "bottom"

    # each channel's nets: those of the block below it low, of the block above it high, so that
    # stubs from the two sides never meet; shared nets between
    sides = {}
    for c, col in enumerate(COLUMNS):
        for k, name in enumerate(col):
            for n, edge, _ in pins[name]:
                sides.setdefault(facing(c, k, edge), {}).setdefault(n, set()).add(edge)
    nets = {key: sorted(s, key=lambda n: ((0 in s[n]) - (1 in s[n]), TRUNKS.index(n))) for key, s in sides.items()}
    where = {}
    for key, ns in nets.items():
        for n in ns:
            where.setdefault(n, []).append(key)
    trunked = [n for n in TRUNKS if len(where.get(n, ())) > 1]
    # a net of the last column alone has its trunk right of it; any other, after the first column
    last = {n for name in COLUMNS[-1] for n, _, _ in pins[name]}
    last -= {n for col in COLUMNS[:-1] for name in col for n, _, _ in pins[name]}
    side = [[n for n in trunked if n not in last], [n for n in trunked if n in last]]
    # place: every column hangs from the top channel; the bottom channel is shared too
    h0 = channel_height(len(nets["bottom"]))
    heights = [sum(made[name].outline[3] for name in col)
               + sum(channel_height(len(nets[c, k])) for k in range(1, len(col))) for c, col in enumerate(COLUMNS)]
    place, chans, trunk_x, x = {}, {"bottom": 0.0, "top": h0 + max(heights)}, {}, 0.0
    for c, col in enumerate(COLUMNS):
        width = max(made[n].outline[2] for n in col)
        y = h0 + max(heights) - heights[c]
        for k, name in enumerate(col):
            b = made[name]
            if k:
                chans[c, k] = y
                y += channel_height(len(nets[c, k]))
            place[name] = (x + width - b.outline[2], y)     # flush right: MIM blocks against the trunks
            y += b.outline[3]
        x += width + APART
        if c in (0, len(COLUMNS) - 1):
            for i, n in enumerate(side[c > 0]):
                trunk_x[n] = x + i * PITCH + WIRE / 2
            x += len(side[c > 0]) * PITCH + APART
    track_y = {(key, n): y0 + MARGIN + i * PITCH + WIRE / 2 for key, y0 in chans.items() for i, n in enumerate(nets[key])}

    top = gdstk.Cell("kp_core")
    wires = []      # (layer, net, (x0, y0, x1, y1)) for the clearance check

    def wire(layer, net, x0, y0, x1, y1):
        r = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        rect(top, layer, *r)
        wires.append((layer, net, r))

    def via(cut, x, y):
        cuts(top, cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    span = {}   # (channel, net): x range of its track
    landed = {}     # (channel, net): x of its via2s
    for c, col in enumerate(COLUMNS):
        for k, name in enumerate(col):
            b, (bx, by) = made[name], place[name]
            if name in FLIP:
                top.add(gdstk.Reference(b.cell, (bx, by + b.outline[3]), x_reflection=True))
            else:
                top.add(gdstk.Reference(b.cell, (bx, by)))
            for n, edge, r in pins[name]:
                key = facing(c, k, edge)
                cx, ty = bx + (r[0] + r[2]) / 2, track_y[key, n]
                ey = by + made[name].outline[3] * edge      # from the edge that the pin touches
                wire(MET2, n, cx - WIRE / 2, ey, cx + WIRE / 2, ty + (WIRE / 2 if edge else -WIRE / 2))
                # one via2 where two stubs of the net meet the track overlapping (via2.2)
                if all(abs(cx - x2) >= 0.4 for x2 in landed.setdefault((key, n), [])):
                    via(VIA2, cx, ty)
                    landed[key, n].append(cx)
                lo, hi = span.get((key, n), (cx, cx))
                span[key, n] = (min(lo, cx - WIRE / 2), max(hi, cx + WIRE / 2))
    for (key, n), (lo, hi) in span.items():
        ty = track_y[key, n]
        if n in trunk_x:
            tx = trunk_x[n]
            lo, hi = min(lo, tx - WIRE / 2), max(hi, tx + WIRE / 2)
            via(VIA3, tx, ty)
        wire(MET3, n, lo, ty - WIRE / 2, hi, ty + WIRE / 2)
    for n in trunked:
        ys = [track_y[k, n] for k in where[n]]
        wire(MET4, n, trunk_x[n] - WIRE / 2, min(ys) - WIRE / 2, trunk_x[n] + WIRE / 2, max(ys) + WIRE / 2)
    check(wires, made, place)
    for n in PORTS:     # on the net's trunk, or else its track
        layer, r = next((layer, r) for layer in (MET4, MET3) for la, net, r in wires if (la, net) == (layer, n))
        pin(top, n, layer, *r)
    rect(top, BOUNDARY, 0, 0, x, chans["top"] + channel_height(len(nets["top"])))   # the outline
    return top


def check(wires, made, place):
    """Assembly wires of different nets keep their spacing; no met2 enters a block, and no met3 or
    met4 runs over a MIM block."""
    for i, (la, na, a) in enumerate(wires):
        for lb, nb, b in wires[i + 1:]:
            s = SPACE[la]
            if la == lb and na != nb and a[0] < b[2] + s and b[0] < a[2] + s and a[1] < b[3] + s and b[1] < a[3] + s:
                raise SystemExit(f"{na} and {nb} too close on {la}: {a} {b}")
    for name, (bx, by) in place.items():
        o = made[name].outline
        for la, n, a in wires:
            if (la == MET2 or name in ("div_caps", "integrator", "miller", "sense_caps", "sense_trim")) and \
                    a[0] < bx + o[2] - 1e-6 and bx + 1e-6 < a[2] and a[1] < by + o[3] - 1e-6 and by + 1e-6 < a[3]:
                raise SystemExit(f"{n} on {la} runs into {name}: {a}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    out = ap.parse_args().out
    lib = gdstk.Library()
    top = core()
    lib.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out, timestamp=datetime.datetime(2026, 1, 1))   # the same source, the same file
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"kp_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, wrote {out}")


if __name__ == "__main__":
    main()
