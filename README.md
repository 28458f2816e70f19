# kragen-pump

kragen-pump is a regulated 3.3 V charge-pump hard macro with power-down, on SKY130, for the RF
front end of a low-power radio: from the 1.8 V core supply (1.62–1.98 V) it makes 3.30 V at 50 µA
to bias an antenna switch between bursts. A linear loop sets the supply rail (about 1.2 V) of a ×3
cross-coupled pump; the error amplifier is a three-stage op-amp with dual single-Miller
compensation and resistive loads whose bias tracks them, inside a matched difference type-II
network. While PD is high VOUT is pulled to ground, the bias is cut and the clock is gated. An
over-voltage comparator on a sense string of its own skips pump pulses and turns the pass device's
header off in transients, and the macro waits for the clock and for REF before it starts. In
power-down a one-shot boost completes the integrator's preset within the shortest power-down
(1 µs, after regulation or after a supply ramp), and while the soft start runs the skipped pulses
also unwind the integrator, so that a start that reaches the comparator's band settles.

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
        kp_core = kp_bias + kp_ea (op-amp and network; the preset in PD, anti-windup
                  on OV until SSDONE) + kp_div + kp_ovc                         │
        (drawn: layout/kp_core.py)                                              │
        kp_boost ─ npre: 64 of the preset's replica units, ~1 µs after PD rises │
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
through the supply ramp; at least 1 µs, after a supply ramp counted from VDD reaching 1.62 V),
VOUT (3.30 V; 100 pF and 50 µA external). The datasheet
(doc/datasheet.md) gives the pins, the power-down and wake-up sequence and every figure.

## Results

`.ci/run` on a clean clone of commit 1f83b48 (an empty HOME, 8 cores, nothing else running, the
project's shared folder beside it): exit 0 in 3763 s of wall time and **456.8 CPU-minutes**, over
its budget of 160 (signoff/pending, ci_cpu_budget). signoff/kp_core.toml ends in **SIGNOFF PASS**
(the lock, DRC zero errors in KLayout's deck and Magic's full rules, LVS match with the
anti-windup block and kp_ovc's own sense string drawn in, extraction, the offset row on the
extracted core alone, 0.906 mV, the planted layout fault caught). signoff/kragen_pump.toml ends
in **SIGNOFF OPEN**: every locked row is met at every corner, the four planted faults are caught,
and every row missed stands in signoff/pending, which CI prints: the load steps' rise at every
corner (3.04–3.48%, at most 3%) and its return time, the dip at fast_hot (3.10%), the late
clock's wake-up still settling at slow_cold, the 1.8 V devices' rating at fast_hot, and CI's CPU.
signoff/kragen_pump_crossing.toml (the first wake-up and the 1 µs re-wake at ss, 1.62 V, −40 °C,
passives low) ends in **SIGNOFF PASS**. The 10 µs wake-up stretch row is missed at slow_cold
(10.5 µs); a stretch row gates nothing. Only SIGNOFF PASS is signed off. The commits since
change no circuit (one thread an ngspice run, every time-out doubled, documents): CI on d47de3e
gave the same figures but failed on a time-out; on 7816bba (time-outs doubled) exit 0 in 3593 s
and 442.5 CPU-minutes, the same verdicts and every figure the same ("Two commands", below).

**Extracted**: ngspice 45 on the kit's models, the drawn core as Magic extracted it (capacitance
only) inside the whole circuit, the other blocks schematic with junction areas and estimated wire
loads. In `top` the sequencer is its kit cells' transistors at tt and its RTL in Icarus through
d_cosim at slow_cold and fast_hot (benches/top_run.py; failures log, "CI's CPU: the sequencer's
view in top"); in `top_pd`, `agree`, `events`, `wake` and `ref_late` it is its RTL (the rows
there are not about the sequencer's transistors), and `events`, `wake`, `top_pd` and `ref_late`
run with ngspice's charge tolerance at 0.1 pC (failures log, "CI's CPU: the charge tolerance").
`ea_ac`, `pair_offset`, `div_ratio`, `ovc`, `ckdet`, `ss_tran`, `pump_*`, `pass_pd` and `seq_*`
are block benches on schematics. **Model**: the Python models of model/. Each figure is that CI
run's, at tt / slow_cold / fast_hot ("—": the row is not run at that corner); (0A) and (5uA) are
the light loads of `wake`; a settling time equal to its window (20.5 µs in `wake`, 10.5 µs after a
load release) means the case had not settled.

| row (limit) | figure | tt / slow_cold / fast_hot |
|---|---|---|
| function_tt (3.267–3.333 V) | top.vout_v | 3.304 / — / — V |
| vout (3.267–3.333 V) | top.vout_v | 3.304 / 3.299 / 3.304 V |
| ripple (≤ 20 mV) | top.ripple_mv | 2.712 / 2.103 / 2.882 mV |
| supply_current (≤ 1 mA) | top.idd_ma | 0.3413 / — / — mA |
| pd_current (≤ 1 uA) | pd.ipd_ua | — / — / 0.5011 uA |
| wakeup (≤ 20 us) | top.wake_us | 6.75 / 10.5 / 4.1 us |
| wakeup_stretch (≤ 10 us) | top.wake_us | 6.75 / 10.5 / 4.1 us |
| wake_overshoot (≤ 3 %) | top.wake_overshoot_pct | 0.02348 / 0.02173 / 0.4406 % |
| ref_step (≤ 15 %; from VOUT still settling 18 µs after PD falls, over VOUT 5–7 µs after the step; not the overshoot over the settled value) | top.step_overshoot_pct | 0.9858 / 1.496 / 0.9195 % |
| ea_phase_margin (≥ 45 deg) | ea_ac.pm_deg | 59.83 / 62.64 / 57.15 deg |
| offset (≤ 1.5 mV) | offset.vos_mv | 0.9061 / — / — mV |
| model_accuracy (≤ 1.5 %) | model.vout_err_pct | 0.4088 / 0.4177 / 0.4672 % |
| model_accuracy_stretch (≤ 1 %) | model.vout_err_pct | 0.4088 / 0.4177 / 0.4672 % |
| model_agreement (≤ 10 mV) | agree.vout_diff_mv | 1.897 / 2.218 / 0.2807 mV |
| output_noise (no limit) | model.noise_uvrms | 399.9 / 410.1 / 400.8 uV |
| ea_model_pm (≤ 10 deg) | ea_model.pm_err_deg | 0.3506 / 0.08616 / 0.9335 deg |
| ea_model_gbw (≤ 25 %) | ea_model.gbw_err_pct | 3.033 / 3.575 / 3.649 % |
| logic_bench (≤ 0) | logic.failures | 0 / — / —  |
| flow_setup_slack (≥ 0 ns) | flow.setup_slack_ns | 24.89 / — / — ns |
| flow_hold_slack (≥ 0 ns) | flow.hold_slack_ns | 0.2019 / — / — ns |
| flow_violations (≤ 0) | flow.violations | 0 / — / —  |
| late_clock_vout (3.267–3.333 V) | events.vout_v | 3.304 / 3.296 / 3.305 V |
| light_wake_vout (3.267–3.333 V) | wake.vout_v | 3.302 (0A), 3.302 (5uA) / 3.299 (0A), 3.306 (5uA) / 3.304 (0A), 3.304 (5uA) V |
| light_wake_settled (-0.1–0.1 %/us) | wake.vout_slope_pct_per_us | 0.0002465 (0A), -0.0003982 (5uA) / 0.009902 (0A), -0.05361 (5uA) / -0.002673 (0A), -0.002882 (5uA) %/us |
| light_ripple (≤ 20 mV) | wake.light_ripple_mv | 0.2482 (0A), 0.1723 (5uA) / 0.759 (0A), 3.574 (5uA) / 0.4837 (0A), 0.4494 (5uA) mV |
| late_clock_overshoot (≤ 3 %) | events.late_overshoot_pct | 0.01105 / 0.05423 / 0.4076 % |
| late_clock_wake (≤ 20 us) | events.late_wake_us | 6.8 / 14.45 / 4.149 us |
| load_release (≤ 3 %) | events.release_pct | 3.041 / 3.477 / 3.107 % |
| load_release_back (≤ 10 us) | events.release_back_us | 10.5 / 10.5 / 10.5 us |
| load_return (≤ 3 %) | events.return_pct | 2.532 / 2.393 / 3.103 % |
| load_return_back (≤ 10 us) | events.return_back_us | 6.85 / 6.25 / 6.1 us |
| late_clock_settled (-0.1–0.1 %/us) | events.vout_slope_pct_per_us | 0.03356 / 0.1076 / 0.0007912 %/us |
| clock_gap3_settled (-0.1–0.1 %/us) | events.gap2_ref_slope_pct_per_us | -0.0131 / 0.008389 / -0.007473 %/us |
| clock_gap10_settled (-0.1–0.1 %/us) | events.gap2_end_slope_pct_per_us | -0.01348 / 0.002976 / -0.007504 %/us |
| clock_gap3_peak (≤ 3.4 V) | events.gap1_peak_v | 3.305 / 3.3 / 3.319 V |
| clock_gap3_back (≤ 20 us) | events.gap1_back_us | 6.8 / 10.8 / 4.099 us |
| clock_gap10_peak (≤ 3.4 V) | events.gap2_peak_v | 3.305 / 3.3 / 3.318 V |
| clock_gap10_back (≤ 20 us) | events.gap2_back_us | 6.849 / 11 / 4.199 us |
| light_wake_overshoot (≤ 3 %) | wake.wake_overshoot_pct | 1.599 (0A), 1.51 (5uA) / 0.9153 (0A), 0.4231 (5uA) / 1.96 (0A), 1.904 (5uA) % |
| light_wake (≤ 20 us) | wake.wake_us | 6.4 (0A), 6.75 (5uA) / 10.35 (0A), 6.6 (5uA) / 4.4 (0A), 4.5 (5uA) us |
| light_rewake_overshoot (≤ 3 %) | wake.rewake_overshoot_pct | 1.75 (0A) / 0.9461 (0A) / 2.223 (0A) % |
| ref_late_peak (≤ 3.4 V) | ref_late.ref_late_peak_v | 3.299 / 3.278 / 3.305 V |
| ref_late_vout (3.267–3.333 V) | ref_late.ref_late_vout_v | 3.298 / 3.275 / 3.304 V |
| ramp_short_wake (≤ 20 us) | ramp_short.wake_us | — / 13.45 / — us |
| ramp_short_overshoot (≤ 3 %) | ramp_short.wake_overshoot_pct | — / 0.02187 / — % |
| preset_ramp (-30–30 mV) | preset.preset_ramp_mv | -0.278 / 9.007 / 6.668 mV |
| preset_run (-30–30 mV) | preset.preset_run_mv | -0.6712 / 6.258 / 7.667 mV |
| preset_boost (0.5–2 us) | preset.boost_us | 0.844 / 0.8155 / 0.8337 us |
| soa_1v8_events (≤ 1.98 V) | events.soa_1v8_v | 1.808 / 1.629 / 2.02 V |
| soa_5v_events (≤ 5.5 V) | events.soa_5v_v | 3.413 / 3.413 / 3.422 V |
| soa_1v8_wake (≤ 1.98 V) | wake.soa_1v8_v | 1.808 (0A), 1.807 (5uA) / 1.629 (0A), 1.624 (5uA) / 2.037 (0A), 1.987 (5uA) V |
| soa_5v_wake (≤ 5.5 V) | wake.soa_5v_v | 3.366 (0A), 3.358 (5uA) / 3.331 (0A), 3.32 (5uA) / 3.39 (0A), 3.379 (5uA) V |
| ssdone_count_pd (12.85–12.9 us) | top_pd.ssdone_us | 12.88 / 12.88 / 12.88 us |
| ssdone_count_rewake (12.85–12.9 us) | top_pd.ssdone2_us | 12.88 / 12.88 / 12.88 us |
| pd_pulldown (≤ 2 us) | top_pd.pd_fall_us | 0.5275 / 0.6785 / 0.4481 us |
| rewake (≤ 20 us) | top_pd.rewake_us | 6.75 / 9.4 / 4 us |
| rewake_overshoot (≤ 3 %) | top_pd.rewake_overshoot_pct | 0.1266 / 0.3811 / 0.5229 % |
| ssdone_count (12.85–12.9 us) | top.ssdone_us | 12.88 / 12.88 / 12.88 us |
| ref_step_settle (≤ 10 us) | top.step_settle_us | 1.45 / 1.25 / 1.65 us |
| pair_offset (≤ 0.936 mV) | pair_offset.vos_mv | 0.9104 / — / — mV |
| offset_corners (≤ 1.5 mV) | offset.vos_mv | — / 0.9063 / 0.9106 mV |
| div_ratio (≤ 0.1 %) | div_ratio.ratio_err_pct | 0.09314 / 0.09319 / 0.09312 % |
| div_phase (-3–3 deg) | net_ac.div_ph_1mhz_deg | -1.328 / -1.142 / -1.646 deg |
| pump_rail (≤ 1.3 V) | pump_rout.rail_for_3v3_v | 1.21 / 1.258 / 1.203 V |
| pump_reverse (≤ 5 %) | pump_reverse.reverse_pct | 0.6379 / 0.3741 / 2.169 % |
| pump_mid_pulldown (≤ 1 us) | pump_reverse.mid_pull_us | 0.1478 / 0.171 / 0.1237 us |
| pass_hold_edge (≤ 5 ns) | pass_pd.hold_rise_ns | 2.262 / 3.379 / 2.217 ns |
| pass_hold_off (≤ 1000 nA) | pass_pd.ipass_hold_na | 8.696 / 7.763 / 9.16 nA |
| pump_bleed (8–16 uA) | pump_rout.bleed_ua | 11.97 / 10.99 / 13.37 uA |
| ss_pedestal (0.62–0.75 V) | ss_tran.ss_pedestal_v | 0.6552 / 0.6548 / 0.67 V |
| ss_slope (0.05–0.5 V/us) | ss_tran.ss_slope_v_per_us | 0.1149 / 0.07036 / 0.2024 V/us |
| ss_slope_slow_cold (≤ 0.187 V/us) | ss_tran.ss_slope_v_per_us | — / 0.07036 / — V/us |
| ss_ramp (≤ 8 us) | ss_tran.ss_ramp_us | 2.524 / 4.267 / 1.491 us |
| ss_step (-5–5 mV) | ss_tran.ss_step_mv | 1.9 / 3.235 / 1.482 mV |
| ss_idone (≤ 20 nA) | ss_tran.ss_idone_na | 2.671 / 1.848 / 3.601 nA |
| ss_ipd (≤ 20 nA) | ss_tran.ss_ipd_na | 0.03896 / 0.03163 / 0.1184 nA |
| loop_phase_margin (≥ 55 deg) | model.loop_pm_deg | 79.34 / 73.95 / 80.9 deg |
| loop_crossover (≤ 1000 kHz) | model.fc_khz | 253.9 / 291 / 243.2 kHz |
| seq_ov_skip (10–10) | seq_ov.ov_skipped | 10 / 10 / 10  |
| seq_ov_no_runt (≥ 20 ns) | seq_ov.ov_pw_min_ns | 24.61 / 24.24 / 24.71 ns |
| seq_ov_hold (9.5–10.5) | seq_ov.ov_hold_periods | 9.994 / 9.979 / 9.993  |
| seq_ov_hold_lead (≥ 25 ns) | seq_ov.ov_hold_lead_ns | 48.67 / 47.59 / 48.87 ns |
| ckdet_timeout_low (0.4–2 us) | ckdet.ckdet_timeout_low_us | 0.9244 / 1.661 / 0.5854 us |
| ckdet_timeout_high (0.4–2 us) | ckdet.ckdet_timeout_high_us | 0.9262 / 1.665 / 0.5867 us |
| ckdet_running (≤ 0.1 V) | ckdet.ckdet_running_max_v | 0.0001281 / 7.787e-05 / 0.0002156 V |
| ckdet_release (≤ 100 ns) | ckdet.ckdet_release_ns | 2.07 / 3.13 / 1.51 ns |
| ovc_threshold (1.5–2.5 %) | ovc.ovc_thr_pct | 1.916 / 1.656 / 2.018 % |
| ovc_hysteresis (0.5–1.5 %) | ovc.ovc_hyst_pct | 1.269 / 1.164 / 1.034 % |
| ovc_delay (≤ 100 ns) | ovc.ovc_delay_ns | 37.27 / 42.74 / 34.01 ns |
| ckdet_ref_trip (0.5–0.8 V) | ckdet.ckdet_ref_trip_v | 0.6818 / 0.7191 / 0.6479 V |
| ckdet_ref_hold (≥ 1.5 V) | ckdet.ckdet_ref_pd_lost_v | 1.8 / 1.62 / 1.98 V |
| ckdet_ref_late (0.3–2 us) | ckdet.ckdet_ref_late_us | 0.7107 / 1.191 / 0.4943 us |
| ckdet_ref_release (≤ 15 ns) | ckdet.ckdet_ref_release_ns | 12.01 / 11.89 / 13.09 ns |
| ckdet_ipd (≤ 20 nA) | ckdet.ckdet_ipd_na | 0.04841 / 0.03749 / 0.3027 nA |
| ckdet_irun (≤ 1 uA) | ckdet.ckdet_irun_ua | 0.6754 / 0.4598 / 0.9497 uA |
| ovc_current (≤ 10 uA) | ovc.ovc_iq_ua | 5.818 / 4.298 / 7.775 uA |
| ovc_pd_low (≤ 0.1 V) | ovc.ovc_pd_low_v | 8.164e-05 / 9.205e-05 / 8.039e-05 V |
| ovc_low_cm (≤ 0.1 V) | ovc.ovc_low_cm_v | 0.001062 / 0.001104 / 0.0009721 V |
| ovc_sense_ac (≤ 0.5 %) | ovc.ovc_sense_ac_pct | 0.1839 / 0.376 / 0.3869 % |
| ovc_thr_spread (≤ 0.5 %) | ovc.ovc_thr_pct | 0.1438 / 0.1566 / 0.1362 % |

signoff/kragen_pump_crossing.toml, at ss, 1.62 V, −40 °C, passives low (`rewake`, 50 µA): crossing_vout
3.2984 V (3.267–3.333), crossing_settled −0.0028 %/µs (±0.1), crossing_wake 5.3 µs (≤ 20),
crossing_wake_overshoot 1.045% (≤ 3), crossing_rewake 6.25 µs (≤ 20), crossing_rewake_overshoot
1.087% (≤ 3).

Planted faults, in that run, all caught: the Miller capacitors on the wrong first-stage outputs
(ea_phase_margin), the divider's bottom units drawn at the network's unit length
(model_accuracy), kp_seq's counter without its stop (logic_bench), kp_ovc's input pair drawn
matched (ovc_threshold, 0.86% at tt); in kp_core.toml the divider's FB tap drawn one unit off
(LVS).

Design review B1 and D1 to D5, before and after (the CI run of 1f83b48) at the worst corner:
- B1, the shortest power-down: 1 µs after a 100 ns supply ramp at slow_cold, 4.0% over a VOUT
  still cycling on the skip (284 mV peak to peak) before; within 1% 13.45 µs after PD falls and
  0.02% after. The 1 µs re-wake at ss, 1.62 V, −40 °C, passives low: 2.85% and cycling before;
  6.25 µs and 1.09% after (`ramp_short`, crossing `rewake`).
- D1, no load at fast_hot: a relaxation cycle peaking at +5.5% with a 100 mV saw, read as
  "settled at 3.226 V" (the CI run of 625bc81's circuit); after, overshoot 1.96%, VOUT 3.304 V
  settled (−0.003%/µs) with 0.48 mV of ripple over 19–21 µs. Five mismatch seeds (`make seeds`,
  doc/design_review.rst).
- D2: FB 11–22 mV under 3/11 VOUT through the network's current; kp_ovc's own tap FBS within
  0.41–0.71 mV through the load release (FB 7.7–19.4 mV off), AC error at most 0.39%.
- D3: load steps +5.35% (slow_cold) and −7.50% (fast_hot) before; +3.48% (slow_cold) and −3.10%
  (fast_hot) after (pending; the bounds in the datasheet's design section).
- D4: second wake-up at no load 3.94% at tt before; 2.22% at fast_hot, the worst, after (MID at
  0 V at every release).
- D5: REF rising over 1 µs after PD falls: 3.98 V at slow_cold before; peak 3.305 V (fast_hot)
  and VOUT 3.275 V 20 µs after PD falls (slow_cold) after, in band at every corner.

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
against a budget of 160, so that a 2-core machine ends inside 120 minutes). Every ngspice run
is one thread. On a clean clone of commit 1f83b48, 8 cores, nothing beside it: 3763 s of wall
time and 456.8 CPU-minutes (`top` at tt with the sequencer's transistors 2670 s, `events` at tt
2612 s); on d47de3e (one thread a run, the same figures) 3880 s and 469.6 CPU-minutes, with
`events` at fast_hot past its 45-minute time-out, since when the configurations double every
time-out (patience = 2): on 7816bba 3593 s and 442.5 CPU-minutes, exit 0. The same work took 128.5–173.5 CPU-minutes in the runs of record
before; the preset's boost and the anti-windup cost 11–15% a run, the rest came with this
machine (failures log, "CI's CPU: ngspice's second thread"). Recorded runs outside CI: `make crossings` (the specification's range crossings,
doc/crossings.md), `make review-runs` (the design review's supply-ramp, light-load and unpowered runs,
doc/design_review.rst) and `make seeds` (five mismatch seeds of the no-load wake-up at fast_hot
and of the re-wake at ss, 1.62 V, −40 °C, passives low, doc/design_review.rst).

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
| spice/ | one block a file: kp_bias, kp_ea (op-amp kp_oa and its network), kp_div, kp_ovc (over-voltage comparator with its own sense string), kp_core, kp_boost (the integrator preset's boost), kp_ss, kp_pass, kp_clkdrv, kp_pump, kp_ckdet (clock-loss timer and REF watch), kp_decap (VDD decoupling), kp_seq (generated), kp_seq_rtl (the sequencer's RTL through d_cosim, a drop-in for whole-circuit benches), top kragen_pump |
| layout/ | the core's layout script (kp_core.py, with mos.py, res.py, mim.py, geom.py, layers.py) and its plot (plot.py) |
| rtl/, logic/ | kp_seq in SystemVerilog; Yosys script, gate netlist (generated), `make seq`; logic/tb/ its self-checking Icarus bench and reference model, logic/flow/ its stock OpenROAD flow (config, SDC, report reader), logic/cosim/ the wrapper that `make seq-rtl` compiles for kp_seq_rtl |
| model/ | the VOUT model (vout.py: equations; blocks.py: its block runs; bench.py: benches `model` and `agree`; decks/: the agreement's whole-circuit deck) and the amplifier model (ea_model.py, the dual single-Miller equations) |
| sizing/ | gm/ID sweep and its tables (generated) |
| benches/ | plain ngspice decks, one per bench (top.sp through benches/top_run.py, which picks the sequencer's view by corner); benches/post/ the measurement code of `top`, `top_pd`, `wake` and `events` |
| signoff/ | the sign-off configurations, the locked limits, the pending list |
| runs/ | the recorded runs outside CI: crossings, the design review's runs, five mismatch seeds of the no-load wake-up and of the crossing's re-wake (`make seeds`) |
| scripts/ | gate netlist to SPICE, bench times, the datasheet's plots |
| tests/ | tests of the measurement code, the models, the logic bench's and flow's readers, the plots, the gm/ID sweep and the netlist writer (inputs in tests/cases/); the planted faults (tests/faults/) |
| doc/ | datasheet, design review table, failures log, crossings record, plots |
