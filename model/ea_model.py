#!/usr/bin/env python3
"""kp_oa in closed form: the error amplifier's three-stage, dual single-Miller op-amp.

The equations are those of "A three-stage operational amplifier with dual single-Miller
compensation", Section III (small-signal model and frequency compensation), equations (1) to (12),
in rad/s as there. `evaluate(values)` turns them into A0, poles, zeros, GBW and phase margin; the
command `python3 model/ea_model.py bench` (signoff bench `ea_model`) reads the values from an
ngspice operating point of kp_oa in the circuit of the bench `ea_ac` and compares the model with
that bench's AC analysis; `python3 model/ea_model.py paper` prints the paper's own example.

Paper symbol -> kp_oa (spice/kp_ea.spice), found by topology in the circuit, not by name:
  G_m1   first pair, XM1 (gate INP, drain o1a) and XM2 (gate INM, drain o1b):
         2 g_m,XM1 g_m,XM2 / (g_m,XM1 + g_m,XM2)
  G_m2   second pair, XM3 (gate o1a, drain o2a) and XM4 (gate o1b, drain o2b), the same mean
  G_m3   third pair, XM5 (gate o2a, drain aux) and XM6 (gate o2b, drain OUT), the same mean: their
         currents differ (the output sits at the pass gate's level, not at balance), and the
         harmonic mean is what a pair with a current-source tail passes to either drain
  R_o1   R1 (8 kp_ru units) || r_ds of XM1, XM2 (mean of the two sides)
  R_o2   R2 (5 units) || r_ds of XM3, XM4
  R_o3   R5 (3 units) || r_ds of XM6, its source held by XM5 (the pair's drain resistance)
  R_G    1/g_m of the diode XM7 (a pfet_01v8_lvt from VDD; the paper's Q_E7 is an n-channel diode)
         || its r_ds || r_ds of XM5: the auxiliary output's load, beside the main load R_o3
  C_C1   XCC1 (aux to o1b) plus its plates' wiring in parallel; C_C2 = XCC2 (OUT to o1a) likewise
  C_o2   node capacitance at o2a and o2b (mean): drains of XM3/XM4, gates of XM5/XM6 with their
         gate-drain capacitance times (1 + stage-3 gain) (Miller), R2's own capacitance, wiring
  C_L    everything at OUT but C_C2: the kp_pass gate, R5's and R_f's own capacitance, XM6's drain,
         wiring
  C_o1   node capacitance at o1a/o1b (the paper leaves it out: C_C >> C_o1); reported, not used
Where kp_oa differs from the paper's circuit: all loads are kit poly resistors, the auxiliary
diode is a pfet to VDD, the tails are the bias diode's 4/2 units (1:2:4) - none of this changes
the small-signal model of the paper's Fig. 2. The load at OUT is not a capacitor: it is the pass
device's gate (kp_pass) and the type-II network's R_f + C_f. C_f (9.75 pF) is a short above
1/(2 pi (R_o3 + R_f) C_f), tens of kHz, far below GBW, so across the band that sets GBW and phase
margin R_f is a resistor in parallel with R_o3 (`RL` below); A0 and p1 keep the DC R_o3.

The bench runs ea_ac's own deck through signoff's header and netlist, and treats its includes as
signoff treats a deck: a file whose cells the netlist holds is dropped, the others are kept. So
kp_pass comes from the netlist and kp_oa, kp_bias from spice/, exactly as ea_ac simulates them,
with kp_oa's schematic names (the drawn core's extracted netlist renumbers its devices), and
ngspice's @-vectors reach its devices in `signoff run` and with --schematic alike. The values
are printed right after ea_ac's operating point; ea_ac's own lines then print gbw_mhz and pm_deg,
the simulated figures. At the end of its control block ngspice writes T = -v(OUT)/v(INM)
of the AC analysis, and the bench writes it beside the model's loop gain on the same frequencies
into ea_bode.txt in its run folder, for the datasheet's plots.

Capacitances are summed at each node from the operating point: the devices' BSIM4 values (cgg,
cdd, capbd, ... which ngspice gives with m, intrinsic only) plus their overlap capacitances
(cgso, cgdo, cgbo of the instance's model times W nf m or L m), a gate-drain capacitance times
(1 + the stage's gain) where the drain is the next node of the signal path (Miller: XM3/XM4
into o1 with G_m2 R_o2, XM6 into o2b with G_m3 R_o3, XM5 into o2a with G_m3 R_G), the kit's
polysilicon-to-substrate capacitance that it lumps at each end of a resistor (summed along a
string weighted by the square of the signal's share at each node: about a third of the string's
total), the wiring capacitors that ea_ac adds from the drawn core's extraction, and the kit's
capacitors. C_C1 and C_C2 take the Miller plates' wiring beside them. Not counted: capacitance at
the pairs' common sources (AC ground for the differential signal; s3 moves by (g_m5 - g_m6)/
(g_m5 + g_m6) of it, under a quarter, so XM5/XM6's gate-source capacitance is slightly less than
counted), the bias-dependent overlap (cgsl, cgdl: under 10% of cgdo in this kit), the gate-drain
capacitance of XM1 as Miller (o1 swings a few % of INM near GBW), and inductance (not extracted).
C_o1 and aux's capacitance are reported as figures; the equations have no term for them (the
paper takes C_C >> C_o1; the bench prints both).

Corrections for kp_oa, each from kp_oa's node equations and applied in `evaluate` unless
as_printed=True (the derivations are beside the code):
  1. C_C1 weighs R_G/R_o3 in (3) and (10), not R_G/(2 R_o3).
  2. The p2-z1 pair of (4) and (7) cancels: it is o1's common mode, which the second pair rejects.
  3. INP is not driven: the unity-gain bench (and the type-II network) give it a source resistance
     R_s, so the first pair's gate-source capacitance makes a pole and a zero at INP.
  4. R_f loads OUT above its C_f's corner (RL above).
The phase margin is then 180 deg plus the phase of the loop gain (1) at its own unity-gain
frequency, the terms of (12) with every pole and zero that is left; GBW is that frequency.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

TWO_PI = 2 * math.pi


def par(*r):
    """Resistors in parallel."""
    return 1.0 / sum(1.0 / x for x in r)


def pair_gm(ga, gb):
    """A source-coupled pair's transconductance to either drain (times 2, as G_m in (2)) with a
    current-source tail: i = g_a g_b/(g_a + g_b) v_d, the harmonic mean of its devices' g_m."""
    return 2.0 * ga * gb / (ga + gb)


# --- Section III as printed: equations (2) to (12), rad/s --------------------------------------
# k_c1 is the share of R_G C_C1 in the Miller time constant: 1/2 in (3) and (10) as printed.

def a0(v):
    """(2) DC gain: three pairs, the last one single-ended (the 1/2)."""
    return 0.5 * v["Gm1"] * v["Ro1"] * v["Gm2"] * v["Ro2"] * v["Gm3"] * v["Ro3"]


def p1(v, k_c1=0.5):
    """(3) dominant pole: the joint Miller effect of C_C2 and C_C1 at the first stage."""
    return 2.0 / (v["Ro1"] * v["Gm2"] * v["Ro2"] * v["Gm3"]
                  * (v["Ro3"] * v["CC2"] + k_c1 * v["RG"] * v["CC1"]))


def p2(v):
    """(4) second pole (left form); the paper's approximation is 1/(R_o1 C_C1)."""
    return ((2 * v["Ro3"] * v["CC2"] + v["RG"] * v["CC1"])
            / (v["CC2"] * (2 * v["Ro1"] * (v["Ro3"] + v["RG"]) * v["CC1"]
                           + v["Ro2"] * v["Ro3"] * v["Co2"])))


def p3(v):
    """(5) third pole."""
    return 1.0 / (par(v["Ro3"], v["RG"]) * v["CL"] + v["Ro2"] * v["Co2"])


def p4(v):
    """(6) fourth pole, the equivalent second pole once p2-z1 and p3-z2 cancel."""
    return 1.0 / (par(v["Ro3"], v["RG"]) * v["CL"]) + 1.0 / (v["Ro2"] * v["Co2"])


def z1(v):
    """(7) first zero, near p2."""
    return 1.0 / (v["Ro1"] * (v["CC1"] + v["CC2"]))


def z2(v):
    """(8) second zero, near p3."""
    return 1.0 / (v["Ro2"] * v["Co2"])


def z3(v):
    """(9) the positive (right-half-plane) zero; negative in the form (1 + s/z) of (1)."""
    return -0.25 * v["Gm2"] * v["Ro2"] * v["Gm3"] / (v["CC1"] * v["CC2"] / (v["CC1"] + v["CC2"]))


def gbw(v, k_c1=0.5):
    """(10) GBW = A0 p1."""
    return v["Gm1"] / (v["CC2"] + k_c1 * v["RG"] / v["Ro3"] * v["CC1"])


def pm_eq12(v, k_c1=0.5):
    """(12) phase margin (deg): 90 - atan(GBW/p4), GBW from (10), as the paper's 65.8 deg."""
    return 90.0 - math.degrees(math.atan(gbw(v, k_c1) / p4(v)))


# --- kp_oa's corrections -------------------------------------------------------------------------
# 1. Weight of C_C1. With the pairs' tails as current sources, stage 3 drives OUT with
#    -K R_o3 D and aux with +K R_G D, D = v(o1a) - v(o1b), K = G_m2 R_o2 G_m3 / 2. The nodes o1a
#    and o1b (C_C2 from OUT to o1a, C_C1 from aux to o1b) give, with the stage gains large,
#      D (1 + s R_o1 K (R_o3 C_C2 + R_G C_C1)) = R_o1 G_m1 v_d,
#    so p1 = 2 / (R_o1 G_m2 R_o2 G_m3 (R_o3 C_C2 + R_G C_C1)) and
#    GBW = G_m1 / (C_C2 + (R_G/R_o3) C_C1): k_c1 = 1. Where T is -90 deg (100 kHz), ea_ac's |T| f
#    agrees with k_c1 = 1 within 1% at tt and misses by 12% with 1/2.
K_C1_KP_OA = 1.0
# 2. p2 and z1. The sum of the two node equations is o1's common mode, with its pole at
#    1/(R_o1 C_C) for C_C1 = C_C2 = C_C (the simplified (4)); the second pair's current-source tail
#    rejects it, so in kp_oa it does not reach OUT and p2, z1 cancel exactly (ea_ac shows no step in
#    |T| f between them). The paper's (10) and (12) leave the pair out too.
# 3. The input node: see input_node below.
# 4. R_f at OUT: see mid_band below.


def mid_band(v):
    """Values above the R_f C_f corner: R_o3 in parallel with the resistive load RL (R_f)."""
    if v.get("RL"):
        return dict(v, Ro3=par(v["Ro3"], v["RL"]))
    return v


def input_node(v, s):
    """v_d/v(INM) for the first pair with INP held through a source resistance R_s.

    The paper's loop gain is of the op-amp driven differentially. In ea_ac (and in the type-II
    network) INP is tied through R_s (R_in') and INM is driven, so the common source s1 follows
    INM and the pair's gate-source capacitance C_gs1 pulls INP after it. With g = G_m1 the pair's
    g_m, g_mb1 and g_ds1 each device's, g_t1 the tail's output conductance:
      s1 = k (v_inp + v_inm),  k = (g + s C_gs1) / (2 (g + g_mb1 + g_ds1 + s C_gs1) + g_t1)
      INP: v_inp (1/R_s + s C_g1) + s C_gs1 (v_inp - s1) = 0
    with C_g1 INP's other capacitance (gate-bulk, gate-drain to the quiet o1a). A pole near
    1/(R_s (C_g1 + C_gs1 (1 - k))) and a zero near 1/(R_s (C_g1 + C_gs1 (1 - 2 k))); the
    pair's differential current is G_m1 v_d.
    """
    rs = v.get("Rs")
    if not rs:
        return 1.0
    g = v["Gm1"]
    k = (g + s * v["Cgs1"]) / (2 * (g + v["gmb1"] + v["gds1"] + s * v["Cgs1"]) + v["gt1"])
    vinp = s * v["Cgs1"] * k / (1.0 / rs + s * v["Cg1"] + s * v["Cgs1"] * (1 - k))
    return 1.0 - vinp


def input_pole_zero(v):
    """The input node's pole and zero (rad/s) with k at its low-frequency value."""
    g = v["Gm1"]
    k = g / (2 * (g + v["gmb1"] + v["gds1"]) + v["gt1"])
    rs = v["Rs"]
    return (1.0 / (rs * (v["Cg1"] + v["Cgs1"] * (1 - k))),
            1.0 / (rs * (v["Cg1"] + v["Cgs1"] * (1 - 2 * k))))


def loop_gain(v, w, k_c1=K_C1_KP_OA):
    """The loop gain (1) at s = j w, with the corrections above: A0 p1/(s + p1) with A0 p1 the
    mid-band GBW, z2 over p3 and p4, the p2-z1 pair cancelled, z3 and its negative twin left out
    as the paper does (they sit far above p4, and their phases cancel), times the input node."""
    s = 1j * w
    vm = mid_band(v)
    return (input_node(v, s) * gbw(vm, k_c1) / (s + p1(v, k_c1))
            * (1 + s / z2(vm)) / ((1 + s / p3(vm)) * (1 + s / p4(vm))))


def crossover(v, k_c1=K_C1_KP_OA):
    """Unity-gain frequency (rad/s) of loop_gain: one root between GBW/100 and 10 GBW."""
    wg = gbw(mid_band(v), k_c1)
    f = lambda lw: abs(loop_gain(v, math.exp(lw), k_c1)) - 1.0
    lo, hi = math.log(wg / 100), math.log(wg * 10)
    if not f(lo) > 0 > f(hi):
        raise ValueError("the model's loop gain does not cross unity between GBW/100 and 10 GBW")
    return math.exp(brentq(f, lo, hi, xtol=1e-10))


def phase_margin(v, w, k_c1=K_C1_KP_OA):
    """(12) with every pole and zero that is left, at the crossover w (degrees):
    180 - atan(w/p1) - atan(w/p3) - atan(w/p4) + atan(w/z2) + arg(input node)."""
    vm = mid_band(v)
    d = math.degrees
    return (180.0 - d(math.atan(w / p1(v, k_c1))) - d(math.atan(w / p3(vm)))
            - d(math.atan(w / p4(vm))) + d(math.atan(w / z2(vm)))
            + d(math.atan2(input_node(v, 1j * w).imag, input_node(v, 1j * w).real)))


def evaluate(values, as_printed=False):
    """A0, poles, zeros (Hz; z3 negative: right half plane), GBW (Hz) and PM (deg).

    values: Gm1, Gm2, Gm3, Ro1, Ro2, Ro3, RG (ohm, S), CC1, CC2, Co2, CL (F); optional RL (the
    resistive load at OUT above C_f's corner) and the input node's Rs, Cgs1, Cg1, gmb1, gds1, gt1.
    as_printed: the equations exactly as the paper prints them (k_c1 = 1/2, no RL, no input node);
    GBW is (10) and PM is (12). Otherwise kp_oa's corrections apply, GBW is the loop gain's
    unity-gain frequency and PM its phase margin there, GBW_mid is the mid-band A0 p1 ((10) with
    k_c1 = 1), and p_in, z_in are the input node's pole and zero.
    """
    need = ("Gm1", "Gm2", "Gm3", "Ro1", "Ro2", "Ro3", "RG", "CC1", "CC2", "Co2", "CL")
    for key in need:
        x = values.get(key)
        if x is None or not math.isfinite(x) or x <= 0:
            raise ValueError(f"model value {key} missing or not a positive number: {x!r}")
    v = dict(values)
    if as_printed:
        v.pop("RL", None)
        v.pop("Rs", None)
        k = 0.5
    else:
        k = K_C1_KP_OA
    vm = mid_band(v)
    hz = lambda w: w / TWO_PI
    out = {
        "A0": a0(v),
        "p1": hz(p1(v, k)), "p2": hz(p2(vm)), "p3": hz(p3(vm)), "p4": hz(p4(vm)),
        "z1": hz(z1(vm)), "z2": hz(z2(vm)), "z3": hz(z3(vm)),
    }
    out["A0_dB"] = 20 * math.log10(out["A0"])
    if as_printed:
        out["GBW"] = hz(gbw(v, k))
        out["PM"] = pm_eq12(v, k)
        return out
    wu = crossover(v, k)
    out["GBW"] = hz(wu)
    out["PM"] = phase_margin(v, wu, k)
    out["GBW_mid"] = hz(gbw(vm, k))
    if v.get("Rs"):
        wp, wz = input_pole_zero(v)
        out["p_in"], out["z_in"] = hz(wp), hz(wz)
    return out


# --- The paper's own example (Section II-B, Section III and Table I) ---------------------------
PAPER_VALUES = {
    "Gm1": 105e-6, "Gm2": 210e-6, "Gm3": 420e-6,     # g_m R_i = 12.6 for each stage (Section II-B)
    "Ro1": 120e3, "Ro2": 60e3, "Ro3": 30e3,          # R_1,2, R_3,4, R_5 (Table I)
    "RG": 10e3,                                      # 1/g_m7 (Section III)
    "CC1": 400e-15, "CC2": 400e-15, "CL": 400e-15,   # Table I
    "Co2": 100e-15,                                  # "esteemed as around 100 fF" (Section III)
}
# The numbers printed at the end of Section III (Hz, degrees).
PAPER_PRINTED = {"A0": 1000, "p1": 35.8e3, "p2": 2.7e6, "p3": 17.7e6, "p4": 79.6e6,
                 "z1": 2.2e6, "z2": 26.5e6, "z3": -228e6, "GBW": 35.8e6, "PM": 65.8}


# --- Reading a SPICE circuit ---------------------------------------------------------------------

class BenchError(Exception):
    """The bench cannot give a figure: a missing file, device, value or a failed simulation."""


def logical_lines(text, title=False):
    """SPICE lines with continuations joined, comments and .control blocks dropped."""
    lines, control = [], False
    for i, raw in enumerate(text.splitlines()):
        if title and i == 0:
            continue
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if s.startswith("+"):
            if not lines:
                raise BenchError(f"continuation without a line: {s}")
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
    return lines


def split_params(tokens):
    """Positional tokens and name=value parameters (spaces around '=' allowed)."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos, params = [], {}
    for t in joined.split():
        if "=" in t:
            k, val = t.split("=", 1)
            params[k.lower()] = val
        else:
            pos.append(t.lower())
    return pos, params


def read_subckts(text, defs, title=False):
    """Add the subcircuits of a file's text to defs {name: (ports, lines)}; return top lines."""
    top, cur = [], None
    for line in logical_lines(text, title):
        low = line.lower()
        if low.startswith(".subckt"):
            pos, _ = split_params(line.split()[1:])
            cur = (pos[0], pos[1:], [])
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise BenchError(".ends without .subckt")
            defs[cur[0]] = (cur[1], cur[2])
            cur = None
            continue
        (cur[2] if cur else top).append(line)
    if cur is not None:
        raise BenchError(f"subcircuit {cur[0]} has no .ends")
    return top


SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
      "f": 1e-15, "a": 1e-18}


def spice_number(tok):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     tok.lower())
    if not m:
        raise BenchError(f"not a number: {tok}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


class Dev:
    """A leaf element of the flattened circuit: kind mos, res (kit poly), mim, c, r, l, v, other."""

    def __init__(self, kind, name, nodes, model="", params=None):
        self.kind, self.name, self.nodes, self.model = kind, name, nodes, model
        self.params = params or {}

    def __repr__(self):
        return f"{self.kind}:{self.name}{self.nodes}"


def kit_kind(model):
    if re.match(r"sky130_fd_pr__[np]fet", model):
        return "mos"
    if model.startswith("sky130_fd_pr__res_high_po"):
        return "res"
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "mim"
    if model.startswith("sky130_fd_pr__"):
        return "other"
    return None


def at_name(letter, path, local):
    """ngspice's name of an element inside subcircuit instances path (list)."""
    if not path:
        return local
    return letter + "." + ".".join(path) + "." + local


def flatten(lines, defs, path=(), nodemap=None, out=None):
    """Leaf devices of lines (a deck's top level or a subcircuit body), with global node names."""
    out = [] if out is None else out
    nodemap = nodemap or {}

    def node(n):
        if n == "0":
            return "0"
        if n in nodemap:
            return nodemap[n]
        return ".".join(list(path) + [n]) if path else n

    for line in lines:
        if line.startswith("."):
            continue
        tok = line.split()
        name = tok[0].lower()
        letter = name[0]
        if letter == "x":
            pos, params = split_params(tok[1:])
            sub = pos[-1]
            nodes = [node(n) for n in pos[:-1]]
            kind = kit_kind(sub)
            if kind:
                out.append(Dev(kind, at_name("x", list(path), name) if path else name, nodes, sub,
                               params))
                out[-1].path = list(path) + [name]
                continue
            if sub not in defs:
                raise BenchError(f"subcircuit {sub} of {name} is not defined")
            ports, body = defs[sub]
            if len(ports) != len(nodes):
                raise BenchError(f"{name}: {len(nodes)} nodes for {sub}'s {len(ports)} ports")
            flatten(body, defs, tuple(path) + (name,), dict(zip(ports, nodes)), out)
        elif letter in "rclv":
            pos, params = split_params(tok[1:])
            d = Dev(letter, at_name(letter, list(path), name), [node(pos[0]), node(pos[1])],
                    params=params)
            d.value_tokens = pos[2:]
            out.append(d)
        else:
            pos, _ = split_params(tok[1:])
            out.append(Dev("other", at_name(letter, list(path), name), [node(n) for n in pos]))
    return out


# --- The bench's circuit: ea_ac's deck with kp_oa's values printed after its operating point -----

EA_AC = "benches/ea_ac.sp"
MOS_VECTORS = ("gm", "gds", "gmbs", "id", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "capbd",
               "w", "l", "nf", "m")
MOS_MODEL = ("cgso", "cgdo", "cgbo")
RES_MODEL = ("tc1", "tc2", "tnom")


class Circuit:
    """ea_ac's circuit, flattened, with kp_oa's nodes and devices found by topology."""

    def __init__(self, deck_text, deck_dir, netlist_text):
        self.defs = {}
        read_subckts(netlist_text, self.defs)
        in_netlist = set(self.defs)
        self.deck_lines = deck_text.splitlines()
        self.kept = []                     # the deck with includes resolved as signoff does
        for raw in self.deck_lines:
            m = re.match(r"\s*\.include\s+(\S+)", raw, re.I)
            if not m:
                self.kept.append(raw)
                continue
            path = os.path.normpath(os.path.join(deck_dir, m.group(1).strip("'\"")))
            if not os.path.isfile(path):
                raise BenchError(f"{EA_AC} includes {path}, which is missing")
            with open(path) as fh:
                text = fh.read()
            own = {}
            read_subckts(text, own)
            if own and set(own) <= in_netlist:
                self.kept.append(f"* {m.group(0).strip()}: taken from the netlist")
                continue
            if set(own) & in_netlist:
                raise BenchError(f"{path} defines some of the netlist's cells, not all: "
                                 f"{sorted(set(own) & in_netlist)}")
            for k, d in own.items():
                self.defs.setdefault(k, d)
            self.kept.append(f".include {os.path.abspath(path)}")
        top = read_subckts(deck_text, self.defs, title=True)
        top = [ln for ln in top if not ln.lower().startswith(".include")]
        self.top = logical_lines("\n".join(top))
        self.devs = flatten(self.top, self.defs)
        self._find_kp_oa()

    # -- topology --
    def at(self, node):
        return [d for d in self.devs if node in d.nodes]

    def _find_kp_oa(self):
        inst = [ln for ln in self.top if ln.lower().startswith("x") and
                split_params(ln.split()[1:])[0][-1] == "kp_oa"]
        if len(inst) != 1:
            raise BenchError(f"{EA_AC} must instantiate kp_oa once, found {len(inst)}")
        pos, _ = split_params(inst[0].split()[1:])
        ports, _ = self.defs["kp_oa"]
        self.oa = inst[0].split()[0].lower()
        pm = dict(zip(ports, pos[:-1]))
        for p in ("vdd", "inp", "inm", "out"):
            if p not in pm:
                raise BenchError(f"kp_oa has no port {p.upper()}")
        self.vdd, self.inp, self.inm, self.out = pm["vdd"], pm["inp"], pm["inm"], pm["out"]
        mos = [d for d in self.devs if d.kind == "mos" and d.path[0] == self.oa]
        self.mos = mos

        def pair(gates):
            found = [[d for d in mos if d.nodes[1] == g] for g in gates]
            if any(len(f) != 1 for f in found) or found[0][0].nodes[2] != found[1][0].nodes[2]:
                raise BenchError(f"kp_oa: no source-coupled pair on gates {gates}")
            return found[0][0], found[1][0]

        self.m1a, self.m1b = pair((self.inp, self.inm))
        self.o1a, self.o1b = self.m1a.nodes[0], self.m1b.nodes[0]
        self.m2a, self.m2b = pair((self.o1a, self.o1b))
        self.o2a, self.o2b = self.m2a.nodes[0], self.m2b.nodes[0]
        m3 = pair((self.o2a, self.o2b))
        if m3[1].nodes[0] == self.out:
            self.m3aux, self.m3out = m3
        elif m3[0].nodes[0] == self.out:
            self.m3out, self.m3aux = m3
        else:
            raise BenchError("kp_oa: no third-stage drain on OUT")
        self.aux = self.m3aux.nodes[0]
        diode = [d for d in mos if d.nodes[0] == d.nodes[1] == self.aux]
        if len(diode) != 1:
            raise BenchError("kp_oa: no diode load at the auxiliary output")
        self.diode = diode[0]
        self.tails = {}
        for pr in ((self.m1a, self.m1b), (self.m2a, self.m2b), (self.m3aux, self.m3out)):
            s = pr[0].nodes[2]
            self.tails[s] = [d for d in mos if d.nodes[0] == s and d not in pr]
            if not self.tails[s]:
                raise BenchError(f"kp_oa: no tail at {s}")
        self.ac_ground = self._ac_grounds()
        # Miller capacitors: capacitive elements between the outputs and the first stage
        self.cc2 = self._caps_between(self.out, self.o1a)
        self.cc1 = self._caps_between(self.aux, self.o1b)
        wrong = self._caps_between(self.out, self.o1b) + self._caps_between(self.aux, self.o1a)
        if wrong:
            raise BenchError("Miller capacitor on the wrong first-stage output "
                             f"({', '.join(d.name for d in wrong)}): each local loop is then "
                             "positive and the closed forms do not apply")
        if not self.cc1 or not self.cc2:
            raise BenchError("kp_oa: a Miller capacitor is missing")

    def _ac_grounds(self):
        g = {"0"}
        for d in self.devs:
            if d.kind == "v" and "0" in d.nodes:
                toks = [t.lower() for t in d.value_tokens]
                if "ac" in toks and spice_number(toks[toks.index("ac") + 1]) != 0:
                    continue
                g.update(d.nodes)
        return g

    def _caps_between(self, a, b):
        return [d for d in self.devs if d.kind in ("c", "mim") and set(d.nodes) == {a, b}]

    def loads(self, node):
        """Resistor strings at node, each as (units, far node)."""
        out, seen = [], set()
        for r in [d for d in self.at(node) if d.kind == "res"]:
            if id(r) in seen:
                continue
            units, far = self.chain_from(node, r)
            seen.update(id(u) for u, _ in units)
            out.append((units, far))
        return out

    def chain_from(self, node, first):
        """Kit resistors in series from node through first, across nodes that hold nothing else;
        returns the units, each with True where it is entered at its r0 end, and the far node."""
        units, cur, r = [], node, first
        while True:
            far = r.nodes[1] if r.nodes[0] == cur else r.nodes[0]
            units.append((r, r.nodes[0] == cur))
            nxt = [d for d in self.at(far) if d.kind == "res" and d is not r]
            if len(self.at(far)) != 2 or len(nxt) != 1:
                return units, far
            cur, r = far, nxt[0]

    # -- what to print --
    def probe_lines(self):
        """ngspice lines printing every value the model needs, each on a line of its own."""
        lines = []
        for d in self.devs:
            if d.kind == "mos" and self.needed(d):
                mname = at_name("m", d.path, "m" + d.model)
                lines += [f"print @{mname}[{p}]" for p in MOS_VECTORS]
                lines += [f"echo showmod_begin {mname}", f"showmod {mname} : {' '.join(MOS_MODEL)}",
                          "echo showmod_end"]
            elif d.kind == "res" and self.needed(d):
                for part in ("rhead", "rbody"):
                    rname = at_name("r", d.path, part)
                    lines += [f"print @{rname}[resistance]", f"echo showmod_begin {rname}",
                              f"showmod {rname} : {' '.join(RES_MODEL)}", "echo showmod_end"]
                for end in ("xc0", "xc1"):
                    lines.append(f"print @{at_name('c', d.path + [end], 'c0')}[capacitance]")
            elif d.kind == "mim" and self.needed(d):
                lines.append(f"print @{at_name('c', d.path, 'c1')}[capacitance]")
            elif d.kind == "c" and self.needed(d):
                lines.append(f"print @{d.name}[capacitance]")
            elif d.kind == "r" and self.needed(d):
                lines.append(f"print @{d.name}[resistance]")
        return lines

    def nodes_of_interest(self):
        return {self.inp, self.o1a, self.o1b, self.o2a, self.o2b, self.aux, self.out}

    def needed(self, d):
        if not hasattr(self, "_needed"):
            want = set()
            for n in self.nodes_of_interest():
                for x in self.at(n):
                    want.add(id(x))
                for units, _ in self.loads(n):
                    want.update(id(u) for u, _ in units)
            for s, ts in self.tails.items():
                want.update(id(t) for t in ts)
            want.update(id(x) for x in (self.m1a, self.m1b, self.m2a, self.m2b, self.m3aux,
                                        self.m3out, self.diode))
            self._needed = want
        return id(d) in self._needed


# --- ngspice output ------------------------------------------------------------------------------

def parse_log(text):
    """Values printed by ngspice: '@dev[param] = x', 'name = x', and showmod tables between
    'showmod_begin NAME' and 'showmod_end' (as NAME[param]). A value that is not a finite
    number is an error; so is a name printed twice with two values."""
    vals = {}

    def put(k, x):
        try:
            f = float(x)
        except ValueError:
            raise BenchError(f"garbled value for {k}: {x!r}")
        if not math.isfinite(f):
            raise BenchError(f"non-finite value for {k}: {x!r}")
        if k in vals and vals[k] != f:
            raise BenchError(f"{k} printed twice, {vals[k]} and {f}")
        vals[k] = f

    block = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("showmod_begin"):
            parts = line.split()
            if len(parts) != 2:
                raise BenchError(f"garbled line: {line!r}")
            block = parts[1].lower()
            continue
        if line == "showmod_end":
            block = None
            continue
        if block is not None:
            parts = line.split()
            if len(parts) == 2 and parts[0].lower() in MOS_MODEL + RES_MODEL:
                put(f"{block}[{parts[0].lower()}]", parts[1])
            continue
        m = re.fullmatch(r"(@?[\w.\[\]:#]+)\s*=\s*(\S+)", line)
        if m:
            put(m.group(1).lower(), m.group(2))
    return vals


def check_log(text, etext, rc):
    """The values of a finished ngspice run and its temperature; a failed run is an error."""
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc}")
    bad = [ln for ln in (text + "\n" + etext).splitlines() if re.search(r"\berror\b", ln, re.I)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0].strip()}")
    if "ea_model_values_begin" not in text or "ea_model_values_end" not in text:
        raise BenchError("ngspice stopped before printing the values")
    temps = set(re.findall(r"Doing analysis at TEMP = (\S+)", text))
    if len(temps) != 1:
        raise BenchError(f"no single simulation temperature in the log: {sorted(temps)}")
    vals = parse_log(text)
    sim_figures(vals)
    return vals, float(temps.pop())


def sim_figures(vals):
    """ea_ac's own figures as it prints them: gbw_mhz, pm_deg, a0_db."""
    out = {}
    for k in ("gbw_mhz", "pm_deg", "a0_db"):
        if k not in vals:
            raise BenchError(f"ea_ac's figure {k} was not printed")
        out[k] = vals[k]
    return out


class Values:
    """The model's small-signal values from the printed operating point of the circuit."""

    def __init__(self, ckt, vals, temp):
        self.c, self.v, self.temp = ckt, vals, temp

    def get(self, key):
        if key not in self.v:
            raise BenchError(f"value {key} missing from ngspice's output")
        return self.v[key]

    def mos(self, d, p):
        return self.get(f"@{at_name('m', d.path, 'm' + d.model)}[{p}]")

    def mos_model(self, d, p):
        return self.get(f"{at_name('m', d.path, 'm' + d.model)}[{p}]")

    def overlaps(self, d):
        """Gate-source, gate-drain, gate-bulk overlap capacitances (F) of a device."""
        w = self.mos(d, "w") * self.mos(d, "nf") * self.mos(d, "m")
        l_ = self.mos(d, "l") * self.mos(d, "m")
        return (self.mos_model(d, "cgso") * w, self.mos_model(d, "cgdo") * w,
                self.mos_model(d, "cgbo") * l_)

    def res_ohm(self, d):
        """A kit poly resistor at the simulated temperature: head plus body, each R (1 + tc1 dT +
        tc2 dT^2) as ngspice applies it (its printed resistance is the nominal one)."""
        total = 0.0
        for part in ("rhead", "rbody"):
            n = at_name("r", d.path, part)
            dt = self.temp - self.get(f"{n}[tnom]")
            total += self.get(f"@{n}[resistance]") * (1 + self.get(f"{n}[tc1]") * dt
                                                     + self.get(f"{n}[tc2]") * dt * dt)
        return total

    def res_caps(self, d):
        return (self.get(f"@{at_name('c', d.path + ['xc0'], 'c0')}[capacitance]"),
                self.get(f"@{at_name('c', d.path + ['xc1'], 'c0')}[capacitance]"))

    def cap(self, d):
        if d.kind == "mim":
            return self.get(f"@{at_name('c', d.path, 'c1')}[capacitance]")
        return self.get(f"@{d.name}[capacitance]")

    def string(self, units):
        """Total resistance of a string from its start, and its own capacitance seen there:
        the kit's end capacitors weighted by the square of the signal's share at each node
        (x = resistance still to go / total; the far end is at AC ground)."""
        rs = [self.res_ohm(u) for u, _ in units]
        total = sum(rs)
        cap, togo = 0.0, total
        for (u, forward), r in zip(units, rs):
            c_near, c_far = self.res_caps(u) if forward else self.res_caps(u)[::-1]
            cap += c_near * (togo / total) ** 2
            togo -= r
            cap += c_far * (togo / total) ** 2
        return total, cap

    def node(self, n, miller):
        """Capacitance at node n to AC ground (the Miller capacitors apart), and the resistors
        there: kit strings as (resistance, far node), plain resistors as ("r", element).
        miller: {device name: gain magnitude from its gate to its drain}, for the gate-drain
        capacitance of devices whose gate is on n."""
        c = self.c
        cap, strings = 0.0, []
        skip = set(id(d) for d in c.cc1 + c.cc2)
        for d in c.at(n):
            if id(d) in skip:
                continue
            if d.kind == "mos":
                dd, gg, ss, bb = d.nodes
                cgso, cgdo, cgbo = self.overlaps(d)
                q = lambda p: self.mos(d, p)
                if dd == n and gg == n:            # diode: gate and drain move together
                    if ss == n or bb == n:
                        raise BenchError(f"{d.name}: source or bulk on {n}")
                    cap += q("cgg") + q("cgd") + q("cdg") + q("cdd") + q("capbd") + cgso + cgbo
                elif dd == n:
                    cap += q("cdd") + q("capbd") + cgdo
                elif gg == n:
                    a = miller.get(d.name, 0.0)
                    cap += q("cgg") + cgso + cgbo + cgdo + a * (-q("cgd") + cgdo)
                else:
                    raise BenchError(f"{d.name}: source or bulk on {n}, not modelled")
            elif d.kind in ("c", "mim"):
                cap += self.cap(d)       # to ground, or to a node held elsewhere
            elif d.kind == "res":
                continue                 # strings below
            elif d.kind == "l":
                continue                 # ea_ac's 1 GH loop break: open at these frequencies
            elif d.kind == "r":
                strings.append(("r", d))
            else:
                raise BenchError(f"{d.name} at {n}: not modelled")
        for units, far in c.loads(n):
            r, cs = self.string(units)
            cap += cs
            strings.append((r, far))
        return cap, strings


def bench_values(ckt, vals, temp):
    """The model's values for ckt (a Circuit) from the parsed ngspice values."""
    c, V = ckt, Values(ckt, vals, temp)
    m = lambda d, p: V.mos(d, p)
    pair = pair_gm

    def load_r(node):
        """The resistance of the string from node to an AC ground (the load to VDD)."""
        _, strings = V.node(node, {})
        dc = [(r, far) for r, far in strings if not isinstance(r, str) and far in c.ac_ground]
        if len(dc) != 1:
            raise BenchError(f"{node}: expected one load string to an AC ground, found {len(dc)}")
        return dc[0][0]

    gt = {s: sum(m(t, "gds") for t in ts) for s, ts in c.tails.items()}   # tails' g_ds
    v = {}
    v["Gm1"] = pair(m(c.m1a, "gm"), m(c.m1b, "gm"))     # XM1 (INP), XM2 (INM)
    v["Gm2"] = pair(m(c.m2a, "gm"), m(c.m2b, "gm"))     # XM3 (o1a), XM4 (o1b)
    v["Gm3"] = pair(m(c.m3aux, "gm"), m(c.m3out, "gm"))  # XM5 (o2a, aux), XM6 (o2b, OUT)
    # R_o1 = R1 || r_ds(XM1, XM2), R_o2 = R2 || r_ds(XM3, XM4): the sources are AC ground for the
    # differential signal; mean of the two sides
    v["Ro1"] = 0.5 * sum(1 / (1 / load_r(o) + m(d, "gds"))
                         for o, d in ((c.o1a, c.m1a), (c.o1b, c.m1b)))
    v["Ro2"] = 0.5 * sum(1 / (1 / load_r(o) + m(d, "gds"))
                         for o, d in ((c.o2a, c.m2a), (c.o2b, c.m2b)))
    # third pair: each drain's conductance with its source held by the other half and the tail
    # (the pair is unbalanced, so s3 is not an AC ground for it)
    s3 = c.m3out.nodes[2]

    def g_drain(d, other):
        gs = m(other, "gm") + m(other, "gmbs") + m(other, "gds") + gt[s3]
        return m(d, "gds") * gs / (gs + m(d, "gm") + m(d, "gmbs") + m(d, "gds"))

    v["Ro3"] = 1 / (1 / load_r(c.out) + g_drain(c.m3out, c.m3aux))     # R5 || XM6
    # R_G = 1/g_m of the diode XM7 || its r_ds || XM5's drain (no body effect: source on bulk)
    v["RG"] = 1 / (m(c.diode, "gm") + m(c.diode, "gds") + g_drain(c.m3aux, c.m3out))
    # R_f (RL): a string from OUT to a node held only by a capacitor to AC ground (C_f)
    _, strings = V.node(c.out, {})
    rl = []
    for r, far in strings:
        if isinstance(r, str) or far in c.ac_ground:
            continue
        held = [d for d in c.at(far) if d.kind in ("c", "mim")]
        if len(c.at(far)) == 2 and len(held) == 1 and \
                (set(held[0].nodes) - {far}) <= c.ac_ground:
            rl.append(r)
        else:
            raise BenchError(f"OUT: a resistive load to {far}, which the model does not know")
    if rl:
        v["RL"] = par(*rl)
    v["CC2"] = sum(V.cap(d) for d in c.cc2)     # XCC2 and its plates' wiring, OUT to o1a
    v["CC1"] = sum(V.cap(d) for d in c.cc1)     # XCC1 and its plates' wiring, aux to o1b
    ro3_mid = par(v["Ro3"], v["RL"]) if rl else v["Ro3"]
    # Miller factors (1 + gain) for gate-drain capacitances of the second and third pairs
    a2 = v["Gm2"] * v["Ro2"]
    miller = {c.m2a.name: a2, c.m2b.name: a2,
              c.m3out.name: v["Gm3"] * ro3_mid, c.m3aux.name: v["Gm3"] * v["RG"]}
    node_c = {n: V.node(n, miller)[0] for n in (c.o1a, c.o1b, c.o2a, c.o2b, c.aux, c.out)}
    v["Co1"] = 0.5 * (node_c[c.o1a] + node_c[c.o1b])
    v["Co2"] = 0.5 * (node_c[c.o2a] + node_c[c.o2b])
    v["CL"] = node_c[c.out]
    v["Caux"] = node_c[c.aux]
    # the input node: INP's source resistance (ea_ac's 220 kohm, a plain resistor without a
    # temperature coefficient) and the first pair's capacitances at INP
    rs = [d for d in c.at(c.inp) if d.kind == "r"]
    if rs:
        if any((set(d.nodes) - {c.inp}) - c.ac_ground for d in rs):
            raise BenchError("INP: a resistor to a node that is not an AC ground")
        v["Rs"] = par(*[V.get(f"@{d.name}[resistance]") for d in rs])
        cgso, cgdo, cgbo = V.overlaps(c.m1a)
        v["Cgs1"] = -m(c.m1a, "cgs") + cgso
        v["Cg1"] = -m(c.m1a, "cgb") + cgbo - m(c.m1a, "cgd") + cgdo
        others = [d for d in c.at(c.inp) if d is not c.m1a and d.kind not in ("r",)]
        if others:
            raise BenchError(f"INP: {others} not modelled")
        v["gmb1"] = 0.5 * (m(c.m1a, "gmbs") + m(c.m1b, "gmbs"))
        v["gds1"] = 0.5 * (m(c.m1a, "gds") + m(c.m1b, "gds"))
        v["gt1"] = gt[c.m1a.nodes[2]]
    return v


# --- The bench -----------------------------------------------------------------------------------

BODE_DAT = "ea_t.dat"      # ngspice's T of ea_ac's AC analysis: f (Hz), real, imaginary
BODE_TXT = "ea_bode.txt"   # T simulated and from the model, for the datasheet's plots


def build_deck(ckt, header_path, netlist_path):
    """ea_ac's deck with signoff's header and netlist, kp_oa's values printed after its op, and
    its loop transmission T = -v(OUT)/v(INM) written to BODE_DAT at the end of its control block
    (the AC analysis is then the current plot)."""
    out, done, ac, written = [], False, False, False
    for i, raw in enumerate(ckt.kept):
        if i == 0:
            out += [raw, f".include {header_path}", f".include {netlist_path}"]
            continue
        if re.match(r"\s*\.endc\b", raw, re.I) and ac and not written:
            out += [f"let ea_model_t = -v({ckt.out})/v({ckt.inm})", f"wrdata {BODE_DAT} ea_model_t"]
            written = True
        out.append(raw)
        if re.fullmatch(r"\s*op\s*", raw, re.I) and not done:
            out.append("echo ea_model_values_begin")
            out += ckt.probe_lines()
            out.append("echo ea_model_values_end")
            done = True
        if done and re.match(r"\s*ac\s", raw, re.I):
            ac = True
    if not done:
        raise BenchError(f"{EA_AC} has no 'op' line in its control block")
    if not written:
        raise BenchError(f"{EA_AC} has no 'ac' analysis after its 'op' in its control block")
    return "\n".join(out) + "\n"


def read_t(path):
    """ngspice's wrdata of the complex T: (f in Hz, T). Three finite columns, f rising strictly."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: cannot read T: {e}")
    if data.shape[1] != 3 or data.shape[0] < 3:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns; expected "
                         "f, real and imaginary T on 3 or more rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not a number")
    f = data[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise BenchError(f"{path}: the frequencies do not rise strictly from above 0")
    return f, data[:, 1] + 1j * data[:, 2]


def bode_rows(v, f, t_sim):
    """Columns f (Hz), |T| (dB) and arg T (deg), simulated then the model's loop_gain on the same
    frequencies; each phase unwrapped from the lowest frequency."""
    t_model = np.array([loop_gain(v, TWO_PI * x) for x in f])
    cols = [f]
    for t in (t_sim, t_model):
        if not np.all(np.isfinite(t)) or np.any(t == 0):
            raise BenchError("T is zero or not finite on the sweep: no Bode data")
        cols += [20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))]
    return np.column_stack(cols)


def write_bode(folder, rows):
    head = ("generated by `python3 model/ea_model.py bench` (signoff bench ea_model): ea_ac's loop "
            "transmission T = -v(out)/v(inm), simulated and from the dual single-Miller model\n"
            "f (Hz), simulated |T| (dB), arg T (deg), model |T| (dB), arg T (deg)")
    np.savetxt(os.path.join(folder, BODE_TXT), rows, header=head)


def figures(model, printed, sim):
    """The bench's figures: model, simulation and their differences; printed is the model as the
    paper prints it (evaluate(..., as_printed=True)), for the record."""
    f = {
        "pm_model_deg": model["PM"],
        "pm_sim_deg": sim["pm_deg"],
        "gbw_model_mhz": model["GBW"] / 1e6,
        "gbw_sim_mhz": sim["gbw_mhz"],
    }
    f["pm_err_deg"] = abs(f["pm_model_deg"] - f["pm_sim_deg"])
    f["gbw_err_pct"] = abs(f["gbw_model_mhz"] - f["gbw_sim_mhz"]) / f["gbw_sim_mhz"] * 100
    f.update({
        "a0_model_db": model["A0_dB"], "a0_sim_db": sim["a0_db"],
        "p1_model_khz": model["p1"] / 1e3,
        "p2_model_mhz": model["p2"] / 1e6, "p3_model_mhz": model["p3"] / 1e6,
        "p4_model_mhz": model["p4"] / 1e6,
        "z1_model_mhz": model["z1"] / 1e6, "z2_model_mhz": model["z2"] / 1e6,
        "z3_rhp_model_mhz": -model["z3"] / 1e6,
        "gbw_mid_mhz": model["GBW_mid"] / 1e6,
        "gbw_eq10_mhz": printed["GBW"] / 1e6,
        "pm_eq12_deg": printed["PM"],
    })
    if "p_in" in model:
        f["pin_model_mhz"] = model["p_in"] / 1e6
        f["zin_model_mhz"] = model["z_in"] / 1e6
    for k, x in f.items():
        if not math.isfinite(x):
            raise BenchError(f"figure {k} is not finite: {x}")
    return f


def value_figures(v):
    """The small-signal values, in the units of the datasheet."""
    f = {"gm1_us": v["Gm1"] * 1e6, "gm2_us": v["Gm2"] * 1e6, "gm3_us": v["Gm3"] * 1e6,
         "ro1_kohm": v["Ro1"] / 1e3, "ro2_kohm": v["Ro2"] / 1e3, "ro3_kohm": v["Ro3"] / 1e3,
         "rg_kohm": v["RG"] / 1e3, "cc1_pf": v["CC1"] * 1e12, "cc2_pf": v["CC2"] * 1e12,
         "co1_ff": v["Co1"] * 1e15, "co2_ff": v["Co2"] * 1e15, "cl_ff": v["CL"] * 1e15,
         "caux_ff": v["Caux"] * 1e15}
    if "RL" in v:
        f["rl_kohm"] = v["RL"] / 1e3
    if "Rs" in v:
        f["rs_kohm"] = v["Rs"] / 1e3
        f["cgs1_ff"] = v["Cgs1"] * 1e15
        f["cg1_ff"] = v["Cg1"] * 1e15
    return f


def run_bench(root="."):
    env = os.environ
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(k):
            raise BenchError(f"{k} is not set: run this through signoff (command bench)")
    deck_path = os.path.join(root, EA_AC)
    with open(deck_path) as fh:
        deck_text = fh.read()
    with open(env["SIGNOFF_NETLIST"]) as fh:
        netlist_text = fh.read()
    ckt = Circuit(deck_text, os.path.dirname(os.path.abspath(deck_path)), netlist_text)
    work = env["SIGNOFF_DIR"]
    deck = os.path.join(work, "ea_model.sp")
    log = os.path.join(work, "ea_model.log")
    err = os.path.join(work, "ea_model.err")
    with open(deck, "w") as fh:
        fh.write(build_deck(ckt, os.path.abspath(env["SIGNOFF_HEADER"]),
                            os.path.abspath(env["SIGNOFF_NETLIST"])))
    # stdout and stderr apart: ngspice's notes on stderr would cut printed lines in two
    with open(log, "w") as fo, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=fo, stderr=fe).returncode
    with open(log) as fh:
        text = fh.read()
    with open(err) as fh:
        etext = fh.read()
    try:
        vals, temp = check_log(text, etext, rc)
    except BenchError as e:
        raise BenchError(f"{e} (logs {log}, {err})")
    v = bench_values(ckt, vals, temp)
    f = figures(evaluate(v), evaluate(v, as_printed=True), sim_figures(vals))
    f.update(value_figures(v))
    write_bode(work, bode_rows(v, *read_t(os.path.join(work, BODE_DAT))))
    return f


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bench", "paper"):
        print("usage: ea_model.py bench | paper", file=sys.stderr)
        return 2
    if argv[1] == "paper":
        r = evaluate(PAPER_VALUES, as_printed=True)
        for k in ("A0", "p1", "p2", "p3", "p4", "z1", "z2", "z3", "GBW", "PM"):
            print(f"{k:4s} model {r[k]:12.5g}   printed {PAPER_PRINTED[k]:12.5g}")
        return 0
    try:
        f = run_bench()
    except (BenchError, ValueError, OSError) as e:
        print(f"ea_model: {e}", file=sys.stderr)
        return 1
    for k, x in f.items():
        print(f"{k} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
