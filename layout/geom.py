"""Small drawing helpers shared by the core's layout modules: rectangles, labelled pins, contact arrays.

Every length is in um.  A Block is one drawn group: its cell, its outline and its terminals, each a
met2 rectangle that the assembly (kp_core.py) wires to.
"""
from dataclasses import dataclass, field
import math

import gdstk

from layers import LABEL, LICON, LI1, MCON, MET1, MET2, MET3, MET4, PIN, VIA1, VIA2, VIA3

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Draws one rectangle on layer (layer, datatype), corners snapped to the 5 nm grid."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def pin(cell, net, layer, x0, y0, x1, y1):
    """A labelled pin: drawing, pin purpose and a text label at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    lab = LABEL[layer]
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=lab[0], texttype=lab[1]))


# cut size, cut spacing, enclosure below, enclosure above (the larger, end-of-line values)
CUTS = {
    LICON: (0.17, 0.17, 0.08, 0.08),
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.065),
    VIA3: (0.20, 0.20, 0.09, 0.065),
}
STACK = [(LI1, MCON, MET1), (MET1, VIA1, MET2), (MET2, VIA2, MET3), (MET3, VIA3, MET4)]


def cuts(cell, cut, x0, y0, x1, y1):
    """Fills the box with as many cuts as fit, centred; returns how many."""
    size, space, _, _ = CUTS[cut]
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    cx0 = (x0 + x1 - wx) / 2
    cy0 = (y0 + y1 - wy) / 2
    for i in range(nx):
        for j in range(ny):
            x = cx0 + i * (size + space)
            y = cy0 + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Connects metal `bottom` to metal `top` (li1 .. met4) over the box, with each metal layer in
    between drawn over the box grown by its enclosure; the box must hold at least one cut of each."""
    order = [LI1, MET1, MET2, MET3, MET4]
    lo, hi = order.index(bottom), order.index(top)
    for below, cut, above in STACK[lo:hi]:
        size, _, enc_lo, enc_hi = CUTS[cut]
        n = cuts(cell, cut, x0, y0, x1, y1)
        assert n >= 1
        rect(cell, below, x0 - enc_lo, y0 - enc_lo, x1 + enc_lo, y1 + enc_lo)
        rect(cell, above, x0 - enc_hi, y0 - enc_hi, x1 + enc_hi, y1 + enc_hi)


@dataclass
class Block:
    """One drawn group: cell, outline (x0, y0, x1, y1) from its origin, and terminals by net name,
    each a list of met2 rectangles (x0, y0, x1, y1) that reach the outline's top or bottom edge."""
    cell: gdstk.Cell
    outline: tuple
    pins: dict = field(default_factory=dict)
