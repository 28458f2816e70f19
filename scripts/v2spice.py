#!/usr/bin/env python3
"""Gate-level Verilog (as Yosys writes it) to a SPICE subcircuit of sky130_fd_sc_hd cells.

Each cell instance becomes an X line with the kit's own port order, read from the kit's cell
SPICE; VPWR and VPB go to VDD, VGND and VNB to VSS. The subcircuit's ports are VDD VSS and then
the module's ports in their declared order (or the order given by --ports). Pin directions come
from the kit's Verilog stubs: an unconnected output gets a net of its own, an unconnected input,
an unknown cell or pin, a multiply driven net, an undriven net, or two nets that SPICE would
join (names equal but for case or bit-select punctuation) is an error (exit status 1, a
message on stderr, no output file).
The output does not include the kit's cell library: the simulator's set-up supplies it.
"""
import argparse
import os
import re
import sys
from collections import OrderedDict

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONST = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")


class NetlistError(Exception):
    pass


def kit_spice_ports(path):
    """{cell: [port, ...]} from the .subckt lines of the kit's cell SPICE."""
    ports, cur = {}, None
    with open(path) as f:
        for line in f:
            if cur is not None and line.startswith("+"):
                ports[cur] += line[1:].split()
                continue
            cur = None
            if line.lower().startswith(".subckt"):
                tok = line.split()
                cur = tok[1]
                ports[cur] = tok[2:]
    return ports


def kit_pin_dirs(path):
    """{cell: {pin: 'input'|'output'|'inout'}} from the kit's Verilog stubs."""
    dirs = {}
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S):
        d = {}
        for dm in re.finditer(r"\b(input|output|inout)\b\s*(?:\[[^\]]*\]\s*)?([^;]*);", m.group(3)):
            for name in dm.group(2).split(","):
                d[name.strip()] = dm.group(1)
        dirs[m.group(1)] = d
    return dirs


TOKEN = re.compile(r"\s*(?:(\\\S+)|(\d+'[bhd][0-9a-fA-FxXzZ_]+)|([A-Za-z_$][\w$]*)|(\d+)|(\S))")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)  # attributes
    toks, pos = [], 0
    while True:
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise NetlistError("cannot read Verilog near: %r" % text[pos:pos + 40])
            return toks
        pos = m.end()
        toks.append(next(g for g in m.groups() if g is not None))


class Parser:
    def __init__(self, toks):
        self.t, self.i = toks, 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def next(self):
        if self.i >= len(self.t):
            raise NetlistError("unexpected end of netlist")
        self.i += 1
        return self.t[self.i - 1]

    def expect(self, s):
        tok = self.next()
        if tok != s:
            raise NetlistError("expected %r, found %r" % (s, tok))

    def ident(self):
        tok = self.next()
        if tok.startswith("\\"):
            return tok[1:]
        if not re.match(r"[A-Za-z_$][\w$]*$", tok):
            raise NetlistError("expected a name, found %r" % tok)
        return tok

    def net(self):
        """A one-bit net: name, name[index] or a constant."""
        tok = self.peek()
        if tok in CONST:
            return self.next()
        if tok is not None and re.match(r"\d+'", tok):
            raise NetlistError("unsupported constant %r" % tok)
        if tok == "{":
            raise NetlistError("concatenation on a one-bit pin")
        name = self.ident()
        if self.peek() == "[":
            self.next()
            idx = self.next()
            if not idx.isdigit():
                raise NetlistError("bad bit index %r" % idx)
            if self.peek() == ":":
                raise NetlistError("part-select %s[%s:...] on a one-bit pin" % (name, idx))
            self.expect("]")
            return "%s[%s]" % (name, idx)
        return name


def parse_module(text):
    p = Parser(tokenize(text))
    p.expect("module")
    mod = {"name": p.ident(), "ports": [], "dirs": {}, "width": {}, "cells": [], "assigns": []}
    p.expect("(")
    while p.peek() != ")":
        mod["ports"].append(p.ident())
        if p.peek() != ")":
            p.expect(",")
    p.expect(")")
    p.expect(";")
    while True:
        tok = p.peek()
        if tok is None:
            raise NetlistError("no endmodule")
        if tok == "endmodule":
            p.next()
            break
        if tok in ("input", "output", "inout", "wire"):
            p.next()
            rng = None
            if p.peek() == "[":
                p.next()
                msb = int(p.next())
                p.expect(":")
                lsb = int(p.next())
                p.expect("]")
                rng = (msb, lsb)
            while True:
                name = p.ident()
                if tok != "wire":
                    mod["dirs"][name] = tok
                if rng:
                    mod["width"][name] = rng
                if p.peek() == ",":
                    p.next()
                    continue
                break
            p.expect(";")
        elif tok == "assign":
            p.next()
            lhs = p.net()
            p.expect("=")
            rhs = p.net()
            p.expect(";")
            mod["assigns"].append((lhs, rhs))
        else:
            cell = p.ident()
            inst = p.ident()
            p.expect("(")
            conns = OrderedDict()
            while p.peek() != ")":
                p.expect(".")
                pin = p.ident()
                if pin in conns:
                    raise NetlistError("%s: pin %s given twice" % (inst, pin))
                p.expect("(")
                conns[pin] = None if p.peek() == ")" else p.net()
                p.expect(")")
                if p.peek() != ")":
                    p.expect(",")
            p.expect(")")
            p.expect(";")
            mod["cells"].append((cell, inst, conns))
    for port in mod["ports"]:
        if port not in mod["dirs"]:
            raise NetlistError("port %s has no direction" % port)
        if port in mod["width"]:
            raise NetlistError("bus port %s: only one-bit ports are supported" % port)
    return mod


def spice_name(net):
    s = re.sub(r"[\[\]]", "_", net).rstrip("_") if "[" in net else net
    s = re.sub(r"[^\w]", "_", s)
    if not re.match(r"[A-Za-z]", s):
        s = "n" + s
    return s


def convert(vtext, spice_ports, pin_dirs, top_ports=None):
    mod = parse_module(vtext)
    ports = mod["ports"]
    if top_ports is not None:
        if sorted(top_ports) != sorted(ports):
            raise NetlistError("--ports %s differ from the module's %s" % (top_ports, ports))
        ports = top_ports
    for p in ports:
        if p in ("VDD", "VSS"):
            raise NetlistError("the module may not have a port named %s" % p)

    # Aliases from assign statements: union the nets, keeping a port's or constant's name.
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for lhs, rhs in mod["assigns"]:
        a, b = find(lhs), find(rhs)
        if a == b:
            continue
        rank = lambda n: 2 if n in CONST else (1 if n in mod["dirs"] else 0)
        if rank(a) and rank(b):
            raise NetlistError("assign joins %s and %s: needs a buffer cell" % (a, b))
        if rank(a) >= rank(b):
            parent[b] = a
        else:
            parent[a] = b

    def resolve(n):
        r = find(n)
        return CONST.get(r) or spice_name(r)

    lines, drivers, loads, used = [], {}, {}, {}
    counts = {}
    for cell, inst, conns in mod["cells"]:
        if cell not in spice_ports or cell not in pin_dirs:
            raise NetlistError("%s: unknown cell %s" % (inst, cell))
        dirs = pin_dirs[cell]
        for pin in conns:
            if pin not in dirs:
                raise NetlistError("%s (%s): unknown pin %s" % (inst, cell, pin))
        xname = "x" + re.sub(r"[^\w]", "_", inst)
        if xname in used:
            raise NetlistError("instance name %s given twice" % xname)
        used[xname] = inst
        nodes = []
        for sp in spice_ports[cell]:
            if sp in POWER:
                nodes.append(POWER[sp])
                continue
            if sp not in dirs:
                raise NetlistError("%s: kit SPICE pin %s not in its Verilog stub" % (cell, sp))
            net = conns.get(sp)
            if net is None:
                if dirs[sp] != "output":
                    raise NetlistError("%s (%s): input %s unconnected" % (inst, cell, sp))
                node = "%s_%s_nc" % (xname, sp)
            else:
                node = resolve(net)
                (drivers if dirs[sp] == "output" else loads).setdefault(node, []).append(
                    "%s.%s" % (inst, sp))
            nodes.append(node)
        lines.append("%s %s %s" % (xname, " ".join(nodes), cell))
        counts[cell] = counts.get(cell, 0) + 1

    inputs = {spice_name(p) for p in ports if mod["dirs"][p] == "input"}
    for node, drv in drivers.items():
        if node in ("VDD", "VSS"):
            raise NetlistError("output %s drives a supply" % drv[0])
        if len(drv) > 1:
            raise NetlistError("net %s driven by %s" % (node, ", ".join(drv)))
        if node in inputs:
            raise NetlistError("input port %s driven by %s" % (node, drv[0]))
    for node, ld in loads.items():
        if node not in drivers and node not in inputs and node not in ("VDD", "VSS"):
            raise NetlistError("net %s has no driver (read by %s)" % (node, ld[0]))
    for p in ports:
        if mod["dirs"][p] == "output" and spice_name(p) not in drivers:
            raise NetlistError("output port %s has no driver" % p)
    # SPICE node names are case-insensitive: two nets that differ only in case, or a net named
    # like a supply, would be joined in the simulator.
    seen = {}
    for n in [n for _, _, c in mod["cells"] for n in c.values() if n is not None] + ports:
        r = find(n)
        if r in CONST:
            continue
        key = spice_name(r).lower()
        if key in ("vdd", "vss"):
            raise NetlistError("net %s maps to the supply node %s" % (r, spice_name(r)))
        if seen.setdefault(key, r) != r:
            raise NetlistError("nets %s and %s both map to %s" % (seen[key], r, spice_name(r)))
    return mod["name"], ["VDD", "VSS"] + [spice_name(p) for p in ports], lines, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--ports", help="subcircuit port order after VDD VSS, space separated")
    ap.add_argument("--command", help="the command that regenerates the output, for its first line")
    ap.add_argument("--kit-spice", default=os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice"))
    ap.add_argument("--kit-verilog", default=os.path.join(KIT, "verilog", "sky130_fd_sc_hd__blackbox.v"))
    a = ap.parse_args(argv)
    try:
        name, ports, lines, counts = convert(
            open(a.verilog).read(), kit_spice_ports(a.kit_spice), kit_pin_dirs(a.kit_verilog),
            a.ports.split() if a.ports else None)
    except (NetlistError, OSError, ValueError) as e:
        print("v2spice: %s: %s" % (a.verilog, e), file=sys.stderr)
        return 1
    cmd = a.command or "python3 scripts/v2spice.py %s -o %s" % (a.verilog, a.output)
    flops = sum(n for c, n in counts.items() if re.search(r"__(df|dl|edf|sdf)", c))
    out = ["* generated by `%s` from %s: do not edit" % (cmd, a.verilog),
           "* %d kit cells (%d flops or latches): %s" % (
               sum(counts.values()), flops,
               ", ".join("%s %d" % (c.split("__")[-1], n) for c, n in sorted(counts.items()))),
           "* kit cells from sky130_fd_sc_hd, supplied by the simulator's set-up; VPWR, VPB on VDD, VGND, VNB on VSS",
           ".subckt %s %s" % (name, " ".join(ports))]
    out += lines + [".ends %s" % name]
    with open(a.output, "w") as f:
        f.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
