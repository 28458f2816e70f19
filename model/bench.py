"""Command benches of the VOUT model: `model` and `agree`.

  python3 model/bench.py model   VOUT's error statistics (2000 samples), the loop's crossover and
                                 phase margin, the REF step and the output-noise estimate, from
                                 block runs at signoff's corner (model/blocks.py)
  python3 model/bench.py agree   the same model against one short transistor run of the whole
                                 circuit at that corner: VOUT and the REF step's overshoot from both

Both print `name = number` lines for signoff and exit non-zero when any run or figure fails.
The equations are in model/vout.py.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import vout  # noqa: E402
from blocks import BlockError, ROOT  # noqa: E402
from measure import MeasureError, average, cycle_average, read_wrdata, step_overshoot_pct  # noqa: E402

COPIES = 60        # mismatch copies of the drawn core, one run each (sigma to about +-9%)
SEED = 20261225    # the first copy's fixed seed, then one more a copy (signoff's own samples start at 1)
SAMPLES = 2000     # the model's Monte Carlo samples, and their numpy seed
MC_SEED = 7
C_LOAD = 100e-12   # F: the specification's load capacitance
NOISE_BAND = (10.0, 100e6)   # Hz: from 10 Hz to well past the loop's bandwidth
STEP_FINAL = (5e-6, 7e-6)  # s after a REF step: the final value's window, as `top` reads it
TSTEP = 10e-6      # s: the transistor run's REF step: its start's slowest tail (the rail, tau
                   # about 2.7 us at fast_hot) has decayed to well under 1 mV by then ...
TSTOP = 13e-6      # s: ... and its end
DRIFT_LIMIT = 0.5e-3  # V: VOUT may move at most this between the two halves of the microsecond before the step


def parameters(run, mismatch=True):
    """Every block run of the model at this corner (without the mismatch copies, VOUT's
    statistics are not computed: `agree` needs the nominal model only)."""
    pump = blocks.pump(run)
    plant = blocks.plant(run, pump["rail"], pump["irail"])
    copies = blocks.core_mismatch(run, pump["rail"], plant["vg_reg"], COPIES, SEED) if mismatch else None
    nominal = blocks.core_nominal(run, pump["rail"], plant["vg_reg"])
    return {"pump": pump, "plant": plant, "mismatch": copies, "nominal": nominal}


def evaluate(par):
    """The model's figures from its parameters (no simulator here)."""
    pump, plant, mm, nom = par["pump"], par["plant"], par["mismatch"], par["nominal"]
    ripple = pump["ripple"] - np.mean(pump["ripple"])
    fig, mc = {}, None
    if mm is not None:
        _, sigma_vos = vout.spread(mm["vos"], "offset copies")
        beta_mean, sigma_beta = vout.spread(mm["beta"], "divider copies")
        sigma_beta_rel = sigma_beta / beta_mean
        mc = vout.monte_carlo(nom["vos_sys"], sigma_vos, nom["beta"], sigma_beta_rel, ripple,
                              count=SAMPLES, seed=MC_SEED)
        fig["vout_err_pct"] = vout.error_figure_pct(mc["vout"])
        fig["vout_mean_err_mv"] = 1e3 * (np.mean(mc["vout"]) - vout.VOUT_TARGET)
        fig["vout_sigma_mv"] = 1e3 * np.std(mc["vout"], ddof=1)
        fig["offset_sigma_mv"] = 1e3 * sigma_vos
        fig["offset_3sigma_vout_mv"] = 3e3 * np.std(mc["offset"], ddof=1)
        fig["divider_sigma_pct"] = 100 * sigma_beta_rel
        fig["divider_3sigma_vout_mv"] = 3e3 * np.std(mc["divider"], ddof=1)
        fig["ripple_3sigma_vout_mv"] = 3e3 * np.std(mc["ripple"], ddof=1)
        fig["copies"] = len(mm["vos"])
    fig["vout_model_v"] = vout.vout_dc(vout.REF, nom["vos_sys"], nom["beta"])
    fig["vos_sys_mv"] = 1e3 * nom["vos_sys"]
    fig["ripple_pp_mv"] = 1e3 * np.ptp(ripple)

    c_out = C_LOAD + plant["c_pump"] + nom["c_core"]
    f = nom["f"]
    p = vout.plant(f, plant["g_mp"], plant["g_rail"] + pump["g_p"], plant["c_rail"], pump["k_p"],
                   pump["r_out"], c_out)
    loop = vout.loop_gain(nom["a_net"], p)
    fc, pm = vout.crossover(f, loop)
    fig["loop_dc_gain_db"] = 20 * np.log10(abs(loop[0]))
    fig["a0_db"] = 20 * np.log10(abs(nom["a_ref"][0]))
    fig["fc_khz"] = fc / 1e3
    fig["loop_pm_deg"] = pm
    h = vout.closed_loop_ref(nom["a_ref"], p, loop)
    t, s = vout.step_response(f, h, 4 * STEP_FINAL[1])
    fig["step_overshoot_pct"] = vout.overshoot_pct(t, s, *STEP_FINAL)
    fig["noise_uvrms"] = 1e6 * vout.output_noise_rms(f, nom["inoise"], loop, *NOISE_BAND)
    share = nom["resistor_noise_share"]
    if not 0 < share <= 1:
        raise vout.ModelError(f"the core's resistors give {share} of the noise: their noise is missing")
    fig["resistor_noise_pct"] = 100 * share
    fig.update({"rail_v": pump["rail"], "irail_ua": 1e6 * pump["irail"], "pump_gain": pump["k_p"],
                "pump_rout_kohm": pump["r_out"] / 1e3, "vg_reg_v": plant["vg_reg"],
                "g_mp_ms": 1e3 * plant["g_mp"], "c_rail_pf": 1e12 * plant["c_rail"],
                "c_out_pf": 1e12 * c_out})
    data = {"samples": None if mc is None else mc["vout"], "f": f, "loop": loop, "t": t, "step": s}
    return fig, data


def write_data(folder, data):
    """The model's samples, loop gain and REF step as text, for the datasheet's plots."""
    head = "generated by `python3 model/bench.py model` (the VOUT model at signoff's corner)"
    np.savetxt(folder / "model_samples.txt", data["samples"], header=f"{head}\nVOUT of each sample, V")
    np.savetxt(folder / "model_loop.txt", np.column_stack((data["f"], data["loop"].real, data["loop"].imag)),
               header=f"{head}\nf (Hz), loop gain L: real, imaginary")
    np.savetxt(folder / "model_step.txt", np.column_stack((data["t"], data["step"])),
               header=f"{head}\nt (s), VOUT's response to a unit REF step (V/V)")


def transistor_run(run, vout0, vinp0, rail0, vg0, pump_nodes):
    """The whole circuit from the state of regulation (model/decks/agree_top.sp), the sequencer as
    its RTL started at the end of its count (kragen_pump_rtl_run; spice/kp_seq_rtl.spice, whose
    Icarus image is named from the project's root, here written out)."""
    body = (HERE / "decks" / "agree_top.sp").read_text().splitlines()[1:]
    body = [l for l in body if not re.match(r"\s*\.end\s*$", l)]
    text = run.deck("agree_top: the whole circuit from regulation, then a REF step",
                    f".include {ROOT / 'spice' / 'kragen_pump.spice'}\n"
                    + blocks.seq_rtl_text(ROOT) + "\n"
                    f".param vout0={vout0} vinp0={vinp0} rail0={rail0} vg0={vg0} tstep={TSTEP} tstop={TSTOP}\n"
                    + "".join(f".param pump_{n}={v}\n" for n, v in pump_nodes.items()) + "\n".join(body))
    blocks.ngspice(run, "agree_top", text, timeout=3000)
    try:
        t, w = read_wrdata(run.folder / "agree_top.dat", ["vout", "rail", "gate", "ssdone"])
        if t[-1] < TSTOP * (1 - 1e-6):
            raise MeasureError(f"the record ends at {t[-1]:g} s")
        # the RTL's bridges give their outputs after its first event: judge SSDONE from 20 ns on
        if np.min(w["ssdone"][t >= 20e-9]) < run.vdd / 2:
            raise MeasureError("SSDONE fell: the sequencer did not start at the end of its count")
        v = w["vout"]
        before = average(t, v, TSTEP - 1e-6, TSTEP)
        drift = average(t, v, TSTEP - 0.5e-6, TSTEP) - average(t, v, TSTEP - 1e-6, TSTEP - 0.5e-6)
        after = average(t, v, TSTOP - 1e-6, TSTOP)
        ends, means = cycle_average(t, v, blocks.PERIOD, 0.0, TSTOP)
        overshoot = step_overshoot_pct(ends, means, TSTEP, TSTOP, before, after)
    except MeasureError as error:
        raise BlockError(f"agree_top: {error}") from None
    return {"vout_tran_v": before, "vout_drift_mv": 1e3 * drift,
            "step_overshoot_tran_pct": overshoot, "vout_step_tran_mv": 1e3 * (after - before),
            "rail_tran_v": average(t, w["rail"], TSTEP - 1e-6, TSTEP),
            "gate_tran_v": average(t, w["gate"], TSTEP - 1e-6, TSTEP)}


def show(fig):
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "agree"):
        print(__doc__, file=sys.stderr)
        return 2
    start = time.time()
    try:
        run = blocks.Run.from_environment()
        par = parameters(run, mismatch=argv[0] == "model")
        fig, data = evaluate(par)
        step = (data["t"], data["step"])
        if argv[0] == "model":
            write_data(run.folder, data)
            show(fig)
        else:
            tran = transistor_run(run, fig["vout_model_v"], vout.REF + par["nominal"]["vos_sys"],
                                  par["pump"]["rail"], par["plant"]["vg_reg"], par["pump"]["nodes"])
            if abs(tran["vout_drift_mv"]) > 1e3 * DRIFT_LIMIT:
                raise BlockError(f"agree_top: VOUT still moves {tran['vout_drift_mv']:.2f} mV a microsecond "
                                 "over the half microsecond before the step: the start has not decayed")
            show({"vout_model_v": fig["vout_model_v"], "vout_tran_v": tran["vout_tran_v"],
                  "vout_diff_mv": 1e3 * abs(fig["vout_model_v"] - tran["vout_tran_v"]),
                  "vout_drift_mv": tran["vout_drift_mv"],
                  "step_overshoot_model_pct": vout.overshoot_pct(*step, TSTOP - TSTEP - 1e-6, TSTOP - TSTEP),
                  "step_overshoot_tran_pct": tran["step_overshoot_tran_pct"],
                  "vout_step_tran_mv": tran["vout_step_tran_mv"],
                  "rail_model_v": fig["rail_v"], "rail_tran_v": tran["rail_tran_v"],
                  "gate_model_v": fig["vg_reg_v"], "gate_tran_v": tran["gate_tran_v"]})
    except (BlockError, vout.ModelError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
