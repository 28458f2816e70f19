"""The block runs that give the VOUT model its parameters, at the corner that signoff sets.

Each run is an ngspice deck written here into $SIGNOFF_DIR: the corner's models and parameters
($SIGNOFF_HEADER), the cells as signed off ($SIGNOFF_NETLIST: the drawn core extracted), and a
bench around them.  Benches share no results, so every command bench that uses the model runs
these itself.  Any ngspice error, missing figure or figure out of its sense fails the run
(BlockError); nothing is defaulted.

  pump(run)              the pump with its clock driver, eight rail levels (the circuit of bench
                         `pump_rout`): the rail for 3.30 V at 53 uA, its current, the pump's gain
                         dVOUT/dRAIL, R_out, G_p, VOUT's ripple there, and its nodes' state at
                         the end of a clock-high half (the start of bench `agree`)
  plant(run, ...)        kp_pass at that rail: the gate level for that current (V_G,reg), g_mp,
                         the rail's conductance and capacitance; the pump's own VOUT capacitance
  core_mismatch(run, ...) N copies of the drawn core, each with its own mismatch draw (fixed
                         seeds, one run a copy), each held by a bench servo at V_G,reg: V_os and
                         beta of each
  core_nominal(run, ...) the drawn core with kp_ss and REF's 1 kohm, held at V_G,reg, no
                         mismatch: V_os,sys, beta, VOUT; AC of gate/VOUT and gate/REF; .noise
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
from measure import MeasureError, cycle_average, read_wrdata  # noqa: E402

LOAD = 53e-6       # A: the 50 uA load and the divider's 3 uA, as `pump_rout` draws
PERIOD = 50e-9     # s: the 20 MHz clock
SERVO_GAIN = 100.0  # V/V: the bench servo's VOUT per volt of gate error: loop gain ~1.6e4 with the op-amp,
                    # so the gate stays within 2 mV of V_G,reg for VOUT up to 0.2 V off 3.3 V
                    # (core_mismatch's servo has this slope at its centre, bounded by a tanh)


class BlockError(Exception):
    """A block run that failed or gave a figure that can't be used."""


class Run:
    """Where and at which corner the decks run: from signoff's environment."""

    def __init__(self, header, netlist, folder, vdd, corner):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.corner = corner
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"missing file: {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(*(os.environ[n] for n in names))

    def deck(self, title, body, seed=None):
        """A deck: title, the corner's header, the cells, then the bench. A seed is set ahead of
        the header, whose own .option seed it then overrides (ngspice keeps the first)."""
        first = "" if seed is None else f".option seed={seed}\n"
        return f"* {title}\n{first}.include {self.header}\n.include {self.netlist}\n{body}\n.end\n"


def seq_rtl_text(root):
    """spice/kp_seq_rtl.spice with its Icarus images named from the project's root."""
    text = (Path(root) / "spice" / "kp_seq_rtl.spice").read_text()
    if "$ROOT/" not in text:
        raise BlockError("spice/kp_seq_rtl.spice names no image under $ROOT")
    return text.replace("$ROOT/", f"{root}/")


_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|measure .* failed|"
                    r"singular matrix|is not a valid .* line", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def ngspice(run, name, text, timeout=1800):
    """Write NAME.sp in the run folder, run ngspice on it there, and return its output.
    A non-zero exit, an error line in the output, or a time-out fails."""
    deck = run.folder / f"{name}.sp"
    # one thread a run (ngspice here runs two unless told), unless the deck sets it itself
    if not re.search(r"^set num_threads=1$", text, re.M):
        text = re.sub(r"^(\s*\.control\b.*)$", r"\1\nset num_threads=1", text, count=1,
                      flags=re.M | re.I)
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise BlockError(f"{name}: ngspice can't run: {error}") from None
    out = done.stdout + done.stderr
    (run.folder / f"{name}.log").write_text(out)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {done.returncode}; see {name}.log")
    bad = _ERROR.search(out)
    if bad:
        raise BlockError(f"{name}: ngspice says {bad.group(0).strip()!r}; see {name}.log")
    return out


def figures(out, names, where):
    """The values printed as `name = number` for each of names (the last one printed counts)."""
    found = {}
    for key, value in _FIGURE.findall(out):
        found[key] = value
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"{where}: {name} was not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BlockError(f"{where}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BlockError(f"{where}: {name} is not finite")
    return values


def _bench_body(path, extra_control, extra_cards=()):
    """A bench deck's body as signoff would run it: no title, no includes of the project's
    cells (they come from $SIGNOFF_NETLIST), no .end, with extra cards before its .control and
    extra lines before its last .endc."""
    lines = Path(path).read_text().splitlines()[1:]
    lines = [l for l in lines if not re.match(r"\s*\.include\s+\.\./spice/", l, re.I)
             and not re.match(r"\s*\.end\s*$", l, re.I)]
    first = min(i for i, l in enumerate(lines) if re.match(r"\s*\.control\b", l, re.I))
    lines = lines[:first] + list(extra_cards) + lines[first:]
    last = max(i for i, l in enumerate(lines) if re.match(r"\s*\.endc\b", l, re.I))
    return "\n".join(lines[:last] + list(extra_control) + lines[last:])


# --- the pump --------------------------------------------------------------------------------

RAILS = [1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45]  # bench `pump_rout`'s eight points


PUMP_NODES = ["a1", "b1", "mid", "a2", "b2"]
# the end of the last period's clock-high half in `pump_rout` (CK rises at 10 ns + k 50 ns, falls
# 25 ns later; P1 and P2 follow CK): the pump's state as the whole circuit has it at t = 0 in
# `agree`, where CKPUMP is high until CLK's first rising edge
PUMP_STATE_AT = 10e-9 + 79 * 50e-9 + 24.5e-9


def pump(run):
    """The rail for 3.30 V and the pump around it, from the circuit of bench `pump_rout`."""
    names = " ".join(f"v(vout{k})" for k in range(len(RAILS)))
    nodes = [(k, n) for k in range(len(RAILS)) for n in PUMP_NODES]
    cards = [".save " + " ".join(f"v(xdut{k}.{n})" for k, n in nodes)]
    state = [f"meas tran {n}_{k} find v(xdut{k}.{n}) at={PUMP_STATE_AT:.6g}" for k, n in nodes]
    body = _bench_body(ROOT / "benches" / "pump_rout.sp",
                       state + ["linearize", f"wrdata pump_wave.dat {names}"], cards)
    out = ngspice(run, "pump", run.deck("pump: kp_pump and kp_clkdrv at eight rails (bench pump_rout)", body))
    fig = figures(out, ["rail_for_3v3_v", "irail_ua", "dvout_drail"] + [f"{n}_{k}" for k, n in nodes], "pump")
    irail = []
    for rail in RAILS:
        tag = f"irail_{round(rail * 100):d}"
        m = re.search(rf"^\s*{tag}\s*=\s*(\S+)", out, re.M)
        if not m:
            raise BlockError(f"pump: {tag} was not measured")
        irail.append(-float(m.group(1)))
    rail = fig["rail_for_3v3_v"]
    if not RAILS[0] < rail < RAILS[-1]:
        raise BlockError(f"pump: rail {rail} V outside the points")
    k = int(np.searchsorted(RAILS, rail)) - 1
    g_p = (irail[k + 1] - irail[k]) / (RAILS[k + 1] - RAILS[k])  # at a fixed load: the sink
    try:
        t, wave = read_wrdata(run.folder / "pump_wave.dat", [f"v{j}" for j in range(len(RAILS))])
        # the ripple of the nearer of the two rails around the one for 3.30 V: VOUT less its
        # cycle average, over the last 20 periods, sampled evenly in time
        near = k if abs(RAILS[k] - rail) <= abs(RAILS[k + 1] - rail) else k + 1
        v = wave[f"v{near}"]
        start = t[-1] - 20 * PERIOD
        ends, means = cycle_average(t, v, PERIOD, start, t[-1])
        grid = np.linspace(start, t[-1], 4000, endpoint=False)
        ripple = np.interp(grid, t, v) - np.interp(grid, ends - PERIOD / 2, means)
    except MeasureError as error:
        raise BlockError(f"pump: ripple: {error}") from None
    r_out = (3 * rail - 3.30) / LOAD
    if not (fig["dvout_drail"] > 0 and r_out > 0 and g_p > 0):
        raise BlockError(f"pump: gain {fig['dvout_drail']}, R_out {r_out}, G_p {g_p}: not all positive")
    share = (rail - RAILS[k]) / (RAILS[k + 1] - RAILS[k])
    nodes_at = {n: fig[f"{n}_{k}"] + share * (fig[f"{n}_{k + 1}"] - fig[f"{n}_{k}"]) for n in PUMP_NODES}
    return {"rail": rail, "irail": fig["irail_ua"] * 1e-6, "k_p": fig["dvout_drail"], "r_out": r_out,
            "g_p": g_p, "ripple": ripple, "nodes": nodes_at}


# --- the pass device and the pump's own VOUT capacitance ------------------------------------

def plant(run, rail, irail):
    """kp_pass at RAIL = rail: the gate level that carries irail, g_mp there, and the rail's
    admittance; kp_pump's VOUT capacitance unpowered (every node at 0 V: its junctions widest)."""
    vdd = run.vdd
    body = f"""
.option rshunt=1e12
vsup vdd 0 {vdd}
vpd pd 0 0
vg g 0 1.0
xp vdd 0 pd pd g rail kp_pass
vrail rail 0 dc {rail} ac 0
* kp_pump unpowered: rail, clock phases and PD at 0 V, VOUT driven for its admittance
xq 0 0 0 0 0 0 0 qo kp_pump
vqo qo 0 dc 0 ac 0
.control
dc vg 0.3 {vdd} 1m
let irail = i(vrail)
meas dc vg_reg when irail={irail} fall=1
let dg = deriv(irail)
meas dc gm_neg find dg at=vg_reg
let g_mp = -gm_neg
echo "vg_reg = $&vg_reg"
echo "g_mp = $&g_mp"
alter vg dc = vg_reg
alter vrail ac = 1
alter vqo ac = 1
ac lin 3 10k 1meg
let gr = real(-i(vrail))
let br = imag(-i(vrail))
let bq = imag(-i(vqo))
meas ac g_rail find gr at=10k
meas ac b_rail find br at=1meg
meas ac b_q find bq at=1meg
let c_rail = b_rail/(2*pi*1e6)
let c_pump = b_q/(2*pi*1e6)
echo "g_rail = $&g_rail"
echo "c_rail = $&c_rail"
echo "c_pump = $&c_pump"
.endc"""
    out = ngspice(run, "plant", run.deck("plant: kp_pass at the rail for 3.30 V; kp_pump's VOUT capacitance", body))
    fig = figures(out, ["vg_reg", "g_mp", "g_rail", "c_rail", "c_pump"], "plant")
    for name in ("g_mp", "c_rail", "c_pump"):
        if not fig[name] > 0:
            raise BlockError(f"plant: {name} = {fig[name]} is not positive")
    if not 0 < fig["vg_reg"] < vdd:
        raise BlockError(f"plant: V_G,reg = {fig['vg_reg']} outside 0..VDD")
    return fig


# --- the drawn core: mismatch copies, and the nominal one with its AC and noise -------------

def core_mismatch(run, rail, vg_reg, copies, seed):
    """N copies of kp_core, each with its own mismatch draw (seed + i), each loading a kp_pass and
    held by its own bench servo so that GATE sits at V_G,reg: V_os = FB - REF and beta = FB/VOUT
    of each copy. One ngspice run a copy, each started (.nodeset, every node) from the operating
    point of one copy without mismatch: one operating point of all 60 in one deck took 11-13
    minutes a corner; a copy alone, about a second (failures log, "CI's CPU")."""
    if copies < 10:
        raise BlockError("at least 10 copies")

    def deck(mismatch, control):
        # the servo: VOUT = 3.3 V - 0.5 V tanh(GAIN (GATE - V_G,reg) / 0.5 V), the sense of the pass
        # device and pump, GAIN V/V at the centre, bounded within 0.5 V of 3.3 V
        return [f".param MC_MM_SWITCH={mismatch}", ".option rshunt=1e12",
                f"vsup vdd 0 {run.vdd}", "vpd pd 0 0", "vref ref 0 0.9", f"vrail rail 0 {rail}",
                "xc vdd 0 pd pd vdd ref ref vo g ov npre kp_core", "xp vdd 0 pd pd g rail kp_pass",
                f"e1 vo 0 vol='3.3 - 0.5*tanh({SERVO_GAIN / 0.5:g}*(v(g) - {vg_reg}))'",
                ".control", "op", *control, ".endc"]

    # The copy without mismatch first: every node of its operating point starts each copy. From
    # ngspice's own start (gmin stepping, under the kit's HSPICE-compatible mode at every point) a
    # copy at slow_cold settled with C_f's far plate at 2.6 V, a state that is no operating point
    # of the circuit (the same VOUT as a source gives the gate 0.51 V, not 0.92 V).
    first = ngspice(run, "core_start", run.deck("core_start: one drawn core without mismatch, the start of "
                                                "each mismatch copy", "\n".join(deck(0, ["print all"]))))
    start = {}
    for name, value in re.findall(r"^\s*(xc\.\S+|xp\.\S+|vo|g|ov)\s*=\s*(\S+)\s*$", first, re.M):
        try:
            start[name] = float(value)
        except ValueError:
            raise BlockError(f"core_start: {name} = {value} is not a number") from None
    if not {"vo", "g"} <= set(start) or len(start) < 20:
        raise BlockError(f"core_start: {len(start)} node voltages read, not the copy's")
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in start.items())
    vos, beta = [], []
    for i in range(copies):
        control = ["let x = v(vo)", 'echo "vout = $&x"', "let x = v(xc.fb)", 'echo "fb = $&x"',
                   "let x = v(g)", 'echo "gate = $&x"']
        body = "\n".join([nodeset] + deck(1, control))
        name = f"core_mismatch_{i}"
        out = ngspice(run, name, run.deck(f"{name}: one drawn core, mismatch seed {seed + i}", body, seed + i))
        fig = figures(out, ["vout", "fb", "gate"], name)
        if abs(fig["gate"] - vg_reg) > 0.02:
            raise BlockError(f"{name}: the gate {fig['gate']:.3f} V is not at V_G,reg")
        vos.append(fig["fb"] - 0.9)
        beta.append(fig["fb"] / fig["vout"])
    return {"vos": np.array(vos), "beta": np.array(beta)}


def _complex(path, count):
    """Columns written as `wrdata FILE re1 im1 re2 im2 ...`: (f, [complex arrays])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: cannot read: {error}") from None
    if data.shape[1] != 4 * count or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: {data.shape} is not {4 * count} finite columns")
    f = data[:, 0]
    if any(not np.array_equal(f, data[:, 2 * k]) for k in range(1, 2 * count)):
        raise BlockError(f"{path}: its frequency columns differ")
    return f, [data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(count)]


def core_nominal(run, rail, vg_reg):
    """kp_core without mismatch, as in the circuit: REF through 1 kohm and kp_ss (S_ss closed),
    GATE loading a kp_pass, VOUT held by a bench servo through a 1 Gohm / 1 F low-pass, so that
    at AC the loop is broken at VOUT. Gives V_os,sys, beta, VOUT; gate/VOUT and gate/REF from
    1 Hz to 1 GHz and VOUT's input current; .noise of the gate referred to VOUT, with each
    device's share."""
    vdd = run.vdd
    body = f"""
.option rshunt=1e12
vsup vdd 0 {vdd}
vpd pd 0 0
vss_done ssdone 0 {vdd}
vref refs 0 dc 0.9 ac 0
rref refs ref 1k
xss vdd 0 pd ssdone ref refss kp_ss
xcore vdd 0 pd pd ssdone ref refss vout gate ov npre kp_core
xpass vdd 0 pd pd gate rail kp_pass
vrail rail 0 {rail}
rlp gate gl 1g
clp gl 0 1
evs vsv 0 vol='3.3 - {SERVO_GAIN}*(v(gl) - {vg_reg})'
vac vout vsv dc 0 ac 1
.control
op
let x = v(vout)
echo "vout_nom = $&x"
let x = v(xcore.fb)
echo "fb_nom = $&x"
let x = v(refss)
echo "refss_nom = $&x"
let x = v(gate)
echo "gate_nom = $&x"
ac dec 20 1 1g
let a = v(gate)
let y = -i(vac)
let ar = real(a)
let ai = imag(a)
let yr = real(y)
let yi = imag(y)
wrdata core_net.dat ar ai yr yi
alter vac ac = 0
alter vref ac = 1
ac dec 20 1 1g
let a = v(gate)/v(refs)
let y = v(refs)
let ar = real(a)
let ai = imag(a)
let yr = real(y)
let yi = imag(y)
wrdata core_ref.dat ar ai yr yi
alter vref ac = 0
alter vac ac = 1
noise v(gate) vac dec 20 1 1g 1
* the current plot is the integrated noise, with each device's total; the one before it holds
* the densities
print all
setplot previous
wrdata core_noise.dat inoise_spectrum onoise_spectrum
.endc"""
    out = ngspice(run, "core_nominal", run.deck("core_nominal: the drawn core at its operating point", body))
    fig = figures(out, ["vout_nom", "fb_nom", "refss_nom", "gate_nom", "inoise_total", "onoise_total"],
                  "core_nominal")
    if abs(fig["gate_nom"] - vg_reg) > 0.02:
        raise BlockError(f"core_nominal: gate {fig['gate_nom']:.3f} V is not at V_G,reg {vg_reg:.3f} V")
    f, (a_net, y_in) = _complex(run.folder / "core_net.dat", 2)
    f2, (a_ref, _) = _complex(run.folder / "core_ref.dat", 2)
    if not np.array_equal(f, f2):
        raise BlockError("core_nominal: the two AC sweeps differ")
    try:
        noise = np.loadtxt(run.folder / "core_noise.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"core_nominal: noise: {error}") from None
    if noise.shape[1] != 4 or not np.all(np.isfinite(noise)) or not np.allclose(noise[:, 0], f, rtol=1e-6):
        raise BlockError("core_nominal: the noise sweep is garbled or on other frequencies")
    # each device's share of the integrated output noise: onoise_total_<device> = V rms
    shares = {k: float(v) for k, v in re.findall(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)", out, re.M)
              if not re.search(r"_(thermal|1overf|shot|flicker|id|rd|rs|ig\w*)$", k)}
    if not shares:
        raise BlockError("core_nominal: .noise gave no device's share")
    resistor = sum(v ** 2 for k, v in shares.items() if k.startswith("r.xcore") or k.startswith("r.xss"))
    total = fig["onoise_total"] ** 2
    c_core = float(np.interp(1e5, f, y_in.imag) / (2 * np.pi * 1e5))
    return {"vout": fig["vout_nom"], "vos_sys": fig["fb_nom"] - fig["refss_nom"],
            "beta": fig["fb_nom"] / fig["vout_nom"], "gate": fig["gate_nom"], "f": f, "a_net": a_net,
            "a_ref": a_ref, "c_core": c_core, "inoise": noise[:, 1], "onoise": noise[:, 3],
            "resistor_noise_share": resistor / total if total > 0 else float("nan")}
