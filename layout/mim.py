"""kp_core's MIM capacitors (sky130_fd_pr__cap_mim_m3_1): the Miller pair, the integrator pair, the divider's units.

Each capacitor is a capm square on its own met3 bottom plate (the second terminal), its top plate a
met4 sheet on a via3 array (the first terminal). A bottom plate reaches met2 through a row of via2
in its lower margin or through met3 buses below the plates; a top plate reaches met2 from a met4
tab through an island of met3 (or a met3 bus) above the plates. Pins: bottom plates at the
outline's bottom edge, top plates at its top edge.
miller(): C_C2 (OUT over o1a) and C_C1 (aux over o1b) side by side, the one the mirror image of the
other, so that each sees the same plate, tab and neighbour. integrator(): C_f (INM over nx) and
C_f' (INP over ny) the same way. sense_trim(): kp_ovc's two trim capacitors, each on its own
VOUT plate. div_caps(): the 22 units of C_top, C_bot and C_m in one array of
six columns of four, each column one pair of nets, so that the ratio 3:8 and C_m = C_top + C_bot
are counts of one unit in one array; the two spare places hold shorted dummies so that every unit
has the same neighbours.
"""

import gdstk

from geom import Block, cuts, rect, snap, via_stack
from layers import CAPM, MET2, MET3, MET4, VIA2, VIA3

SUR = 0.2      # met3 around capm (capm.3: 0.14)
FOOT = 1.0     # lower margin of a plate, for its via2 row (Magic: no via2 under capm)
IN4 = 0.195    # met4 inside capm, as the kit's cell draws it (via3 0.26 in, met4 over via3 0.065)
V3IN = 0.26    # via3 inside capm (capm.4: 0.14)
V3ROW = 1.2    # via3 row pitch: rows of cuts at 0.4, the met4 sheet spreads between them
KEEP = 1.6     # capm to met3 of another net (Magic capm.11: 1.34; KLayout capm.2b_a: 1.2 from plate)
GAP = 2.0      # capm to capm (KLayout capm.2b: plates 1.2 apart; Magic capm.11 over the 0.2 plate)
EDGE = 1.5     # capm or pad to outline, so that met3 of the assembly may run along it
PINW = 1.0     # met2 pin width


def _via3_rows(cell, x0, y0, x1, y1):
    """Rows of via3 cuts over capm (x0, y0, x1, y1), V3IN inside its edges."""
    n = int((x1 - x0 - 2 * V3IN + 0.2) // 0.4)
    m = int((y1 - y0 - 2 * V3IN - 0.2) // V3ROW) + 1
    sx = snap((x0 + x1 - (0.4 * n - 0.2)) / 2)
    sy = snap((y0 + y1 - (V3ROW * (m - 1) + 0.2)) / 2)
    for j in range(m):
        y = sy + j * V3ROW
        for i in range(n):
            x = sx + i * 0.4
            rect(cell, VIA3, x, y, x + 0.2, y + 0.2)


def _unit(cell, x, y, w):
    """One capm of side w at (x, y): capm, via3 rows and its met4 sheet (the plate met3 is drawn apart)."""
    rect(cell, CAPM, x, y, x + w, y + w)
    _via3_rows(cell, x, y, x + w, y + w)
    rect(cell, MET4, x + IN4, y + IN4, x + w - IN4, y + w - IN4)


def _via2_row(cell, x0, x1, y):
    """A row of via2 centred at height y from x0 to x1, with its met2 strip (via2.5: 0.085 around)."""
    cuts(cell, VIA2, x0, y - 0.1, x1, y + 0.1)
    rect(cell, MET2, x0 - 0.085, y - 0.185, x1 + 0.085, y + 0.185)


def _island(cell, cx, y):
    """met4 down to met2 on a 2.0 x 0.6 via box whose met3 starts at height y; returns its met3 top."""
    via_stack(cell, MET2, MET4, cx - 1.0, y + 0.09, cx + 1.0, y + 0.69)    # met3 0.09 around the cuts
    return y + 0.78


def _box(x0, y0, x1, y1):
    return tuple(round(snap(v), 3) for v in (x0, y0, x1, y1))


def _pair(name, w, nets):
    """Two equal capacitors side by side, mirrored about the centre line: nets = ((top, bottom), (top, bottom))."""
    cell = gdstk.Cell(name)
    y0 = EDGE + FOOT                           # capm bottom
    top = y0 + w + KEEP + 0.78 + 0.6           # the islands, then room to the edge
    pins = {}
    for x, (t, b) in zip((EDGE, EDGE + w + GAP), nets):
        cx = x + w / 2
        _unit(cell, x, y0, w)
        rect(cell, MET3, x - SUR, y0 - FOOT, x + w + SUR, y0 + w + SUR)   # bottom plate
        _via2_row(cell, x + 0.5, x + w - 0.5, y0 - 0.6)
        pins[b] = [_box(cx - PINW / 2, 0, cx + PINW / 2, y0 - 0.415)]
        # top plate: met4 tab up to a met3 island KEEP above capm
        _island(cell, cx, y0 + w + KEEP)
        rect(cell, MET4, cx - 1.065, y0 + w - IN4, cx + 1.065, y0 + w + KEEP + 0.69)
        pins[t] = [_box(cx - PINW / 2, y0 + w + KEEP + 0.09, cx + PINW / 2, top)]
    for net in pins:
        rect(cell, MET2, *pins[net][0])
    return Block(cell, _box(0, 0, 2 * (EDGE + w) + GAP, top), pins)


def miller():
    """C_C2 (OUT over o1a) and C_C1 (aux over o1b), 33 x 33 um each (2.2 pF, eq. 10 of the op-amp)."""
    return _pair("kp_mim_miller", 33.0, (("OUT", "o1a"), ("aux", "o1b")))


def integrator():
    """C_f (INM over nx) and C_f' (INP over ny), 69.8 x 69.8 um each (9.75 pF)."""
    return _pair("kp_mim_integrator", 69.8, (("INM", "nx"), ("INP", "ny")))


# div_caps columns: (top net, bottom net, units); four places each, a spare place is a dummy
_COLUMNS = [("REFSS", "rm_o", 4), ("FB", "VSS", 4), ("REFSS", "rm_o", 4),
            ("VOUT", "FB", 3), ("FB", "VSS", 4), ("REFSS", "rm_o", 3)]   # C_m 11, C_bot 8, C_top 3
ROWS = 4


def div_caps():
    """The divider's C_top (XCT1-3, VOUT over FB), C_bot (XCB1-8, FB over VSS) and the replica C_m
    (XCM1-11, REFSS over rm_o): 24.5 x 24.5 um units (1.2 pF), six columns of four."""
    cell = gdstk.Cell("kp_mim_div")
    w = 24.5
    pitch = w + GAP
    y0 = EDGE + 3.1 + FOOT     # below the plates: rm_o bus, VSS bus and their edge room
    ytop = y0 + ROWS * pitch - GAP   # top of the last row's capm
    xl = [EDGE + c * pitch for c in range(len(_COLUMNS))]
    xr = xl[-1] + w
    # buses: rm_o (met3, one piece with its plates) and VSS below the plates, FB (one piece with the
    # C_top plate) and REFSS above them
    rm_bus = (xl[0] - SUR, y0 - 2.6, xr + SUR, y0 - 1.6)
    vss_bus = (xl[0] - SUR, y0 - 4.0, xr + SUR, y0 - 3.0)
    fb_bus = (xl[1] - SUR, ytop + KEEP, xl[4] + w + SUR, ytop + KEEP + 1.0)
    refss_bus = (xl[0] - SUR, ytop + KEEP + 1.4, xr + SUR, ytop + KEEP + 2.4)
    for b in (rm_bus, vss_bus, fb_bus, refss_bus):
        rect(cell, MET3, *b)
    iy = refss_bus[3] + 0.4                 # VOUT's island above the REFSS bus
    top = iy + 0.78 + 0.6
    pins = {"VSS": [], "rm_o": [], "FB": [], "REFSS": [], "VOUT": []}
    for x, (t, b, n) in zip(xl, _COLUMNS):
        cx = x + w / 2
        rect(cell, MET3, x - SUR, y0 - FOOT, x + w + SUR, ytop + SUR)       # the column's bottom plate
        dummy = n < ROWS   # the lowest place: its met4 tied to the plate below it, no strap up
        for r in range(ROWS):
            _unit(cell, x, y0 + r * pitch, w)
            if r > 1 or (r == 1 and not dummy):   # met4 strap from the place below
                rect(cell, MET4, cx - 1.5, y0 + r * pitch - GAP - IN4, cx + 1.5, y0 + r * pitch + IN4)
        if dummy:
            rect(cell, MET4, x + 1.0, y0 - 0.815, x + w - 1.0, y0 + 1.0)
            cuts(cell, VIA3, x + 1.065, y0 - 0.75, x + w - 1.065, y0 - 0.55)
        # bottom plate to its bus
        if b == "rm_o":
            rect(cell, MET3, x - SUR, rm_bus[3], x + w + SUR, y0 - FOOT)
        elif b == "VSS":
            _via2_row(cell, x + 0.5, x + w - 0.5, y0 - 0.6)
            cuts(cell, VIA2, cx - 0.3, vss_bus[1] + 0.3, cx + 0.3, vss_bus[3] - 0.3)
            pins["VSS"].append(_box(cx - PINW / 2, 0, cx + PINW / 2, y0 - 0.415))
        else:   # FB: the plate runs up into the FB bus
            rect(cell, MET3, x - SUR, ytop + SUR, x + w + SUR, fb_bus[1])
        # top plate: met4 tab up to its bus (or VOUT's island), via3 onto it
        tab_top = {"FB": fb_bus[3], "REFSS": refss_bus[3], "VOUT": iy + 0.69}[t]
        rect(cell, MET4, cx - 1.5, ytop - IN4, cx + 1.5, tab_top)
        if t == "VOUT":
            _island(cell, cx, iy)
            pins["VOUT"].append(_box(cx - PINW / 2, iy + 0.09, cx + PINW / 2, top))
        else:
            bus = fb_bus if t == "FB" else refss_bus
            cuts(cell, VIA3, cx - 1.3, bus[1] + 0.15, cx + 1.3, bus[3] - 0.15)
    # one pin each for rm_o (down to the bottom edge), FB and REFSS (up to the top edge), beside the tabs
    for net, bus, x in (("rm_o", rm_bus, xl[0] + w / 2), ("FB", fb_bus, xl[1] + w / 2 + 3.0),
                        ("REFSS", refss_bus, xl[0] + w / 2 + 3.0)):
        cuts(cell, VIA2, x - 0.3, bus[1] + 0.3, x + 0.3, bus[3] - 0.3)
        y0p, y1p = (0.0, bus[3] - 0.2) if net == "rm_o" else (bus[1] + 0.2, top)
        pins[net].append(_box(x - PINW / 2, y0p, x + PINW / 2, y1p))
    for net in pins:
        for p in pins[net]:
            rect(cell, MET2, *p)
    return Block(cell, _box(0, 0, xr + EDGE, top), pins)


# sense_caps columns: (bottom net, units); four places each, the spare place a dummy
_SENSE = [("VSS", 4), ("VOUT", 3), ("VSS", 4)]   # C_bot 8, C_top 3, FBS on every top plate


def sense_caps():
    """kp_ovc's C_top (XCST1-3, FBS over VOUT) and C_bot (XCSB1-8, FBS over VSS): 20 x 20 um units
    (0.81 pF), three columns of four, C_top's column between C_bot's two, so that the ratio 3:8
    is a count of one unit in one array; the spare place holds a shorted dummy.  FBS is on every
    top plate, so the bottom plates' own capacitance loads VOUT and VSS, not the tap."""
    cell = gdstk.Cell("kp_mim_sense")
    w = 20.0
    pitch = w + GAP
    y0 = EDGE + 3.1 + FOOT     # below the plates: VOUT bus, VSS bus and their edge room
    ytop = y0 + ROWS * pitch - GAP
    xl = [EDGE + c * pitch for c in range(len(_SENSE))]
    xr = xl[-1] + w
    vout_bus = (xl[0] - SUR, y0 - 2.6, xr + SUR, y0 - 1.6)
    vss_bus = (xl[0] - SUR, y0 - 4.0, xr + SUR, y0 - 3.0)
    fbs_bus = (xl[0] - SUR, ytop + KEEP, xr + SUR, ytop + KEEP + 1.0)
    for b in (vout_bus, vss_bus, fbs_bus):
        rect(cell, MET3, *b)
    top = fbs_bus[3] + 0.6
    pins = {"VSS": [], "VOUT": [], "FBS": []}
    for x, (b, n) in zip(xl, _SENSE):
        cx = x + w / 2
        rect(cell, MET3, x - SUR, y0 - FOOT, x + w + SUR, ytop + SUR)       # the column's bottom plate
        dummy = n < ROWS
        for r in range(ROWS):
            _unit(cell, x, y0 + r * pitch, w)
            if r > 1 or (r == 1 and not dummy):   # met4 strap from the place below
                rect(cell, MET4, cx - 1.5, y0 + r * pitch - GAP - IN4, cx + 1.5, y0 + r * pitch + IN4)
        if dummy:
            rect(cell, MET4, x + 1.0, y0 - 0.815, x + w - 1.0, y0 + 1.0)
            cuts(cell, VIA3, x + 1.065, y0 - 0.75, x + w - 1.065, y0 - 0.55)
        if b == "VOUT":
            rect(cell, MET3, x - SUR, vout_bus[3], x + w + SUR, y0 - FOOT)
        else:
            _via2_row(cell, x + 0.5, x + w - 0.5, y0 - 0.6)
            cuts(cell, VIA2, cx - 0.3, vss_bus[1] + 0.3, cx + 0.3, vss_bus[3] - 0.3)
            pins["VSS"].append(_box(cx - PINW / 2, 0, cx + PINW / 2, y0 - 0.415))
        # top plate: met4 tab up to the FBS bus, via3 onto it
        rect(cell, MET4, cx - 1.5, ytop - IN4, cx + 1.5, fbs_bus[3])
        cuts(cell, VIA3, cx - 1.3, fbs_bus[1] + 0.15, cx + 1.3, fbs_bus[3] - 0.15)
    for net, bus, x in (("VOUT", vout_bus, xl[1] + w / 2), ("FBS", fbs_bus, xl[0] + w / 2 + 3.0)):
        cuts(cell, VIA2, x - 0.3, bus[1] + 0.3, x + 0.3, bus[3] - 0.3)
        y0p, y1p = (0.0, bus[3] - 0.2) if net == "VOUT" else (bus[1] + 0.2, top)
        pins[net].append(_box(x - PINW / 2, y0p, x + PINW / 2, y1p))
    for net in pins:
        for p in pins[net]:
            rect(cell, MET2, *p)
    return Block(cell, _box(0, 0, xr + EDGE, top), pins)


def sense_trim(wa, wm):
    """kp_ovc's trims, side by side: XCSTA (FBS over VOUT, wa square), C_top's share of the tap's
    parasitics, and XCSM (sa4 over VOUT, wm square), the upper string's own capacitance.  Bottom
    plates (VOUT) at the bottom edge, top plates at the top edge, as _pair draws them."""
    cell = gdstk.Cell("kp_mim_sense_trim")
    y0 = EDGE + FOOT
    top = y0 + max(wa, wm) + KEEP + 0.78 + 0.6
    pins = {"VOUT": [], "FBS": [], "sa4": []}
    x = EDGE
    for w, t in ((wa, "FBS"), (wm, "sa4")):
        cx = snap(x + w / 2)
        _unit(cell, x, y0, w)
        rect(cell, MET3, x - SUR, y0 - FOOT, x + w + SUR, y0 + w + SUR)   # bottom plate
        _via2_row(cell, x + 0.5, x + w - 0.5, y0 - 0.6)
        pins["VOUT"].append(_box(cx - PINW / 2, 0, cx + PINW / 2, y0 - 0.415))
        _island(cell, cx, y0 + w + KEEP)
        rect(cell, MET4, cx - 1.065, y0 + w - IN4, cx + 1.065, y0 + w + KEEP + 0.69)
        pins[t].append(_box(cx - PINW / 2, y0 + w + KEEP + 0.09, cx + PINW / 2, top))
        x = x + w + GAP
    for net in pins:
        for p in pins[net]:
            rect(cell, MET2, *p)
    return Block(cell, _box(0, 0, x - GAP + EDGE, top), pins)
