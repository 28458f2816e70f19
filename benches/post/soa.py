"""Safe operating area: the largest voltage across any two terminals of each device class.

`signoff` checks no voltage across a device, so this is the project's own row. A bench that
judges it writes soa.dat with `wrdata soa.dat` and the vectors of NODES in that order (its
.save and wrdata lines name them; `soa_nodes` in each such deck is the same list). DEVICES names
every device that can see the pump's voltages or the supply's, with its terminals as nodes of
that list ("0" is ground): the pump's g5v0d10v5 switches and VOUT's pull-down; of the 1.8 V
devices, the pass device and its header, the rail's pull-down, the clock driver's finals (their
outputs P1..P2B between RAIL and ground), the logic and bias on VDD, and the amplifier's input on FB
and the comparator's on FBS, which follow VOUT.
Limits: 1.8 V devices at most 1.98 V (1.8 V + 10%), g5v0d10v5 at most 5.5 V.
"""

import itertools

import numpy as np

from measure import MeasureError, read_wrdata

# the order in which a deck writes soa.dat (top-level names in the deck in comments)
NODES = [
    "vdd",   # v(vdd): the macro's supply pin, after the bench's 1 ohm and 2 nH
    "vout",  # v(vout)
    "rail",  # v(xdut.rail)
    "gate",  # v(xdut.gate)
    "ns",    # v(xdut.xpass.ns): between the PD header and the pass device
    "pdi",   # v(xdut.pdi): the internal power-down from kp_seq
    "p1", "p1b", "p2", "p2b",          # v(xdut.p1) ...: the clock driver's outputs
    "a1", "b1", "mid", "a2", "b2",     # v(xdut.xpump.a1) ...: the pump's flying-cap tops and MID
    "fb",    # v(xdut.xcore.fb): the divider's tap
    "fbs",   # v(xdut.xcore.xovc_fbs): kp_ovc's own tap (its extracted name)
    "hold",  # v(xdut.hold): the header's gate from kp_seq
]

# class, device (instance in its block), terminals (drain, gate, source, body or the two ends)
DEVICES = [
    ("5v", "kp_pump XMN1A", ("a1", "b1", "rail", "rail")),
    ("5v", "kp_pump XMN1B", ("b1", "a1", "rail", "rail")),
    ("5v", "kp_pump XMP1A", ("a1", "b1", "mid", "mid")),
    ("5v", "kp_pump XMP1B", ("b1", "a1", "mid", "mid")),
    ("5v", "kp_pump XMN2A", ("a2", "b2", "mid", "mid")),
    ("5v", "kp_pump XMN2B", ("b2", "a2", "mid", "mid")),
    ("5v", "kp_pump XMP2A", ("a2", "b2", "vout", "vout")),
    ("5v", "kp_pump XMP2B", ("b2", "a2", "vout", "vout")),
    ("5v", "kp_pump XMPD", ("vout", "pdi", "0", "0")),
    ("5v", "kp_pump XMPM", ("mid", "pdi", "0", "0")),
    ("1v8", "kp_pass XMP", ("rail", "gate", "ns", "vdd")),
    ("1v8", "kp_pass XMH", ("ns", "hold", "vdd", "vdd")),
    ("1v8", "kp_pass XMD", ("rail", "pdi", "0", "0")),
    ("1v8", "kp_clkdrv XF1N/XF1P", ("p1", "rail", "0")),
    ("1v8", "kp_clkdrv XF3N/XF3P", ("p1b", "rail", "0")),
    ("1v8", "kp_clkdrv XF2N/XF2P", ("p2", "rail", "0")),
    ("1v8", "kp_clkdrv XF4N/XF4P", ("p2b", "rail", "0")),
    ("1v8", "logic, bias and amplifier on VDD", ("vdd", "0")),
    ("1v8", "kp_ea's input on FB", ("fb", "0", "vdd")),
    ("1v8", "kp_ovc's input on FBS", ("fbs", "0", "vdd")),
]

CLASSES = {"1v8": "soa_1v8_v", "5v": "soa_5v_v"}


def largest_across(waves, terminals):
    """The largest |v(a) - v(b)| over the record, over every pair of the terminals."""
    worst = None
    for a, b in itertools.combinations(terminals, 2):
        if a == b:
            continue
        try:
            va = waves[a] if a != "0" else 0.0
            vb = waves[b] if b != "0" else 0.0
        except KeyError as missing:
            raise MeasureError(f"no waveform for node {missing}") from None
        across = float(np.max(np.abs(np.asarray(va) - np.asarray(vb))))
        if worst is None or across > worst[0]:
            worst = (across, a, b)
    if worst is None:
        raise MeasureError(f"terminals {terminals} name no two different nodes")
    return worst


def soa_figures(waves, devices=DEVICES):
    """{figure: (volts, device, node a, node b)}: the worst device of each class."""
    out = {}
    for cls, name, terminals in devices:
        across, a, b = largest_across(waves, terminals)
        key = CLASSES[cls]
        if key not in out or across > out[key][0]:
            out[key] = (across, name, a, b)
    missing = set(CLASSES.values()) - set(out)
    if missing:
        raise MeasureError(f"no device of class {sorted(missing)}")
    return out


def read_soa(path):
    """The node waveforms of soa.dat, by the names of NODES."""
    _, waves = read_wrdata(path, NODES)
    return waves
