"""Tests of the amplifier model (model/ea_model.py): the paper's own example, the equations'
scaling, the input node, the reader of the ea_ac circuit, and ngspice's output."""

import cmath
import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import ea_model as em  # noqa: E402

PAPER = em.evaluate(em.PAPER_VALUES, as_printed=True)

# The paper prints its numbers to three figures (A0 as 1000): a printed value holds the
# equations' result within half a unit of its last printed digit, the most its rounding allows.
HALF_UNIT = {"A0": 0.5, "p1": 0.05e3, "p3": 0.05e6, "p4": 0.05e6, "z2": 0.05e6, "GBW": 0.05e6,
             "PM": 0.05}


@pytest.mark.parametrize("key", sorted(HALF_UNIT))
def test_paper_example_as_printed(key):
    assert abs(PAPER[key] - em.PAPER_PRINTED[key]) <= HALF_UNIT[key]


# Printed numbers that do not follow from the printed equations and component values.
@pytest.mark.xfail(strict=True, reason="(4) with Table I gives p2 = 2.771 MHz; the paper prints "
                   "2.7 MHz (2.6% lower, beyond its rounding)")
def test_paper_p2_as_printed():
    assert abs(PAPER["p2"] - em.PAPER_PRINTED["p2"]) <= 0.05e6


@pytest.mark.xfail(strict=True, reason="(7) with Table I gives z1 = 1/(R_o1 (C_C1 + C_C2)) = "
                   "1.658 MHz; the paper prints 2.2 MHz (33% higher), what 1/(R_o1 (C_C1 + "
                   "C_C2/2)) gives")
def test_paper_z1_as_printed():
    assert abs(PAPER["z1"] - em.PAPER_PRINTED["z1"]) <= 0.05e6


@pytest.mark.xfail(strict=True, reason="(9) with Table I gives z3 = 1.053 GHz (right half "
                   "plane); the paper prints 228 MHz (4.6 times lower)")
def test_paper_z3_as_printed():
    assert abs(PAPER["z3"] - em.PAPER_PRINTED["z3"]) <= 0.5e6


def test_paper_example_known_answers_of_the_equations():
    # the printed equations' own results where the paper's printed numbers differ
    assert PAPER["p2"] == pytest.approx(2.7714e6, rel=1e-4)
    assert PAPER["z1"] == pytest.approx(1.6579e6, rel=1e-4)
    assert PAPER["z3"] == pytest.approx(-1.0528e9, rel=1e-4)
    # and the simplified forms the text quotes: p2 ~ 1/(R_o1 C_C1) ~ 2 z1 for C_C1 = C_C2
    v = em.PAPER_VALUES
    assert 1 / (v["Ro1"] * v["CC1"]) == pytest.approx(2 * em.z1(v))


def test_paper_pm_follows_the_left_form_of_12():
    # (12)'s right-hand form puts G_m1/C_C2 (41.8 MHz) in place of GBW (35.8 MHz): 62.3 deg, not
    # the printed 65.8 deg, which the left form with GBW from (10) gives
    v = em.PAPER_VALUES
    right = 90 - math.degrees(math.atan((v["Gm1"] / v["CC2"]) / em.p4(v)))
    assert right == pytest.approx(62.30, abs=0.01)
    assert em.pm_eq12(v) == pytest.approx(65.77, abs=0.01)


def test_gbw_is_a0_times_p1():
    for k in (0.5, 1.0):
        assert em.a0(em.PAPER_VALUES) * em.p1(em.PAPER_VALUES, k) == \
            pytest.approx(em.gbw(em.PAPER_VALUES, k), rel=1e-12)


@pytest.mark.parametrize("cap, k, factor", [
    # (10): GBW = G_m1 / (C_C2 + k (R_G/R_o3) C_C1), R_G/R_o3 = 1/3, C = 400 fF
    ("CC2", 0.5, (400 + 200 / 3) / (800 + 200 / 3)),     # 0.5385
    ("CC1", 0.5, (400 + 200 / 3) / (400 + 400 / 3)),     # 0.875
    ("CC2", 1.0, (400 + 400 / 3) / (800 + 400 / 3)),     # 0.5714
    ("CC1", 1.0, (400 + 400 / 3) / (400 + 800 / 3)),     # 0.8
])
def test_doubling_a_miller_capacitor_moves_gbw_by_the_equation(cap, k, factor):
    v2 = dict(em.PAPER_VALUES, **{cap: 2 * em.PAPER_VALUES[cap]})
    assert em.gbw(v2, k) / em.gbw(em.PAPER_VALUES, k) == pytest.approx(factor, rel=1e-9)
    assert em.p1(v2, k) / em.p1(em.PAPER_VALUES, k) == pytest.approx(factor, rel=1e-9)


def test_doubling_cc2_in_evaluate_as_printed():
    v2 = dict(em.PAPER_VALUES, CC2=800e-15)
    r = em.evaluate(v2, as_printed=True)
    assert r["GBW"] / PAPER["GBW"] == pytest.approx(0.53846, rel=1e-4)
    assert r["A0"] == pytest.approx(PAPER["A0"])


def test_pair_transconductance_is_the_harmonic_mean_in_both_orders():
    assert em.pair_gm(313e-6, 195e-6) == pytest.approx(240.28e-6, rel=1e-4)
    assert em.pair_gm(195e-6, 313e-6) == pytest.approx(240.28e-6, rel=1e-4)
    assert em.pair_gm(100e-6, 100e-6) == pytest.approx(100e-6)


INPUT = {"Gm1": 62.6e-6, "Rs": 220e3, "Cgs1": 358e-15, "Cg1": 59e-15,
         "gmb1": 0.0, "gds1": 0.0, "gt1": 0.0}


def test_input_node_known_answer():
    # without body effect, r_ds and tail conductance s1 is exactly the mean of the gates, and
    # v_d / v_inm = (1/R_s + s C_g1) / (1/R_s + s (C_g1 + C_gs1/2))
    for f in (1e3, 3e6, 30e6):
        s = 2j * math.pi * f
        want = (1 / 220e3 + s * 59e-15) / (1 / 220e3 + s * (59e-15 + 179e-15))
        assert em.input_node(INPUT, s) == pytest.approx(want, rel=1e-12)
    # a pole at 1/(2 pi 220k 238f) = 3.04 MHz and a zero at 1/(2 pi 220k 59f) = 12.3 MHz
    wp, wz = em.input_pole_zero(INPUT)
    assert wp / (2 * math.pi) == pytest.approx(3.040e6, rel=1e-3)
    assert wz / (2 * math.pi) == pytest.approx(12.26e6, rel=1e-3)


def test_input_node_is_one_when_inp_is_driven():
    assert em.input_node({"Gm1": 62.6e-6}, 2j * math.pi * 3e6) == 1.0


def kp_oa_like(**kw):
    v = {"Gm1": 62.65e-6, "Gm2": 118.5e-6, "Gm3": 240.2e-6, "Ro1": 152e3, "Ro2": 88.9e3,
         "Ro3": 55.1e3, "RG": 11.74e3, "RL": 220.5e3, "CC1": 2.3e-12, "CC2": 2.3e-12,
         "Co2": 115e-15, "CL": 583e-15}
    v.update(kw)
    return v


def test_crossover_is_the_mid_band_gbw_when_the_other_poles_are_far():
    v = kp_oa_like(Co2=1e-18, CL=1e-18)
    r = em.evaluate(v)
    ro3 = em.par(55.1e3, 220.5e3)
    want = 62.65e-6 / (2.3e-12 * (1 + 11.74e3 / ro3)) / (2 * math.pi)
    assert r["GBW_mid"] == pytest.approx(want, rel=1e-9)
    assert r["GBW"] == pytest.approx(want, rel=1e-3)
    assert r["PM"] == pytest.approx(90, abs=0.5)


def test_phase_margin_is_the_phase_of_the_loop_gain_at_its_crossover():
    v = kp_oa_like(**INPUT)
    wu = em.crossover(v)
    assert abs(em.loop_gain(v, wu)) == pytest.approx(1, rel=1e-9)
    assert em.phase_margin(v, wu) == pytest.approx(
        180 + math.degrees(cmath.phase(em.loop_gain(v, wu))), abs=1e-6)
    # the input node costs phase and lowers the crossover
    r0, r1 = em.evaluate(kp_oa_like()), em.evaluate(v)
    assert r1["GBW"] < r0["GBW"] and r1["PM"] < r0["PM"] - 10


def test_evaluate_refuses_a_missing_or_bad_value():
    for bad in (None, float("nan"), 0.0, -1e-12):
        v = kp_oa_like(CL=bad)
        with pytest.raises(ValueError):
            em.evaluate(v)


# --- the ea_ac circuit, read from the project's files ---------------------------------------

def kp_pass_netlist():
    with open(os.path.join(ROOT, "spice", "kp_pass.spice")) as fh:
        return fh.read()


def circuit(root=ROOT):
    with open(os.path.join(root, "benches", "ea_ac.sp")) as fh:
        deck = fh.read()
    return em.Circuit(deck, os.path.join(root, "benches"), kp_pass_netlist())


def test_circuit_finds_kp_oa_by_topology():
    c = circuit()
    assert (c.inp, c.inm, c.out) == ("inp", "inm", "out")
    assert (c.o1a, c.o1b, c.o2a, c.o2b, c.aux) == ("xoa.o1a", "xoa.o1b", "xoa.o2a", "xoa.o2b",
                                                   "xoa.aux")
    assert [d.path[-1] for d in (c.m1a, c.m1b, c.m2a, c.m2b, c.m3aux, c.m3out, c.diode)] == \
        ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7"]
    assert sorted(d.name for d in c.cc2) == ["cwc2", "x.xoa.xcc2"]
    assert sorted(d.name for d in c.cc1) == ["cwc1", "x.xoa.xcc1"]
    fars = sorted(far for _, far in c.loads(c.out))
    assert fars == ["nfm", "vdd"]
    assert "inj" not in c.ac_ground and {"vdd", "ref", "rail", "0"} <= c.ac_ground


def test_deck_takes_kp_pass_from_the_netlist_and_prints_after_op():
    c = circuit()
    deck = em.build_deck(c, "/h/header.spice", "/n/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert not any(ln.startswith(".include") and "kp_pass.spice" in ln for ln in lines)
    assert any(ln.startswith(".include") and ln.endswith("spice/kp_ea.spice") for ln in lines)
    i = lines.index("echo ea_model_values_begin")
    assert lines[i - 1].strip() == "op"
    assert "print @m.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]" in lines
    assert "print @c.xoa.xcc2.c1[capacitance]" in lines
    assert "print @m.xps.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]" in lines


def test_circuit_refuses_miller_capacitors_on_the_wrong_side(tmp_path):
    os.makedirs(tmp_path / "benches")
    shutil.copytree(os.path.join(ROOT, "spice"), tmp_path / "spice")
    shutil.copy(os.path.join(ROOT, "benches", "ea_ac.sp"), tmp_path / "benches")
    path = tmp_path / "spice" / "kp_ea.spice"
    text = path.read_text()
    assert "XCC2 OUT o1a " in text and "XCC1 aux o1b " in text
    path.write_text(text.replace("XCC2 OUT o1a ", "XCC2 OUT o1b ")
                    .replace("XCC1 aux o1b ", "XCC1 aux o1a "))
    with pytest.raises(em.BenchError, match="wrong first-stage output"):
        circuit(str(tmp_path))


def test_values_missing_from_the_output_fail():
    with pytest.raises(em.BenchError, match="missing"):
        em.bench_values(circuit(), {}, 27.0)


# --- ngspice's output ------------------------------------------------------------------------

def log(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_log_known_answer():
    vals, temp = em.check_log(log("ea_model_log_ok.txt"), "", 0)
    assert temp == 27.0
    assert vals["@m.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"] == 6.281337e-05
    assert vals["m.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo]"] == 2.39289e-10
    assert vals["m.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt[cgbo]"] == 1e-14
    assert vals["r.xoa.xr1a1.xr.rbody[tnom]"] == 30
    assert vals["@c.xoa.xcc2.c1[capacitance]"] == 2.197845e-12
    assert em.sim_figures(vals) == {"gbw_mhz": 2.559166, "pm_deg": 59.8283,
                                    "a0_db": 56.22938}


@pytest.mark.parametrize("name, match", [
    ("ea_model_log_garbled.txt", "garbled"),
    ("ea_model_log_nan.txt", "non-finite"),
    ("ea_model_log_no_pm.txt", "pm_deg"),
    ("ea_model_log_truncated.txt", "before printing"),
    ("ea_model_log_error.txt", "reported"),
])
def test_bad_logs_fail(name, match):
    with pytest.raises(em.BenchError, match=match):
        em.check_log(log(name), "", 0)


def test_a_value_cut_by_a_note_is_missing():
    vals, _ = em.check_log(log("ea_model_log_cut.txt"), "", 0)
    assert "@c.xoa.xcc2.c1[capacitance]" not in vals


def test_failed_ngspice_fails():
    with pytest.raises(em.BenchError, match="exited"):
        em.check_log(log("ea_model_log_ok.txt"), "", 1)
    with pytest.raises(em.BenchError, match="reported"):
        em.check_log(log("ea_model_log_ok.txt"), "Error: unknown subckt: kp_oa", 0)


def test_errors_in_both_orders():
    model = {"PM": 55.0, "GBW": 2.48e6, "A0_dB": 56.0, "p1": 5e3, "p2": 4e5, "p3": 1e7,
             "p4": 4e7, "z1": 2e5, "z2": 1.5e7, "z3": -9e7, "GBW_mid": 3.4e6}
    printed = {"GBW": 3.9e6, "PM": 85.0}
    lo = em.figures(model, printed, {"pm_deg": 60.0, "gbw_mhz": 2.56, "a0_db": 56.2})
    assert lo["pm_err_deg"] == pytest.approx(5.0)
    assert lo["gbw_err_pct"] == pytest.approx(3.125)
    hi = em.figures(dict(model, PM=65.0, GBW=2.64e6), printed,
                    {"pm_deg": 60.0, "gbw_mhz": 2.56, "a0_db": 56.2})
    assert hi["pm_err_deg"] == pytest.approx(5.0)
    assert hi["gbw_err_pct"] == pytest.approx(3.125)
    with pytest.raises(em.BenchError, match="not finite"):
        em.figures(dict(model, PM=float("nan")), printed,
                   {"pm_deg": 60.0, "gbw_mhz": 2.56, "a0_db": 56.2})


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert em.main(["ea_model.py", "bench"]) == 1


def test_string_resistance_and_capacitance_known_answer():
    # three equal units of 409 + 19833 ohm with 1.6 fF at each end, at -40 C: the body takes
    # (1 + tc1 dT + tc2 dT^2) with dT = -70 K, the head nothing; the string's capacitance seen
    # from its start is c (1 + 2 (2/3)^2 + 2 (1/3)^2) = 2.111 c (the far end is at AC ground)
    units, vals = [], {}
    for i in range(3):
        d = em.Dev("res", f"x.u{i}", [f"n{i}", f"n{i + 1}", "0"], "sky130_fd_pr__res_high_po")
        d.path = [f"u{i}", "xr"]
        units.append((d, True))
        for part, r, tc1, tc2, tnom in (("rhead", 409.0, 0, 0, 27), ("rbody", 19833.0, 0.000514,
                                                                        1.22e-6, 30)):
            n = f"r.u{i}.xr.{part}"
            vals.update({f"@{n}[resistance]": r, f"{n}[tc1]": tc1, f"{n}[tc2]": tc2,
                         f"{n}[tnom]": tnom})
        for end in ("xc0", "xc1"):
            vals[f"@c.u{i}.xr.{end}.c0[capacitance]"] = 1.6e-15
    r, c = em.Values(None, vals, -40.0).string(units)
    body = 19833.0 * (1 - 0.000514 * 70 + 1.22e-6 * 70 ** 2)
    assert r == pytest.approx(3 * (409.0 + body), rel=1e-12)
    assert c * 1e15 == pytest.approx(1.6 * 19 / 9, rel=1e-12)   # fF: approx's abs is 1e-12
    # entered from the other end (units reversed), the same string gives the same answer
    r2, c2 = em.Values(None, vals, -40.0).string([(u, False) for u, _ in reversed(units)])
    assert (r2, c2 * 1e15) == pytest.approx((r, c * 1e15), rel=1e-12)


# --- the Bode data for the datasheet (ea_bode.txt) ----------------------------------------------

def test_deck_writes_t_at_the_end_of_the_ac_analysis():
    lines = em.build_deck(circuit(), "/h/header.spice", "/n/cells.spice").splitlines()
    i = lines.index(f"wrdata {em.BODE_DAT} ea_model_t")
    assert lines[i - 1] == "let ea_model_t = -v(out)/v(inm)"
    assert lines[i + 1].strip().lower() == ".endc"
    assert any(ln.startswith("ac dec") for ln in lines[:i])


def test_deck_without_an_ac_analysis_fails():
    c = circuit()
    c.kept = [ln for ln in c.kept if not ln.startswith("ac ")]
    with pytest.raises(em.BenchError, match="no 'ac' analysis"):
        em.build_deck(c, "/h/header.spice", "/n/cells.spice")


def test_bode_rows_known_answer():
    # T = 1000/(1 + j f/10 kHz)^3 on 4 points a decade: at 10 kHz 60 - 3*3.010 dB and -135 deg,
    # at 100 kHz -252.86 deg (unwrapped from the lowest frequency, not +107.14)
    f, t = em.read_t(os.path.join(CASES, "ea_t_three_poles.dat"))
    assert len(f) == 25 and f[12] == pytest.approx(1e4) and f[16] == pytest.approx(1e5)
    v = kp_oa_like(Co2=1e-18, CL=1e-18)
    rows = em.bode_rows(v, f, t)
    assert rows.shape == (25, 5)
    assert rows[12, 1] == pytest.approx(60 - 30 * math.log10(2), abs=1e-4)
    assert rows[12, 2] == pytest.approx(-135.0, abs=1e-4)
    assert rows[16, 2] == pytest.approx(-3 * math.degrees(math.atan(10)), abs=1e-4)
    # the model's columns are its loop gain on the same frequencies
    for k in (0, 12, 24):
        want = em.loop_gain(v, 2 * math.pi * f[k])
        assert rows[k, 3] == pytest.approx(20 * math.log10(abs(want)), abs=1e-9)
    # with the far poles gone it is gbw/(s + p1): DC gain gbw/p1, -90 deg well above p1
    vm = em.mid_band(v)
    dc = em.gbw(vm, em.K_C1_KP_OA) / em.p1(v, em.K_C1_KP_OA)
    assert rows[0, 3] == pytest.approx(20 * math.log10(dc), abs=0.01)
    assert rows[20, 4] == pytest.approx(-90, abs=1)     # 1 MHz, p1 at 4 kHz


@pytest.mark.parametrize("name, match", [
    ("ea_t_garbled.dat", "cannot read"),
    ("ea_t_nan.dat", "not a number"),
    ("ea_t_two_columns.dat", "expected"),
    ("ea_t_falling.dat", "rise"),
    ("ea_t_missing.dat", "cannot read"),
])
def test_bad_t_files_fail(name, match):
    with pytest.raises(em.BenchError, match=match):
        em.read_t(os.path.join(CASES, name))


def test_write_bode_says_it_is_generated(tmp_path):
    f, t = em.read_t(os.path.join(CASES, "ea_t_three_poles.dat"))
    rows = em.bode_rows(kp_oa_like(), f, t)
    em.write_bode(str(tmp_path), rows)
    path = tmp_path / em.BODE_TXT
    with open(path) as fh:
        first = fh.readline()
    assert first.startswith("# generated by `python3 model/ea_model.py bench`")
    back = np.loadtxt(path)
    assert back.shape == (25, 5) and np.allclose(back, rows, rtol=1e-12)
