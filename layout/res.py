"""Resistors of kragen-pump's core: five rows of unit poly strips.

Each schematic resistor is one straight strip drawn as the kit's device: a body of the schematic's
w and l under the poly-resistor marker, and at each end a 2.08 um poly head with its 0.19 x 2.0 um
contact slot, li1 and met1.  The strips of a block stand side by side in one row under one implant
(res_high_po: RPM; res_xhigh_po: URPM), bottoms aligned, with a dummy strip at each end of the row,
tied to VSS at both ends, and a p+ substrate tap beside each dummy.  A string's units are linked
in column order, alternately above and below the row, on met2 tracks that their met1 stubs reach;
every net that leaves a block ends in a met2 pin on its top or bottom edge.

  loads():   R_B (kp_bias) and the op-amp's loads R1, R2, R5 (kp_oa): 39 kp_ru units in one row,
             so that every I*R drop tracks R_B.  R1A/R1B are common-centroid (ABBA), R2A/R2B
             interleaved with their centroids 0.2 pitch apart, R_B split in two halves at the ends.
  divider(): kp_div's eleven units, the three bottom ones between two groups of four top ones,
             and Z_m's R_m (kp_ea) among them, so that R_m tracks R_th.
  network(): R_in, R_in', R_f and R_f' (kp_ea, two kp_rn units each): R_in/R_in' on the outer
             four columns and R_f/R_f' on the inner four, each pair ABBA, so that all four share
             one centroid.
  replica(): npre's feed, four res_xhigh_po_0p35 units (kp_ea).
  sense():   kp_ovc's own string (VOUT, FBS, VSS), eleven units as the divider's eight over
             three, one centroid.
"""
import gdstk

from geom import Block, cuts, pin, rect, snap, via_stack
from layers import LI1, LICON, MCON, MET1, MET2, NPC, POLY, POLYRES, PSDM, RPM, TAP, URPM

HEAD = 2.08       # poly head beyond the body: contact slot 2.0 + 0.08 (li over the body edge)
SLOT = 2.0        # contact slot length (licon.1c)
SPACE = 0.48      # strip to strip, as the kit's array (poly.9)
TAP_GAP = 0.70    # strip poly to tap diffusion, over poly.9's 0.48 and clear of the implant
TAP_W = 0.41      # tap width: licon 0.17 + 2 x 0.12
IMP = {RPM: 0.2, NPC: 0.095}   # beyond the strips' poly (rpm.3; npc around the contacts)
TRACK = 0.32      # met2 track and met1 stub width: via1 0.15 + 2 x 0.085
TRACK_PITCH = 0.62
PIN = 0.5         # pin square on the edge
GAP = 0.3         # pins to tracks, tracks to the poly ends
EDGE = 0.2        # outline beyond the implants

HIGH = (0.69, RPM)     # res_high_po, w = 0.69
XHIGH = (0.35, URPM)   # res_xhigh_po_0p35


class String:
    """A series string: its units' lengths, its nodes' nets (len(units) + 1), and the band of its
    first node ('t' or 'b'); unit k joins node k and node k + 1, which sit in opposite bands."""

    def __init__(self, nets, units, start):
        assert len(nets) == len(units) + 1
        self.nets, self.units, self.start = nets, units, start

    def band(self, k):
        return self.start if k % 2 == 0 else {"t": "b", "b": "t"}[self.start]


def chain(first, prefix, last, n):
    """Nets of an n-unit string: first, prefix1 .. prefix(n-1), last."""
    return [first] + [f"{prefix}{i}" for i in range(1, n)] + [last]


def _row(name, device, pattern, strings, pins):
    """Draws one row.  pattern: one key of `strings` a column ('D' a dummy), the k-th column of a
    key being that string's unit k; pins: the nets that leave the block."""
    w, implant = device
    cell = gdstk.Cell(name)
    dummy_l = max(u for s in strings.values() for u in s.units)
    pitch = w + SPACE
    x_first = EDGE + 0.125 + TAP_W + TAP_GAP + w / 2

    # columns: (x, l, bottom net, top net)
    count = {k: 0 for k in strings}
    cols = []
    for i, key in enumerate(pattern):
        x = x_first + i * pitch
        if key == "D":
            cols.append((x, dummy_l, "VSS", "VSS"))
            continue
        s, k = strings[key], count[key]
        count[key] += 1
        lo, hi = (s.nets[k], s.nets[k + 1]) if s.band(k) == "b" else (s.nets[k + 1], s.nets[k])
        cols.append((x, s.units[k], lo, hi))
    assert all(count[k] == len(s.units) for k, s in strings.items())
    assert pattern[0] == "D" and pattern[-1] == "D"

    # nets in each band: {net: [column]}
    ends = {"b": {}, "t": {}}
    for i, (_, _, lo, hi) in enumerate(cols):
        ends["b"].setdefault(lo, []).append(i)
        ends["t"].setdefault(hi, []).append(i)
    for net in pins:
        assert net == "VSS" or (net in ends["b"]) != (net in ends["t"]), net
    for band in "bt":
        assert all(len(cs) > 1 or net in pins for net, cs in ends[band].items())

    # tracks: left-edge packing of each band's multi-end nets, track 0 next to the pins
    tracks, n_tr = {}, {}
    for band in "bt":
        used = []   # last column of each track
        for net, cs in sorted(ends[band].items(), key=lambda e: min(e[1])):
            if len(cs) > 1:
                t = next((j for j, last in enumerate(used) if last < min(cs)), len(used))
                used[t:t + 1] = [max(cs)]
                tracks[band, net] = t
        n_tr[band] = len(used)

    band_h = {b: PIN + GAP + n_tr[b] * TRACK_PITCH + GAP for b in "bt"}
    y_body = band_h["b"] + HEAD   # bottom of every body
    y_top_poly = y_body + dummy_l + HEAD
    height = y_top_poly + band_h["t"]

    def track_y(band, t):   # centre of track t
        c = PIN + GAP + t * TRACK_PITCH + TRACK / 2
        return c if band == "b" else height - c

    # strips
    for x, l, _, _ in cols:
        x0, x1 = x - w / 2, x + w / 2
        rect(cell, POLY, x0, y_body - HEAD, x1, y_body + l + HEAD)
        rect(cell, POLYRES, x0, y_body, x1, y_body + l)
        for ya, yb in ((y_body - HEAD, y_body + 0.08), (y_body + l - 0.08, y_body + l + HEAD)):
            rect(cell, LI1, x0, ya, x1, yb)
            rect(cell, MET1, x0, ya, x1, yb)
            cuts(cell, MCON, x0, ya, x1, yb)
        rect(cell, LICON, x - 0.095, y_body - SLOT, x + 0.095, y_body)
        rect(cell, LICON, x - 0.095, y_body + l, x + 0.095, y_body + l + SLOT)

    x_lo, x_hi = cols[0][0] - w / 2, cols[-1][0] + w / 2
    y_lo, y_hi = y_body - HEAD, y_top_poly
    rect(cell, implant, x_lo - IMP[RPM], y_lo - IMP[RPM], x_hi + IMP[RPM], y_hi + IMP[RPM])
    rect(cell, NPC, x_lo - IMP[NPC], y_lo - IMP[NPC], x_hi + IMP[NPC], y_hi + IMP[NPC])

    # substrate taps beside the dummies, each tied to its dummy's heads in li1
    x_tap = (EDGE + 0.125, x_hi + TAP_GAP)   # psdm encloses the tap by 0.125
    width = x_tap[1] + TAP_W + 0.125 + EDGE
    for tx, dx in zip(x_tap, (cols[0][0], cols[-1][0])):
        rect(cell, TAP, tx, y_lo, tx + TAP_W, y_hi)
        rect(cell, LI1, tx, y_lo, tx + TAP_W, y_hi)
        cuts(cell, LICON, tx, y_lo + 0.12, tx + TAP_W, y_hi - 0.12)
        rect(cell, LI1, tx, y_lo, dx, y_body + 0.08)
        rect(cell, LI1, tx, y_hi - HEAD - 0.08, dx, y_hi)
    rect(cell, PSDM, x_tap[0] - 0.125, y_lo - 0.125, width - EDGE, y_hi + 0.125)

    # stubs from the heads to their net's track and, at the net's first column, on to its pin
    block_pins = {}
    for band in "bt":
        out = -1 if band == "b" else 1   # away from the row
        for net, cs in ends[band].items():
            ty = track_y(band, tracks[band, net]) if (band, net) in tracks else None
            if ty is not None:
                xs = [cols[i][0] for i in cs]
                rect(cell, MET2, min(xs) - TRACK / 2, ty - TRACK / 2,
                     max(xs) + TRACK / 2, ty + TRACK / 2)
            for i in cs:
                x, l = cols[i][0], cols[i][1]
                head = y_body - HEAD if band == "b" else y_body + l + HEAD
                stops = []
                if ty is not None:
                    _via1(cell, x, ty)
                    stops.append(ty)
                if net in pins and i == min(cs):
                    edge = 0 if band == "b" else height
                    y0, y1 = sorted((edge, edge - out * PIN))
                    pin(cell, net, MET2, x - PIN / 2, y0, x + PIN / 2, y1)
                    box = (_r(x - PIN / 2), _r(y0), _r(x + PIN / 2), _r(y1))
                    block_pins.setdefault(net, []).append(box)
                    _via1(cell, x, (y0 + y1) / 2)
                    stops.append((y0 + y1) / 2)
                far = max(stops, key=lambda y: out * y) + out * TRACK / 2
                rect(cell, MET1, x - TRACK / 2, far, x + TRACK / 2, head - out * 0.5)
    return Block(cell, (0, 0, _r(width), _r(height)), block_pins)


def _via1(cell, x, y):
    """One via1 centred on (x, y), with its met1 and met2 pads."""
    via_stack(cell, MET1, MET2, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def _r(v):
    return round(snap(v), 3)


RU = 41.8    # kp_ru
RN = 233.0   # kp_rn
RD = 212.0   # kp_div's unit


def loads():
    """R_B and the op-amp's loads.  Pins: VDD, nh, NBIAS, o1a, o1b on top; o2a, o2b, OUT below;
    VSS on both edges."""
    strings = {
        "B": String(chain("nh", "nb", "NBIAS", 10), [RU] * 10, "t"),
        "P": String(chain("VDD", "r1a_", "o1a", 8), [RU] * 8, "t"),
        "Q": String(chain("VDD", "r1b_", "o1b", 8), [RU] * 8, "t"),
        "S": String(chain("VDD", "r2a_", "o2a", 5), [RU] * 5, "t"),
        "T": String(chain("VDD", "r2b_", "o2b", 5), [RU] * 5, "t"),
        "F": String(chain("VDD", "r5_", "OUT", 3), [RU] * 3, "t"),
    }
    pattern = ("D" + "BBBBB" + "STTSTSSTTS" + "PQQP" * 4 + "FFF" + "BBBBB" + "D")
    return _row("kp_res_loads", HIGH, pattern, strings,
                ["VDD", "nh", "NBIAS", "o1a", "o1b", "o2a", "o2b", "OUT", "VSS"])


def divider():
    """kp_div (VOUT, FB, VSS) and R_m (REFSS to rm_o).  Pins: VOUT, FB, REFSS on top; rm_o below;
    VSS on both edges.  The eight top units (T) stand in two groups of four either side of the three
    bottom ones (B), with R_m's two long units (M) between those: T, B and R_m share one centroid.
    R_m's short unit stands at the end."""
    pattern = "D" + "TTTTBMBMBTTTT" + "M" + "D"
    top, bottom = pattern.count("T"), pattern.count("B")
    strings = {
        "T": String(chain("VOUT", "d", "FB", top), [RD] * top, "t"),
        "B": String(chain("FB", "e", "VSS", bottom), [RD] * bottom, "tb"[top % 2]),  # from FB's band
        "M": String(["REFSS", "rm_1", "rm_2", "rm_o"], [RD, RD, 38.5], "t"),
    }
    return _row("kp_res_divider", HIGH, pattern, strings, ["VOUT", "FB", "REFSS", "rm_o", "VSS"])


def network():
    """R_in (rm_o to rin_o), R_in' (FB to rinp_o), R_f (nx to rf_o), R_f' (ny to rfp_o): every end
    pinned on top, VSS on both edges."""
    strings = {
        "A": String(chain("rm_o", "rin_m", "rin_o", 2), [RN] * 2, "t"),
        "F": String(chain("nx", "rf_m", "rf_o", 2), [RN] * 2, "t"),
        "G": String(chain("ny", "rfp_m", "rfp_o", 2), [RN] * 2, "t"),
        "C": String(chain("FB", "rinp_m", "rinp_o", 2), [RN] * 2, "t"),
    }
    pattern = "D" + "ACFGGFCA" + "D"
    return _row("kp_res_network", HIGH, pattern, strings,
                ["rm_o", "rin_o", "nx", "rf_o", "ny", "rfp_o", "FB", "rinp_o", "VSS"])


def replica():
    """npre's feed, npre to nre4 (pins on top), VSS on both edges."""
    strings = {"R": String(chain("npre", "nre", "nre4", 4), [175.0] * 4, "t")}
    return _row("kp_res_replica", XHIGH, "DRRRRD", strings, ["npre", "nre4", "VSS"])


RS = 360.0   # kp_ovc's sense unit


def sense():
    """kp_ovc's sense string (VOUT, FBS, VSS): eleven units, the three bottom ones (B) between two
    groups of four top ones (T), so that both share one centroid.  Pins: VOUT, FBS on top; VSS on
    both edges."""
    pattern = "D" + "TTTTBBBTTTT" + "D"
    top, bottom = pattern.count("T"), pattern.count("B")
    strings = {
        "T": String(chain("VOUT", "sa", "FBS", top), [RS] * top, "t"),
        "B": String(chain("FBS", "sb", "VSS", bottom), [RS] * bottom, "tb"[top % 2]),  # from FBS's band
    }
    return _row("kp_res_sense", HIGH, pattern, strings, ["VOUT", "FBS", "sa4", "VSS"])
