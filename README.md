# kragen-pump

kragen-pump is a regulated 3.3 V charge-pump hard macro with power-down, on SKY130, for the RF
front end of a low-power radio: from the 1.8 V core supply (1.62–1.98 V) it makes 3.30 V at 50 µA
to bias an antenna switch between bursts. A linear loop sets the supply rail (about 1.2 V) of a ×3
cross-coupled pump; the error amplifier is a three-stage op-amp with dual single-Miller
compensation and resistive loads whose bias tracks them, inside a matched difference type-II
network. While PD is high VOUT is pulled to ground, the bias is cut and the clock is gated.

Every block is a hand-written ngspice subcircuit on the kit's devices (spice/), sized from gm/ID
tables that `sizing/gmid.py` sweeps from the kit; the sequencer is synthesisable SystemVerilog
(rtl/kp_seq.sv) that Yosys maps to sky130_fd_sc_hd cells, simulated as the cells' transistors. The
core (bias, error amplifier with its network, divider, over-voltage comparator) is drawn by a
short gdstk script (layout/), DRC and LVS clean, and the whole circuit is simulated with the core
extracted.

## Block diagram

```
 VDD ──┬──── kp_decap: 200 pF MOS ────────────────────┬────────── (every block)
       │                                          kp_pass: header (pfet hvt) on HOLD
 REF ─ kp_ss: pedestal, follower, S_ss ─ REFSS ─ Z_m ─ R_in ─ INM ┐  │
       (S_ss closes on SSDONE once REFSS has reached REF)    (−)  pass pfet_01v8_lvt
                                      Z_f = R_f + C_f to OUT ┤   │
                                                            │ op-amp ─ GATE ─┤
 VOUT ─ kp_div 8R/3R (C 3:8) ─ FB ─ R_in' ─────────── INP ┤(+)            └─ RAIL ─ C_rail
            │                         Z_f' = R_f + C_f to VSS                   │
            └─ kp_ovc: own string 8R/3R ─ FBS > REFSS + 1.9% ─ OV   kp_clkdrv on RAIL: P1 P1B P2 P2B
        kp_core = kp_bias + kp_ea (op-amp and network) + kp_div + kp_ovc         │
        (drawn: layout/kp_core.py)                                              │
 VOUT ◄────────────────── kp_pump: two cross-coupled stages (g5v0d10v5), VOUT ≈ 3·RAIL − I·R_out;
                          a 275 kΩ bleed to ground; MID and VOUT pulled down in PD
 CLK ─ kp_seq: NOR with PD, reset synchroniser, soft-start counter ─ CKPUMP, SSDONE, PDI, HOLD
        OV (synchronised) skips CKPUMP pulses and raises HOLD (header off: RAIL not charged)
        LOST resets it as PD does
 CLK, REF ─ kp_ckdet: CLK stuck for about 1 µs, or REF not yet seen (and 0.5–1.2 µs after a late
        REF) ─ LOST
 PD ─ kp_seq and kp_ckdet only. PDI (PD, or the clock not yet seen, or lost, or REF not seen) ─
      every analog block: bias cut, header off, RAIL, MID and VOUT pulled down, C_ss discharged,
      integrator preset
```

Pins: VDD, VSS, REF (0.900 V, no DC current), CLK (20 MHz, 0/VDD), PD (high: off; held high
through the supply ramp; at least 1 µs), VOUT (3.30 V; 100 pF and 50 µA external). The datasheet
(doc/datasheet.md) gives the pins, the power-down and wake-up sequence and every figure.

## Results

`.ci/run` on a clean clone of commit 943b8d6 (an empty HOME, 8 cores): signoff/kp_core.toml ends
in **SIGNOFF PASS** (DRC zero errors in KLayout's deck and Magic's full rules, LVS match with the
over-voltage comparator drawn in, extraction, the offset row on the extracted core alone, the
planted layout fault caught). signoff/kragen_pump.toml is **not signed off**: every locked row is
met at every corner, and every row that is missed stands in signoff/pending, which CI prints: the
load steps (design review C3: the 50 → 0 µA rise and its return time at every corner, the 0 → 50
µA dip at every corner and its return time at slow_cold), the light-load wake-ups at fast_hot
(VOUT settling at 3.226 V with no load there, 3.60% overshoot at 5 µA) and the second no-load
wake-up at tt (3.94%) (C4), the 1.8 V devices' safe-operating-area row at fast_hot (VDD rings
above 1.98 V through the bench's 2 nH), and the crossings, not rerun on this circuit. In that run
the two clock-gap return rows, met at every corner for the first time, were still on the pending
list, which signoff fails ("nothing fails under the pending row"); commit 8804f12 takes them off,
and nothing else changed after it but documents. `.ci/run` on a clean clone of 602f5b3 (the documents of that
run): green, kp_core.toml SIGNOFF PASS, kragen_pump.toml SIGNOFF OPEN (every failure on the list),
1260 s and 145.8 CPU-minutes, the same figures. The 10 µs wake-up stretch row is missed at
slow_cold (10.2 µs); a stretch row gates nothing, and signoff prints it as a note. With the open
rows on the list the verdict is SIGNOFF OPEN; only SIGNOFF PASS is signed off.

**Extracted**: ngspice 45 on the kit's models, the drawn core as Magic extracted it (capacitance
only) inside the whole circuit, the other blocks schematic with junction areas and estimated wire
loads. In `top` the sequencer is its kit cells' transistors; in `top_pd`, `agree`, `events` and
`wake` it is its RTL in Icarus through d_cosim (spice/kp_seq_rtl.spice: the rows there are not
about the sequencer's transistors, and CI's time; the drop-in was set against the transistors,
failures log), and `events`, `wake` and `top_pd` run with ngspice's charge tolerance at 0.1 pC
(failures log, "CI's CPU: the charge tolerance"). `ea_ac`, `pair_offset`, `div_ratio`, `ovc`, `ckdet`, `ss_tran`, `pump_*` and
`seq_*` are block benches on schematics. **Model**: the Python models of model/. Each figure is
that CI run's, at tt / slow_cold / fast_hot ("—": the row is not run at that corner; "not
judged": the bench left the figure out because VOUT had not settled in its band, and the row
fails); (0A) and (5uA) are the light loads of `wake`.

| row (limit) | figure | tt / slow_cold / fast_hot |
|---|---|---|
| function_tt (3.267–3.333 V) | top.vout_v | 3.304 / — / — V |
| vout (3.267–3.333 V) | top.vout_v | 3.304 / 3.3 / 3.304 V |
| ripple (≤ 20 mV) | top.ripple_mv | 2.748 / 1.953 / 2.973 mV |
| supply_current (≤ 1 mA) | top.idd_ma | 0.3374 / — / — mA |
| pd_current (≤ 1 uA) | pd.ipd_ua | — / — / 0.4558 uA |
| wakeup (≤ 20 us) | top.wake_us | 6.4 / 10.2 / 3.7 us |
| wakeup_stretch (≤ 10 us) | top.wake_us | 6.4 / 10.2 / 3.7 us |
| wake_overshoot (≤ 3 %) | top.wake_overshoot_pct | 0.02231 / 0.01574 / 0.6486 % |
| ref_step (≤ 15 %) | top.step_overshoot_pct | 1.248 / 2.017 / 1.078 % |
| ea_phase_margin (≥ 45 deg) | ea_ac.pm_deg | 59.83 / 62.64 / 57.15 deg |
| offset (≤ 1.5 mV) | offset.vos_mv | 0.8145 / — / — mV |
| model_accuracy (≤ 1.5 %) | model.vout_err_pct | 0.4126 / 0.4189 / 0.4734 % |
| model_accuracy_stretch (≤ 1 %) | model.vout_err_pct | 0.4126 / 0.4189 / 0.4734 % |
| model_agreement (≤ 10 mV) | agree.vout_diff_mv | 0.9947 / 1.092 / 1.182 mV |
| output_noise (no limit) | model.noise_uvrms | 394.7 / 404.4 / 396.3 uV |
| ea_model_pm (≤ 10 deg) | ea_model.pm_err_deg | 0.3506 / 0.08616 / 0.9335 deg |
| ea_model_gbw (≤ 25 %) | ea_model.gbw_err_pct | 3.033 / 3.575 / 3.649 % |
| logic_bench (≤ 0) | logic.failures | 0 / — / —  |
| flow_setup_slack (≥ 0 ns) | flow.setup_slack_ns | 24.86 / — / — ns |
| flow_hold_slack (≥ 0 ns) | flow.hold_slack_ns | 0.2048 / — / — ns |
| flow_violations (≤ 0) | flow.violations | 0 / — / —  |
| late_clock_vout (3.267–3.333 V) | events.vout_v | 3.304 / 3.297 / 3.305 V |
| light_wake_vout (3.267–3.333 V) | wake.vout_v | 3.315 (0A), 3.314 (5uA) / 3.322 (0A), 3.318 (5uA) / 3.226 (0A), 3.305 (5uA) V |
| late_clock_overshoot (≤ 3 %) | events.late_overshoot_pct | 0.01728 / 0.05809 / 0.635 % |
| late_clock_wake (≤ 20 us) | events.late_wake_us | 6.399 / 9.899 / 3.7 us |
| load_release (≤ 3 %) | events.release_pct | 5.123 / 5.35 / 5.227 % |
| load_release_back (≤ 10 us) | events.release_back_us | 10.5 / 10.5 / 10.5 us |
| load_return (≤ 3 %) | events.return_pct | 6.247 / 5.317 / 7.499 % |
| load_return_back (≤ 10 us) | events.return_back_us | 9.85 / 10.15 / 8.6 us |
| clock_gap3_peak (≤ 3.4 V) | events.gap1_peak_v | 3.312 / 3.308 / 3.338 V |
| clock_gap3_back (≤ 20 us) | events.gap1_back_us | 4.599 / 5.849 / 6.699 us |
| clock_gap10_peak (≤ 3.4 V) | events.gap2_peak_v | 3.307 / 3.308 / 3.322 V |
| clock_gap10_back (≤ 20 us) | events.gap2_back_us | 6.849 / 11.5 / 3.849 us |
| light_wake_overshoot (≤ 3 %) | wake.wake_overshoot_pct | 2.246 (0A), 1.808 (5uA) / 0.4959 (0A), 0.2274 (5uA) / not judged (0A), 3.603 (5uA) % |
| light_wake (≤ 20 us) | wake.wake_us | 10.5 (0A), 9.95 (5uA) / 6.25 (0A), 6.5 (5uA) / not judged (0A), 9.7 (5uA) us |
| light_rewake_overshoot (≤ 3 %) | wake.rewake_overshoot_pct | 3.942 (0A) / 1.677 (0A) / not judged (0A) % |
| soa_1v8_events (≤ 1.98 V) | events.soa_1v8_v | 1.822 / 1.639 / 2.012 V |
| soa_5v_events (≤ 5.5 V) | events.soa_5v_v | 3.474 / 3.473 / 3.478 V |
| soa_1v8_wake (≤ 1.98 V) | wake.soa_1v8_v | 1.822 (0A), 1.822 (5uA) / 1.639 (0A), 1.639 (5uA) / 2.031 (0A), 2.005 (5uA) V |
| soa_5v_wake (≤ 5.5 V) | wake.soa_5v_v | 3.447 (0A), 3.374 (5uA) / 3.378 (0A), 3.326 (5uA) / 3.492 (0A), 3.424 (5uA) V |
| ssdone_count_pd (12.851–12.901 us) | top_pd.ssdone_us | 12.88 / 12.88 / 12.88 us |
| ssdone_count_rewake (12.851–12.901 us) | top_pd.ssdone2_us | 12.88 / 12.88 / 12.88 us |
| pd_pulldown (≤ 2 us) | top_pd.pd_fall_us | 0.5419 / 0.684 / 0.4716 us |
| rewake (≤ 20 us) | top_pd.rewake_us | 7.4 / 5.85 / 8 us |
| rewake_overshoot (≤ 3 %) | top_pd.rewake_overshoot_pct | 1.051 / 0.7636 / 1.989 % |
| ssdone_count (12.851–12.901 us) | top.ssdone_us | 12.88 / 12.88 / 12.88 us |
| ref_step_settle (≤ 10 us) | top.step_settle_us | 1.45 / 1.15 / 1.6 us |
| pair_offset (≤ 0.936 mV) | pair_offset.vos_mv | 0.9104 / — / — mV |
| offset_corners (≤ 1.5 mV) | offset.vos_mv | — / 0.8173 / 0.8178 mV |
| div_ratio (≤ 0.1 %) | div_ratio.ratio_err_pct | 0.09314 / 0.09319 / 0.09312 % |
| div_phase (-3–3 deg) | net_ac.div_ph_1mhz_deg | -1.324 / -1.136 / -1.629 deg |
| pump_rail (≤ 1.3 V) | pump_rout.rail_for_3v3_v | 1.21 / 1.258 / 1.203 V |
| pump_reverse (≤ 5 %) | pump_reverse.reverse_pct | 0.6379 / 0.3741 / 2.169 % |
| pump_bleed (8–16 uA) | pump_rout.bleed_ua | 11.97 / 10.99 / 13.37 uA |
| ss_pedestal (0.62–0.75 V) | ss_tran.ss_pedestal_v | 0.66 / 0.6584 / 0.6774 V |
| ss_slope (0.05–0.5 V/us) | ss_tran.ss_slope_v_per_us | 0.116 / 0.07147 / 0.2039 V/us |
| ss_slope_slow_cold (≤ 0.187 V/us) | ss_tran.ss_slope_v_per_us | — / 0.07147 / — V/us |
| ss_ramp (≤ 8 us) | ss_tran.ss_ramp_us | 2.463 / 4.17 / 1.438 us |
| ss_step (-5–5 mV) | ss_tran.ss_step_mv | 1.893 / 3.214 / 1.475 mV |
| ss_idone (≤ 20 nA) | ss_tran.ss_idone_na | 1.481 / 1.581 / 1.783 nA |
| ss_ipd (≤ 20 nA) | ss_tran.ss_ipd_na | 0.03086 / 0.02496 / 0.107 nA |
| loop_phase_margin (≥ 55 deg) | model.loop_pm_deg | 78.55 / 73.08 / 80.19 deg |
| seq_ov_skip (10–10) | seq_ov.ov_skipped | 10 / 10 / 10  |
| seq_ov_no_runt (≥ 20 ns) | seq_ov.ov_pw_min_ns | 24.6 / 24.24 / 24.72 ns |
| ckdet_timeout_low (0.4–2 us) | ckdet.ckdet_timeout_low_us | 0.9244 / 1.66 / 0.5863 us |
| ckdet_timeout_high (0.4–2 us) | ckdet.ckdet_timeout_high_us | 0.9262 / 1.665 / 0.5877 us |
| ckdet_running (≤ 0.1 V) | ckdet.ckdet_running_max_v | 0.0002586 / 8.821e-05 / 0.0003086 V |
| ckdet_release (≤ 100 ns) | ckdet.ckdet_release_ns | 1.99 / 3 / 1.49 ns |
| ovc_threshold (1.5–2.5 %) | ovc.ovc_thr_pct | 2.217 / 1.944 / 2.271 % |
| ovc_hysteresis (0.5–1.5 %) | ovc.ovc_hyst_pct | 1.262 / 1.225 / 0.8464 % |
| ovc_delay (≤ 100 ns) | ovc.ovc_delay_ns | 19.78 / 22.37 / 18.25 ns |
| ckdet_ipd (≤ 20 nA) | ckdet.ckdet_ipd_na | 0.02748 / 0.0206 / 0.1413 nA |
| ckdet_irun (≤ 1 uA) | ckdet.ckdet_irun_ua | 0.5333 / 0.3737 / 0.733 uA |
| ovc_current (≤ 10 uA) | ovc.ovc_iq_ua | 5.731 / 4.239 / 7.637 uA |
| ovc_pd_low (≤ 0.1 V) | ovc.ovc_pd_low_v | 5.361e-05 / 4.936e-05 / 5.472e-05 V |
| ovc_low_cm (≤ 0.1 V) | ovc.ovc_low_cm_v | 0.001058 / 0.001042 / 0.000938 V |
| ovc_thr_spread (≤ 0.5 %) | ovc.ovc_thr_pct | 0.1871 / 0.2007 / 0.1867 % |

Planted faults, in that run: the Miller capacitors on the wrong first-stage outputs
(ea_phase_margin), the divider's bottom units drawn at the network's unit length
(model_accuracy), kp_seq's counter without its stop (logic_bench) and kp_ovc's input pair drawn
matched (ovc_threshold) were caught; in kp_core.toml the divider's FB tap drawn one unit off was
caught by LVS.

Design review C1 to C4 (the drawn and extracted design), before and after at the worst corner
run: C1, a 10 µs clock stop in regulation: VOUT 5.59 V at fast_hot before, 3.322 V after (a 3 µs
stop 3.338 V), back within 1% in 3.85–11.5 µs, the macro returning to power-down through the
clock-loss timer; C2, CLK 4 µs late: +45% at tt before, 0.64% at fast_hot after; C3, 50 → 0 µA:
+6.9% at tt before, +5.35% at slow_cold after, and 0 → 50 µA −5.0% before, −7.50% at fast_hot
after (unmet); C4, no load: 5.72% at fast_hot before, VOUT settling at 3.226 V there after, and
3.60% at 5 µA (unmet).
doc/design_review.rst has each case with its run.

## Two commands

```
make main    # set up, build, and run the whole circuit at the typical corner (bench `top`)
make test    # set up, build, and pass the project's tests
```

Both install the Python packages the project imports (requirements.txt) and build from source:
the gm/ID tables (`make tables`), the sequencer's gate netlist (`make seq`), its RTL compiled for d_cosim (`make seq-rtl`,
build/seq/, never committed) and the core's GDS
(`make layout`, build/layout/kp_core.gds, never committed). CI (`.ci/run`) does the same from an
empty HOME, then runs `signoff run` whole on each configuration in signoff/, prints every bench's
time, its own wall time and its CPU time (bash's `times` over its children, in CPU-minutes
against a budget of 160, so that a 2-core machine ends inside 120 minutes). On a clean clone of
commit 943b8d6, 8 cores, nothing beside it: 1219 s of wall time and 142.3 CPU-minutes
(kragen_pump.toml 1169 s; its longest run, `top` at slow_cold, 825 s). Commit 704c7ef took 3227 s
and 275.2 CPU-minutes: the offset bench's sweeps and the model's 60-copy operating point fell to
gmin stepping at every point under the kit's simulator mode, and the whole-circuit benches with
the sequencer's RTL now run with a looser charge tolerance (failures log, "CI's CPU"). Recorded runs outside CI: `make crossings` (the specification's range crossings,
doc/crossings.md) and `make review-runs` (the design review's supply-ramp, light-load, REF-late and unpowered runs,
doc/design_review.rst).

## Tools the project needs

ngspice 45, Yosys (with read_slang), Icarus, Magic, Netgen, KLayout, OpenROAD with its flow
scripts in `$FLOW_HOME` (bench `flow`), Python 3 with the packages in requirements.txt (gdstk
draws the layout; numpy and scipy run the models), the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off command: `signoff run signoff/kragen_pump.toml` runs every bench at the
specification's corners and judges each figure against the locked rows
(signoff/kragen_pump.limits.toml, included unchanged); `signoff run signoff/kp_core.toml` judges
the drawn core (DRC, LVS, extraction, the locked offset row of signoff/kp_core.limits.toml). The
last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints: the rows not met yet with
their best figure, and the parts not built yet.

## Layout of the project

| path | what |
|---|---|
| spice/ | one block a file: kp_bias, kp_ea (op-amp kp_oa and its network), kp_div, kp_ovc (over-voltage comparator with its own sense string), kp_core, kp_ss, kp_pass, kp_clkdrv, kp_pump, kp_ckdet (clock-loss timer and REF watch), kp_decap (VDD decoupling), kp_seq (generated), kp_seq_rtl (the sequencer's RTL through d_cosim, a drop-in for whole-circuit benches), top kragen_pump |
| layout/ | the core's layout script (kp_core.py, with mos.py, res.py, mim.py, geom.py, layers.py) and its plot (plot.py) |
| rtl/, logic/ | kp_seq in SystemVerilog; Yosys script, gate netlist (generated), `make seq`; logic/tb/ its self-checking Icarus bench and reference model, logic/flow/ its stock OpenROAD flow (config, SDC, report reader), logic/cosim/ the wrapper that `make seq-rtl` compiles for kp_seq_rtl |
| model/ | the VOUT model (vout.py: equations; blocks.py: its block runs; bench.py: benches `model` and `agree`; decks/: the agreement's whole-circuit deck) and the amplifier model (ea_model.py, the dual single-Miller equations) |
| sizing/ | gm/ID sweep and its tables (generated) |
| benches/ | plain ngspice decks, one per bench (top.sp through benches/top_run.py, which picks the sequencer's view by corner); benches/post/ the measurement code of `top`, `top_pd`, `wake` and `events` |
| signoff/ | the sign-off configurations, the locked limits, the pending list |
| runs/ | the recorded runs outside CI: crossings, the design review's runs, five mismatch seeds of the no-load wake-up (`make seeds`) |
| scripts/ | gate netlist to SPICE, bench times, the datasheet's plots |
| tests/ | tests of the measurement code, the models, the logic bench's and flow's readers, the plots, the gm/ID sweep and the netlist writer (inputs in tests/cases/); the planted faults (tests/faults/) |
| doc/ | datasheet, design review table, failures log, crossings record, plots |
