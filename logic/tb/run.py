"""kp_seq's self-checking bench (bench `logic`): compile and run logic/tb/kp_seq_tb.sv in Icarus.

Three runs, one after the other, each in its own log under the run folder ($SIGNOFF_DIR, or a new
temporary folder when it is unset):
  rtl     rtl/kp_seq.sv, K = 8 as built, end to end
  rtl_k3  rtl/kp_seq.sv, K = 3: the counter's end reached within a few cycles in every case
  gate    logic/kp_seq.gate.v (K = 8), the netlist that the SPICE view is made from
The kit cells are the kit's own functional Verilog models (FUNCTIONAL, with a 0.1 ns UNIT_DELAY
on the flops and latches so that the netlist's flops do not race their own clock).

Prints <run>_failures and <run>_cases for each run, then failures and cases, their sums. Exits
non-zero when a tool is missing or fails, or a run's output lacks its figures.
Usage (from the project's root): python3 logic/tb/run.py
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

TB = ["logic/tb/kp_seq_tb.sv", "logic/tb/kp_seq_ref.sv"]
RUNS = [
    ("rtl", ["-Pkp_seq_tb.K=8"], ["rtl/kp_seq.sv"]),
    ("rtl_k3", ["-Pkp_seq_tb.K=3"], ["rtl/kp_seq.sv"]),
    ("gate", ["-DGATE"], ["logic/kp_seq.gate.v"]),
]
FIGURES = ("failures", "cases")
SHOWN = 20  # FAIL lines echoed per run; the log holds them all

_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text):
    """The bench's end lines `failures = N` and `cases = M` as ints; anything else fails.

    Each must be printed once, as a whole number >= 0; cases must be at least 1, and failures
    must equal the number of FAIL lines (each failure prints one).
    """
    found = {}
    for line in text.splitlines():
        for name in FIGURES:
            if re.match(rf"{name}\b", line):
                m = _FIGURE.match(line)
                if not m or not re.fullmatch(r"\d+", m.group(2)):
                    raise ValueError(f"garbled figure line: {line!r}")
                if name in found:
                    raise ValueError(f"{name} printed twice")
                found[name] = int(m.group(2))
    missing = [n for n in FIGURES if n not in found]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} line")
    if found["cases"] < 1:
        raise ValueError("no case ran")
    printed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if printed != found["failures"]:
        raise ValueError(f"failures = {found['failures']} but {printed} FAIL lines")
    return found


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    vdir = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(vdir, f) for f in ("primitives.v", "sky130_fd_sc_hd.v")]
    for f in files:
        if not os.path.isfile(f):
            raise RuntimeError(f"missing kit model {f}")
    return files


def run_one(name, options, design, out, kit):
    vvp = os.path.join(out, f"{name}.vvp")
    log = os.path.join(out, f"{name}.log")
    # The test bench comes first: its `timescale (1ns/1ps) reaches the RTL, which sets none.
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "kp_seq_tb",
           "-o", vvp, *options, *TB, *design, *kit]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed (exit {comp.returncode}), see {log}")
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    with open(log, "a") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed (exit {sim.returncode}), see {log}")
    fails = [l for l in sim.stdout.splitlines() if l.startswith("FAIL")]
    for line in fails[:SHOWN]:
        print(f"{name}: {line}")
    if len(fails) > SHOWN:
        print(f"{name}: ... {len(fails) - SHOWN} more in {log}")
    return read_figures(sim.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 1
    out = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kp_seq_tb_")
    os.makedirs(out, exist_ok=True)
    print(f"logs in {out}")
    try:
        kit = kit_models()
        results = [(name, run_one(name, opt, design, out, kit)) for name, opt, design in RUNS]
    except (RuntimeError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for name, r in results:
        print(f"{name}_failures = {r['failures']}")
        print(f"{name}_cases = {r['cases']}")
    print(f"failures = {sum(r['failures'] for _, r in results)}")
    print(f"cases = {sum(r['cases'] for _, r in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
