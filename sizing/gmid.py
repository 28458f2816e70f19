#!/usr/bin/env python3
"""gm/ID tables of the kit's devices, swept in ngspice.

For each device and corner one DC sweep of |V_GS| at fixed |V_DS| and W = 10 um, at a few L,
gives per row: id (|I_D|), gm/ID, ID/W (A/um), gm*ro = gm/gds, f_T = gm/(2*pi*C_gg) and V_T
(BSIM4's vth at that bias). pfets are swept with source and body at 0 and gate and drain
negative, so every column is a magnitude.

    python3 sizing/gmid.py --out sizing/tables [--corner tt|slow_cold|fast_hot]

Models: the kit's combined library under $PDK_ROOT (default /opt/pdk), section tt, ss or ff.
One ngspice run per corner, one thread.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

W_UM = 10.0

# name: (kind, polarity, L values in um, |V_DS|, |V_GS| max, step)
DEVICES = {
    "nfet_01v8_lvt": ("n", [0.5, 1.0, 2.0, 4.0], 0.6, 1.8, 0.02),
    "pfet_01v8_lvt": ("p", [0.5, 1.0, 2.0, 4.0], 0.6, 1.8, 0.02),
    "nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0], 1.2, 3.3, 0.02),
    "pfet_g5v0d10v5": ("p", [0.5, 1.0, 2.0], 1.2, 3.3, 0.02),
}

# name: (library section, temperature in C)
CORNERS = {
    "tt": ("tt", 27.0),
    "slow_cold": ("ss", -40.0),
    "fast_hot": ("ff", 85.0),
}

VECTORS = ["id", "gm", "gds", "cgg", "vth"]
COLUMNS = ["L_um", "vgs_v", "id_a", "gm_over_id", "id_over_w", "gm_ro", "ft_hz", "vth_v"]


def _inst(dev, i):
    return "xm%d" % i, "@m.xm%d.msky130_fd_pr__%s" % (i, dev)


def _groups():
    """Two sweeps: the 1.8 V devices and the g5v0d10v5 devices, each with its own gate source."""
    low = [d for d in DEVICES if DEVICES[d][3] <= 1.8]
    high = [d for d in DEVICES if DEVICES[d][3] > 1.8]
    return [("vgl", low), ("vgh", high)]


def build_deck(corner, pdk_root, workdir):
    """Return (deck text, list of (device, L, data file, vector names)) for one corner."""
    section, temp = CORNERS[corner]
    lib = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    lines = ["gm/ID sweep, corner %s" % corner, ".lib %s %s" % (lib, section), ".temp %g" % temp]
    ctrl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    jobs = []
    ad = W_UM * 0.29
    pd = 2 * (W_UM + 0.29)
    i = 0
    for src, devs in _groups():
        if not devs:
            continue
        vmax = DEVICES[devs[0]][3]
        step = DEVICES[devs[0]][4]
        lines.append("%s g_%s 0 0" % (src, src))
        lines.append("e%sneg gn_%s 0 g_%s 0 -1" % (src, src, src))
        saves = []
        group_jobs = []
        for dev in devs:
            pol, ls, vds, _, _ = DEVICES[dev]
            for L in ls:
                i += 1
                name, ref = _inst(dev, i)
                sign = 1 if pol == "n" else -1
                gate = "g_%s" % src if pol == "n" else "gn_%s" % src
                lines.append("vd%d d%d 0 %g" % (i, i, sign * vds))
                lines.append("%s d%d %s 0 0 sky130_fd_pr__%s w=%g l=%g ad=%g as=%g pd=%g ps=%g"
                             % (name, i, gate, dev, W_UM, L, ad, ad, pd, pd))
                vecs = ["%s[%s]" % (ref, v) for v in VECTORS]
                saves += vecs
                fname = os.path.join(workdir, "%s_L%g.txt" % (dev, L))
                group_jobs.append((dev, L, fname, vecs))
        ctrl.append("save " + " ".join(saves))
        ctrl.append("dc %s 0 %g %g" % (src, vmax, step))
        for dev, L, fname, vecs in group_jobs:
            ctrl.append("wrdata %s %s" % (fname, " ".join(vecs)))
        jobs += group_jobs
        ctrl.append("destroy all")
    ctrl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n", jobs


def parse_wrdata(text, nvec):
    """Parse ngspice wrdata output (single scale, vector names on the first line).

    Returns a list of rows [scale, v1..vn]. Raises ValueError on anything malformed."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 2:
        raise ValueError("wrdata: no data rows")
    head = lines[0].split()
    if len(head) != nvec + 1:
        raise ValueError("wrdata: header has %d names, expected %d" % (len(head), nvec + 1))
    rows = []
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != nvec + 1:
            raise ValueError("wrdata: row has %d fields, expected %d: %r" % (len(f), nvec + 1, ln))
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise ValueError("wrdata: not a number in %r" % ln)
        if not all(math.isfinite(v) for v in vals):
            raise ValueError("wrdata: non-finite value in %r" % ln)
        rows.append(vals)
    return rows


def derive(L, rows, w_um=W_UM):
    """From rows [vgs, id, gm, gds, cgg, vth] (any signs) to table rows in COLUMNS order."""
    out = []
    for vgs, id_, gm, gds, cgg, vth in rows:
        id_ = abs(id_)
        gm = abs(gm)
        gds = abs(gds)
        cgg = abs(cgg)
        if id_ <= 0 or gds <= 0 or cgg <= 0:
            raise ValueError("derive: zero id, gds or cgg at vgs=%g" % vgs)
        out.append([L, abs(vgs), id_, gm / id_, id_ / w_um, gm / gds,
                    gm / (2 * math.pi * cgg), abs(vth)])
    return out


def write_csv(path, rows, device, corner, cmd):
    pol, _, vds, _, _ = DEVICES[device]
    section, temp = CORNERS[corner]
    with open(path, "w") as f:
        f.write("# generated by `%s`: sky130_fd_pr__%s, corner %s (%s, %g C), W = %g um, "
                "|V_DS| = %g V, body at source\n" % (cmd, device, corner, section, temp, W_UM, vds))
        f.write(",".join(COLUMNS) + "\n")
        for r in rows:
            f.write("%g,%.4f,%.5e,%.4f,%.5e,%.4g,%.4e,%.4f\n" % tuple(r))


def read_csv(path):
    """Read a table written by write_csv. Returns a list of dicts (floats). Raises on garbage."""
    with open(path) as f:
        lines = [ln.strip() for ln in f if ln.strip()]
    if not lines or not lines[0].startswith("#"):
        raise ValueError("%s: missing the generated-by line" % path)
    if lines[1].split(",") != COLUMNS:
        raise ValueError("%s: unexpected columns %r" % (path, lines[1]))
    rows = []
    for ln in lines[2:]:
        f = ln.split(",")
        if len(f) != len(COLUMNS):
            raise ValueError("%s: bad row %r" % (path, ln))
        rows.append(dict(zip(COLUMNS, (float(x) for x in f))))
    if not rows:
        raise ValueError("%s: no rows" % path)
    return rows


def vth_at(rows, L):
    """V_T at length L: BSIM's vth taken where V_GS is nearest to it (it moves a few mV with V_GS)."""
    sel = [r for r in rows if abs(r["L_um"] - L) < 1e-9]
    if not sel:
        raise ValueError("no rows at L=%g" % L)
    best = min(sel, key=lambda r: abs(r["vgs_v"] - r["vth_v"]))
    return best["vth_v"]


def at_overdrive(rows, L, vov):
    """(gm/ID, ID/W) at V_GS = V_T + vov for length L, linear interpolation in V_GS."""
    sel = sorted((r for r in rows if abs(r["L_um"] - L) < 1e-9), key=lambda r: r["vgs_v"])
    if len(sel) < 2:
        raise ValueError("need two rows at L=%g" % L)
    v = vth_at(rows, L) + vov
    for a, b in zip(sel, sel[1:]):
        if a["vgs_v"] <= v <= b["vgs_v"]:
            t = (v - a["vgs_v"]) / (b["vgs_v"] - a["vgs_v"])
            # ID/W interpolated in log (it is exponential below V_T)
            gmid = a["gm_over_id"] + t * (b["gm_over_id"] - a["gm_over_id"])
            idw = math.exp(math.log(a["id_over_w"]) + t * (math.log(b["id_over_w"]) - math.log(a["id_over_w"])))
            return gmid, idw
    raise ValueError("V_GS = %g outside the table at L=%g" % (v, L))


def summary(tables):
    """Text summary: per device and corner, V_T at L=0.5 and 1, and gm/ID, ID/W at V_OV=0, 0.1, 0.2."""
    out = ["gm/ID summary (schematic, W = 10 um; V_OV = |V_GS| - |V_T|; ID/W in uA/um)"]
    for (dev, corner), rows in sorted(tables.items()):
        out.append("%s %s:" % (dev, corner))
        for L in (0.5, 1.0):
            vt = vth_at(rows, L)
            parts = []
            for vov in (0.0, 0.1, 0.2):
                g, i = at_overdrive(rows, L, vov)
                parts.append("Vov=%.1f: gm/ID=%.1f ID/W=%.3g" % (vov, g, i * 1e6))
            out.append("  L=%g  VT=%.3f V  %s" % (L, vt, "; ".join(parts)))
    return "\n".join(out) + "\n"


def run_corner(corner, pdk_root, outdir, cmd):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        deck, jobs = build_deck(corner, pdk_root, work)
        dpath = os.path.join(work, "sweep.sp")
        with open(dpath, "w") as f:
            f.write(deck)
        p = subprocess.run(["ngspice", "-b", dpath], cwd=work, capture_output=True, text=True)
        if p.returncode != 0:
            sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
            raise RuntimeError("ngspice failed at corner %s" % corner)
        per_dev = {}
        for dev, L, fname, vecs in jobs:
            if not os.path.exists(fname):
                sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
                raise RuntimeError("ngspice wrote no %s" % fname)
            with open(fname) as f:
                rows = parse_wrdata(f.read(), len(vecs))
            per_dev.setdefault(dev, []).extend(derive(L, rows))
    written = {}
    for dev, rows in per_dev.items():
        path = os.path.join(outdir, "%s_%s.csv" % (dev, corner))
        write_csv(path, rows, dev, corner, cmd)
        written[(dev, corner)] = read_csv(path)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="sizing/tables")
    ap.add_argument("--corner", choices=sorted(CORNERS), action="append",
                    help="corner to sweep (repeatable); default all three")
    ap.add_argument("--summary", help="also write a text summary to this file")
    a = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.makedirs(a.out, exist_ok=True)
    corners = a.corner or ["tt", "slow_cold", "fast_hot"]
    cmd = "python3 sizing/gmid.py --out sizing/tables" + "".join(" --corner " + c for c in (a.corner or []))
    tables = {}
    for c in corners:
        tables.update(run_corner(c, pdk_root, a.out, cmd))
    text = summary(tables)
    if a.summary:
        with open(a.summary, "w") as f:
            f.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
