Design review table
===================

Every finding of the reviews of kragen-pump, in one table: the plan's review (kragen-pump: design
review of the plan, R1 to R9), the second review of the plan (P1, power-down from regulation), and
the review of the as-built first cut (B1 to B4, and the offset bench's stand-in), and the review of
the drawn and extracted design (C1 to C5; C6 waits for the power path's layout and is not in
this table yet), and the review of the bounded design (D1 to D5), and a review of the documents (E1). The layout review of the drawn
core (L1 to L5) waits for the core's redraw with the power-good comparator and is not in this
table yet. For each: the
case that fails, its severity, the fix or the reason for none, and the run that covers it, with
its figures at tt / slow_cold / fast_hot.

Runs. B1, D1 to D5 and the VDD case name their run (the CI run of 1f83b48: ``.ci/run`` on a clean
clone). For the older rows, "CI" is ``signoff run signoff/kragen_pump.toml`` (and ``signoff/kp_core.toml``) on
commit 00b1f7c, as CI runs it (``.ci/run`` on a clean clone; both SIGNOFF PASS), whose circuit is
that of commit 0a23bd3 (every transistor figure below is the same in both runs). The drawn core is **extracted** (Magic, capacitance only) inside
the whole circuit; the other blocks are **schematic** with estimated wire loads. ``ea_ac``,
``pair_offset`` and ``div_ratio`` simulate blocks of the core from their schematic (``ea_ac``
with the extracted wiring of the op-amp's nodes added). "Review runs" are ``make review-runs``
(runs/review.sh, outside CI) on the same circuit, extracted core, recorded below; "crossings" are
``make crossings``, recorded in the crossings record (doc/crossings.md).

Severity: **high**, a row of the specification fails or can fail unseen; **medium**, a row's
margin or its evidence is at risk; **low**, a figure is measured away from the condition it names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - #
     - failing case
     - severity
     - fix, or why none
     - run that covers it, and its figures
   * - R1
     - The REF step could not see the loop's stability: through a non-inverting PI only 0.2–0.3 of a REF step passes the fast loop, so a loop with 20° of margin passes the 15% row.
     - high
     - Matched difference type-II network: REFSS − Z_m − R_in to (−) with Z_f to OUT, FB − R_in' to (+) with Z_f' to VSS (Z_m a replica of the divider's Thevenin impedance), so a REF step is the loop's own closed-loop step.
     - CI, ``top``: step_overshoot_pct 1.40 / 2.18 / 1.22% (limit 15%), vout_step_mv 32.2 / 32.7 / 33.9 mV (9 mV · 11/3 = 33.0), extracted. Planted fault tests/faults/margin_miller_swap.patch (the Miller capacitors on the wrong first-stage outputs): ``ea_ac`` pm_deg −117°, caught by ea_phase_margin.
   * - R2
     - The PI zero was misplaced (1/(2π(R_in+R_f)C_f)): 70–77% of a REF change settled with τ of 5–18 µs; wake-up 22–80 µs.
     - high
     - The difference network puts the zero at 1/(2π R_f C_f); C_f = 9.75 pF puts it at 74 kHz, about f_c/4 (at f_c/8 the doublet's tail held the wake-up near 13 µs: failures log, wake-up attempt 5).
     - CI, ``top``: wake_us 6.15 / 9.1 / 7.5 µs (limit 20, stretch 10); step_settle_us 1.6 / 1.3 / 1.75 µs (project row ref_step_settle, at most 10), extracted. CI, ``agree`` (the model's REF→VOUT step against one whole-circuit run started from regulation, both read 2–3 µs after the step): overshoot 1.41 / 0.89 / 1.67% (model) against 2.18 / 1.25 / 2.28% (extracted); VOUT 0.25 / 0.86 / 1.43 mV apart (locked row model_agreement, at most 10 mV). The model's step shows the slow tail too: its peak comes about 4 µs after the step, and it settles over tens of µs.
   * - R3
     - The integrator starts wound up at PD release (C_f holds about 1.8 V).
     - high
     - In PD, INM and INP tied to REF, ny to VSS and nx to npre, the gate voltage of a 1/280 replica of the pass device: C_f' holds its regulating 0.9 V, C_f 0.9 V − npre, 125–170 mV on the pass-off side.
     - CI, ``top``: vcf_release_v −0.527 / −0.147 / −0.884 V against the regulating gate 1.282 / 0.878 / 1.650 V, vcfp_release_v 0.900 V; wake overshoot 0.04 / 0.01 / 1.20%, extracted.
   * - R4
     - Power-down leakage of the lvt pass device: 0.3–3 µA at fast_hot alone.
     - medium
     - PD header (pfet_01v8_hvt, 16 × 10/0.15) in series with the pass device, off in PD; the header's drop taken from the dropout budget.
     - CI, ``pd`` at fast_hot: ipd_ua 0.503 µA (limit 1; 0.4 µA of it is the preset's replica branch), ipass_pd_na 0.314 nA, extracted core. ``pass_pd`` (kp_pass alone, not in a row, run by ``signoff sim``) prints the pass device's leakage without a header (now with the pass device's full m = 28).
   * - R5
     - The pump switches have little gate drive at slow_cold (g5v0d10v5 threshold magnitude 1.0–1.2 V against a 1.2 V rail).
     - high
     - Pump budgeted at the rail that keeps the pass saturated: RAIL ≤ 1.3 V for 3.30 V at 53 µA; L = 0.5 µm switches sized at ss, −40 °C. No boosted gates: the rail needed stays under 1.3 V without them.
     - CI, ``pump_rout``: rail_for_3v3_v 1.193 / 1.240 / 1.185 V (project row pump_rail, at most 1.3 V), schematic blocks; ``top``: pass_vsd_v 0.603 / 0.374 / 0.792 V (budget ≥ 0.25 V), extracted.
   * - R6
     - Non-overlap gaps make the cross-coupled switches conduct backwards (3–18 mV dips, over the ripple row at fast_hot).
     - medium
     - The two caps of a stage get complementary phases crossing near RAIL/2; break-before-make only inside each output inverter.
     - CI, ``pump_reverse``: reverse_pct 1.11 / 0.53 / 3.37% (project row, at most 5%), schematic blocks; ``top`` ripple_mv 2.56 / 1.61 / 2.40 mV (limit 20), extracted.
   * - R7
     - High-impedance nodes at FB and at the op-amp's inputs were missing from the phase budget (11–36° at 0.5–0.7 MHz).
     - medium
     - Divider compensated by MIM capacitors 3:8; Z_m on the REF side; INM and INP node poles far above the op-amp's closed-loop bandwidth.
     - CI, ``net_ac`` on the extracted core: div_ph_1mhz_deg −1.39 / −1.18 / −1.71° (project row div_phase, ±3°; the schematic's was −1.47 / −1.22 / −1.85° in the sign-off run of commit 49cf58e); ``ea_ac``: pm_deg 59.8 / 62.6 / 57.2°. CI, ``model``: the loop with every pole (the extracted core's AC from VOUT to the gate, holding the op-amp, the network's nodes, the divider's doublet and INP's pole near 2.7 MHz; the pass device, rail and averaged pump from block runs): crossover 242 / 266 / 234 kHz, phase margin 79.0 / 76.0 / 80.2° (project row loop_phase_margin, at least 55°).
   * - R8
     - The offset budget's pair area was too small (40 µm²: 1.22 mV for the pair alone).
     - medium
     - First-stage devices 30/3 µm (90 µm² each), drawn as a common centroid (ABBA over BAAB, four 7.5/3 fingers a device) with dummies.
     - CI, ``offset`` on the extracted core: σ 0.669 mV at tt (locked row, limit 1.5; 0.814 mV on the previous commit's extraction, whose device order, and so each device's fixed-seed draw, differed; schematic 0.867 mV, ``signoff sim`` of the same bench before the layout), 0.667 / 0.674 mV at slow_cold / fast_hot (project row offset_corners); ``pair_offset`` σ 0.910 mV over 200 samples (project row, at most its budget 0.936 mV); ``signoff run signoff/kp_core.toml``: the offset row on the extracted core alone.
   * - R9
     - The check would not fit the CI aim (one whole-circuit run of about 50 µs at each corner).
     - medium
     - ``top`` split in two benches that run side by side (``top`` 26 µs, ``top_pd`` 29 µs); the clock written as a PWL whose breakpoints hold the step to 0.2 ns only at its edges (the sequencer's flops), 2 ns elsewhere; every whole-circuit bench prints PD falling to SSDONE rising, held by a project row within half a period, so that a step that miscounts fails; the model runs block benches only.
     - CI's log prints every bench run's wall time (scripts/bench_times.py) and the whole run's time. ``.ci/run`` on a clean clone of 00b1f7c (8 cores, nothing beside it), with the model, ``agree``, the amplifier model, the logic bench and the flow added: 1560 s in all, ``signoff/kragen_pump.toml`` 1514 s, ``signoff/kp_core.toml`` 135 s beside it; longest runs ``top`` 800 s, ``top_pd`` 781 s, ``agree`` 392 s (370–392 s a corner, over the 6 minutes it was meant to take: the failures log, agree), ``model`` 135 s, ``flow`` 59 s, an ``offset`` sample 38 s. On a clean clone of 111532c (the same benches, the model's code tidied): 1415 s, ``top_pd`` 697 s, ``top`` 681 s, ``agree`` 354 s at most, the same figures to the last digit. On a clean clone of 2e19694, before those benches: 884 s, ``top`` 708 s. Under the 30-minute aim on 8 cores; not run on 2 cores. With the bounded design (CI's CPU budget, 160 CPU-minutes): 3227 s and 275.2 CPU-minutes on 704c7ef; 1219 s and 142.3 CPU-minutes on 943b8d6 (failures log, "CI's CPU"); not run on 2 cores.
   * - P1
     - Power-down from regulation was never exercised: a missing VOUT pull-down would pass every row.
     - high
     - ``top_pd`` raises PD from regulation with the load removed and wakes the circuit again from that state.
     - CI, ``top_pd``: pd_fall_us 0.54 / 0.69 / 0.47 µs (project row pd_pulldown, at most 2), extracted.
   * - B1
     - A 1 µs power-down left C_f's preset undone: wake-ups after a fast ramp, or at a crossing, overshot and cycled.
     - high
     - kp_boost completes the preset within 1 µs; OV unwinds C_f in soft start.
     - CI of 1f83b48: ``preset``, ``ramp_short``, ``rewake``.
   * - B2
     - A supply ramp with PD low starts the integrator on the pass-on side and the sequencer in an unknown state: VOUT ran to 5.17 V at tt.
     - high
     - Datasheet requirement: PD held high through the supply ramp (reasons below), and nx's preset switch made strong enough to preset C_f from 0 V within it (lvt 4/0.35). No power-on reset.
     - Review runs, ``ramp_pd`` (VDD 0 → VDD in 5 µs with PD high, PD falls at 8 µs) and ``ramp_nopd`` (PD low throughout): with PD high through the ramp: VOUT at most 0.6 / 0.5 / 0.7 mV before release, then within 1% 5.78 / 6.60 / 3.33 µs after PD falls, peak 0.15 / 0.04 / 1.51% over its final 3.3066 / 3.3067 / 3.3050 V, SSDONE high at the end; with PD low (tt): VOUT peaks at 5.15 V at 8.1 µs and is still 3.346 V at 22–24 µs, and the sequencer has counted from whatever state the ramp left (SSDONE high at 24 µs). Extracted core, ``signoff sim runs/review.toml ramp_pd --corner tt,slow_cold,fast_hot`` and ``... ramp_nopd --corner tt``. The first ``ramp_pd`` run found the case failing at slow_cold: VOUT ran to 4.61 V, because nx's preset switch passed C_f's whole preset from 0 V at 0.4 µA (failures log, "Supply ramp with PD high"); with that switch lvt 4/0.35 the run above comes up right at every corner.
   * - B3
     - ``ea_ac`` measured the phase margin with the op-amp's output at 1.15 V, not at the regulating gate of each corner.
     - low
     - ``ea_ac`` finds the regulating gate level itself (a second kp_pass at RAIL 1.2 V carrying 0.25 mA) and sets the output there.
     - CI, ``ea_ac``: vg_reg_v 1.279 / 0.878 / 1.659 V, pm_deg 59.8 / 62.6 / 57.2° (limit 45°), the op-amp's nodes carrying the extracted wiring.
   * - B4
     - With a light load the wake-up overshoot cannot be taken back: 3.76% at 5 µA at tt.
     - medium
     - No circuit change (reasons below); the datasheet states the load range its wake-up figures hold for.
     - Review runs, ``top`` with the load at 0, 5 and 20 µA, at tt and slow_cold: wake_overshoot_pct, against VOUT regulated at that load (vout_v), and wake_us: tt, no load 3.61% (3.3114 V), 12.45 µs; 5 µA 2.95% (3.3100 V), 11.85 µs; 20 µA 1.40% (3.3079 V), 9.65 µs; slow_cold, no load 1.78% (3.3222 V), 11.9 µs; 5 µA 1.27% (3.3166 V), 10.55 µs; 20 µA 0.21% (3.3091 V), 6.05 µs; extracted core, ``signoff sim runs/review.toml top --corner tt,slow_cold --at iload=0,5e-6,20e-6`` on the circuit of commit 50c1d1b (its first wake-up starts from the power-down operating point, which the later change of nx's preset switch does not move). The 3% row holds down to 5 µA at both (2.95% at tt: little margin) and not at no load at tt. Datasheet: the wake-up figures hold for 5–50 µA; fast_hot was not run at light loads.
   * - B5
     - The ``offset`` bench closed its DC loop through an ideal 3× source standing in for the pump.
     - low
     - VOUT is a bench input swept over 3.30 V ± 30 mV, then over ± 4 mV of the crossing in 0.5 mV steps (1 mV steps over ± 1% before, 0.2887 against 0.2878 mV for the same nominal core at tt); the offset is FB − REFSS where the gate passes its regulating level, which a servo on a second pass device gives (a sweep of it before).
     - CI, ``offset`` (R8 above).
   * - C1
     - Losing the clock with PD low wound the loop up, and the restart drove VOUT to 5.59 V (fast_hot, 10 µs stop; 3.623 V, +9.7%, after 3 µs).
     - high
     - kp_ckdet, a clock-loss timer (two capacitors, one held empty while CLK is high, one while it is low, each charged by a long lvt stack that PD turns off): CLK stuck low or high for about 1 µs raises LOST, which clears kp_seq as PD does; PDI then returns every analog block to its power-down state, and when the clock comes back the macro starts again with its soft start. kp_ovc's pulse skipping stays as the second bound.
     - ``events`` (CLK held low 3 µs and 10 µs from regulation, 50 µA, the first gap 14 µs after the load's return), CI on commit 943b8d6: VOUT's highest sample 3.312 / 3.308 / 3.338 V after the 3 µs gap and 3.307 / 3.308 / 3.322 V after the 10 µs gap (rows clock_gap3_peak, clock_gap10_peak, at most 3.40 V); back within 1% 4.60 / 5.85 / 6.70 µs and 6.85 / 11.5 / 3.85 µs (clock_gap3_back, clock_gap10_back, at most 20 µs). On 36462b0, with the first gap 10.5 µs after the load's return, slow_cold was not judged (VOUT not yet back in its band before the gap). ``ckdet`` (block, schematic): timeout 0.92 / 1.66 / 0.59 µs. Extracted core, the sequencer as its RTL.
   * - C2
     - A clock that starts after PD falls gave a 45% wake-up overshoot (tt, CLK 4 µs late).
     - high
     - Release on the clock: kp_seq brings out PDI (high in PD and until two clk_n edges after PD falls, and while LOST), and the bias, the soft start, the integrator's preset, the pass device's header and the rail's and VOUT's pull-downs follow PDI, not PD. The soft start starts from a pedestal of 3/4 REF (kp_ss) so that the amplifier's input pair keeps its common mode.
     - ``events`` (CLK from 4 µs after PD falls, 50 µA), CI on commit 943b8d6: overshoot 0.017 / 0.058 / 0.64% (row late_clock_overshoot, at most 3%); VOUT within 1% 6.40 / 9.90 / 3.70 µs after the first clock edge (late_clock_wake, at most 20 µs); VOUT 3.3042 / 3.2970 / 3.3047 V before the load step (late_clock_vout). ``logic``: kp_seq's new states and edges (105 cases, RTL and gate netlist).
   * - C3
     - A load step in regulation moved VOUT +6.9% (50 → 0 µA) and −5.0% (0 → 50 µA) at tt, with nothing to pull VOUT down.
     - high
     - A standing bleed in kp_pump (275 kΩ, 11–13 µA at 3.30 V; no cost in PD, about 40 µA of supply at tt) and kp_ovc's pulse skipping. Not enough: three recorded attempts (failures log, "Bounded VOUT"), the last two a pass-gate clamp on OV (worse, removed) and the pedestal soft start. Left open, in the pending list: an anti-windup path inside kp_ea and a divider tap of kp_ovc's own, both in the drawn core.
     - ``events``, CI on commit 943b8d6: 50 → 0 µA +5.12 / +5.35 / +5.23%, not back within 1% in 10.5 µs; 0 → 50 µA −6.25 / −5.32 / −7.50%, back in 9.85 / 10.15 / 8.6 µs (rows load_release, load_release_back, load_return, load_return_back: at most 3% and 10 µs; missed, pending).
   * - C4
     - The wake-up failed at light loads and at a crossing: no load 5.72% at fast_hot, 7.69% at ss, 1.62 V, −40 °C, low R and C; 5.15% after a 1 µs power-down there.
     - high
     - kp_ovc's skipping, the bleed, the pedestal soft start whose slope the weakest pump follows (the ramp above the pedestal 0.071 / 0.116 / 0.204 V/µs, within the pump's current with 2.4 / 2.2 / 1.6× margin at a 1.45 V rail: kp_ss's header). The crossings were not rerun on this circuit.
     - ``wake`` (first wake-up at 0 and 5 µA, and after a 1 µs power-down at no load), CI on commit 943b8d6: overshoot 2.25 / 0.50 / — % at no load and 1.81 / 0.23 / 3.60% at 5 µA (row light_wake_overshoot, at most 3%; at fast_hot with no load VOUT settles at 3.226 V, outside its band, and is not judged); after the power-down 3.94 / 1.68 / — % (light_rewake_overshoot). Missed at fast_hot and, after the power-down, at tt: pending.

   * - C5
     - REF must be valid through power-down, and live pins back-power VDD.
     - medium
     - No circuit change: the datasheet requires REF at its value while PD is high and before PD falls, and says what a live REF or CLK does to an unpowered macro. The REF-late run shows why: with REF rising over the microsecond after PD falls (50 µA), VOUT is 3.143 V (4.8% low) 11.9 µs after PD falls at tt and within 1% only after 14.25 µs (6.4 µs with REF valid); at slow_cold VOUT stays below 0.1 V until SSDONE (13.4 µs) and then rises to 3.98 V (+20%) by 18 µs, 3.86 V at 20 µs, past kp_ovc's bound. Its cause in the circuit was not traced (the pedestal and C_ss charged to a REF of 0 V in power-down, and kp_ovc's latch with REFSS near 0, are the candidates). Unpowered (VDD held only by 1 MΩ, REF 0.900 V through 1 kΩ, CLK high): REF lifts VDD to 0.30 V at tt and 0.43 V at fast_hot through the p+ diffusions of kp_ss's XMBP and kp_ea's preset switches in VDD's n-well, delivering 2.3 / 2.75 µA; CLK delivers none (gates only); VOUT 28 mV; PD low or high alike.
     - Recorded runs, extracted core, the sequencer as RTL (``ref_late``) and as transistors (``unpowered``): ``signoff sim runs/review.toml ref_late --corner tt,slow_cold`` (tt: vout_12us_v 3.1428 V, wake_us 14.25, overshoot 0.011%; slow_cold: vout_12us_v 1.4 mV, not settled by 20 µs) and ``signoff sim runs/review.toml unpowered --corner tt,fast_hot --at pd_level=0,1``, on the circuit of commit 6c1e11d; both in ``make review-runs``.
   * - D1
     - At no load the skip made a relaxation cycle, not regulation (fast_hot: VOUT sawing 3.38–3.48 V, RAIL to 1.93 V during each skip, the integrator 50 mV past its no-load level), and the bench read its falling tail as a settled 3.226 V.
     - high
     - The skip stores nothing on the rail: kp_seq's HOLD (a nand2_1 of run and the synchronised OV's complement) turns the pass device's header off while pulses are skipped (RAIL 1.05–1.12 V during skips at fast_hot). The integrator is not held: opening R_in and R_in' through the skips (tried, kp_core's HOLD port) dropped the proportional term at each skip and halved the unwinding, and the no-load tail at fast_hot stayed out of its band (failures log, "The skip with HOLD", "The integrator held through skips"). Benches judge a settled value by its slope (under 0.1% of VOUT per µs) and give the window when a case has not settled. The tail settles since OV also unwinds the integrator while the soft start runs (B1).
     - ``wake`` at 0 and 5 µA, every corner (CI of 1f83b48, extracted core, the sequencer as RTL): first wake-up overshoot 1.60 / 0.92 / 1.96% at no load and 1.51 / 0.42 / 1.90% at 5 µA (light_wake_overshoot, at most 3%), ripple 0.25 / 0.76 / 0.48 and 0.17 / 3.57 / 0.45 mV over 19–21 µs (light_ripple, at most 20 mV), VOUT 3.302 / 3.299 / 3.304 V at no load, its slope +0.0002 / +0.010 / −0.003 %/µs (light_wake_settled, at most 0.1); second wake-up 1.75 / 0.95 / 2.22%. Before: 5.5% peak and a 100 mV saw at fast_hot, no load, read as 3.226 V. Five fixed mismatch seeds at fast_hot, no load: ``make seeds`` (below).
   * - D2
     - kp_ovc's bound moved with the network's current: FB, loaded by R_in', read 11–22 mV under 3/11 VOUT, so the comparator tripped near +4% or not at all.
     - high
     - kp_ovc senses VOUT through a string of its own (eleven res_high_po units, 1.82 MΩ, 1.6–2.0 µA), compensated 3:8 with two trim capacitors for the pair's gate and the strips' capacitance, tap FBS; nothing else loads it. Its threshold moved to 1.6–2.0% (pair 4:5).
     - ``ovc`` (schematic, every corner, CI run of 1f83b48): threshold 1.92 / 1.66 / 2.02%, σ 0.144 / 0.157 / 0.136% (40 runs, the string's ratio included), hysteresis 1.27 / 1.16 / 1.03%, the tap's AC error at most 0.18 / 0.38 / 0.39% over 1 kHz–10 MHz (row ovc_sense_ac), its DC error under 1e-10% without mismatch; ``events`` through the 50 → 0 µA release: FBS within 0.71 mV of 3/11 VOUT where FB is 7.7–19.4 mV off (figures release_fbs_err_mv, release_fb_err_mv; CI run of 1f83b48, extracted core). Threshold + 3σ + 0.3% in flight: 2.65 / 2.43 / 2.73% (under 2.8%).
   * - D3
     - The 3% load-step rows were out of reach of a linear loop at 0.23–0.27 MHz into 130 pF (ΔI/(2π f_c C) ≈ 7%).
     - high
     - The fast path on the release side: the skip with the header off bounds the rise at the comparator's threshold plus the pulses on their way. On the return side the linear loop, which after 10.5 µs at no load has not yet unwound (so the return dips far less than the bound); the under-voltage comparator that drives the pass device on is left for the power-good comparator it would share (datasheet, "Light load and load steps: the design").
     - ``events``, CI run of 1f83b48: 50 → 0 µA +3.04 / +3.48 / +3.11% (load_release, missed, pending), not back within 1% in the 10.5 µs window (load_release_back, pending); 0 → 50 µA −2.53 / −2.39 / −3.10% (load_return: met at tt and slow_cold, pending at fast_hot), back in 6.85 / 6.25 / 6.1 µs (load_return_back, met). Before: +5.12 / +5.35 / +5.23% and −6.25 / −5.32 / −7.50%.
   * - D4
     - The second wake-up started from a pump state the first never saw (MID at 1.41 V after 1 µs of power-down).
     - medium
     - MID pulled down in power-down (kp_pump XMPM, g5v0d10v5 10/1 µm).
     - ``pump_reverse``: MID under 0.1 V 0.148 / 0.171 / 0.124 µs after PD rises (row pump_mid_pulldown, at most 1 µs), leakage 0.06 nA at fast_hot; ``wake``: second wake-up 1.75 / 0.95 / 2.22% at no load (light_rewake_overshoot, at most 3%; 3.94% at tt before), CI run of 1f83b48.
   * - D5
     - REF late at slow_cold reached +20%: REF at 0 V in power-down preset INM, INP and the pedestal to 0 V, the amplifier's pair starved, and SSDONE stepped REFSS with no soft start left.
     - high
     - kp_ss: S_ss closes on SSDONE only once REFSS has reached REF (a comparator with a built-in offset and a latch cleared by PD). kp_ckdet: a REF watch holds LOST, so PDI, until REF passes about V_T (a regular-V_T detector: the trip tracks the pair's common-mode floor, highest at slow_cold), and after a REF seen late for a further 0.5–1.2 µs (a timer), so that the presets take REF's final value.
     - ``ref_late`` (CI, every corner, REF rising over the microsecond after PD falls, 50 µA): VOUT's peak 3.299 / 3.278 / 3.305 V (ref_late_peak, at most 3.40 V), VOUT 20 µs after PD falls 3.298 / 3.275 / 3.304 V (ref_late_vout, in band); before 3.98 V at slow_cold. ``ckdet``: trip 0.68 / 0.72 / 0.65 V, delay after a late REF 0.71 / 1.19 / 0.49 µs, LOST falling 12.0 / 11.9 / 13.1 ns after PD with REF valid (CI run of 1f83b48).
   * - VDD
     - VDD across the macro and the 1.8 V devices above 1.98 V at fast_hot, read as the supply's ringing through the bench's 2 nH.
     - medium
     - kp_decap: 200 pF of nfet_01v8 gate on VDD (24,000 µm², 0.024 mm²). The rows' worst device turned out to be the pass device's gate, lifted 0.25 V above VDD when PDI rises (charge from R_f's PD switches in kp_ea); left for the core's redraw.
     - ``wake`` at fast_hot, no load: VDD 1.9805 V in regulation and 1.9832 V at the power-down edge with kp_decap, 1.9833 / 1.9875 V without; soa_1v8 2.038 V either way (pending).
   * - E1
     - REF-step overshoot given over an unsettled VOUT; when the minimum power-down starts after a ramp, and VOUT's need of a steady VDD, unstated.
     - low
     - Datasheet and README state each; no circuit change.
     - Documents only.

Recorded: five mismatch seeds of the no-load wake-up (D1) and of the short power-down's wake-up (B1)
----------------------------------------------------------------------------------------------------

``make seeds``: ``signoff sim runs/seeds.toml wake --corner fast_hot --at iload=0 --samples 5``
(fast_hot, no load) and ``signoff sim runs/seeds_crossing.toml rewake --samples 5`` (ss, 1.62 V,
−40 °C, passives low, 50 µA: first wake-up, 1 µs of PD from regulation, re-wake), the core
extracted with the kit's mismatch drawn at fixed seeds 1 to 5, the sequencer as RTL, on the
circuit of commit ec772b9, where the preset's boost was 64 units drawn in the core, 64 mismatch
draws (the crossing's seeds rerun on the circuit of 1f83b48 below the table; kp_boost beside the
core draws once, and the redrawn core's devices draw anew). Figures as the benches print them (each wake-up judged over the 2 µs
before its window's end, 20.5 µs after PD falls; ``wake``'s second wake-up is judged for its
overshoot only, its 14 µs window ending 1 µs after that wake-up's SSDONE).

.. list-table:: ``wake``, fast_hot, no load
   :header-rows: 1

   * - seed
     - overshoot
     - VOUT, 19–21 µs
     - its slope
     - within 1%
     - ripple, 19–21 µs
     - second wake-up's overshoot
   * - 1
     - 1.90%
     - 3.3048 V
     - -0.0070 %/µs
     - 9.3 µs
     - 0.74 mV
     - 2.09%
   * - 2
     - 1.99%
     - 3.2994 V
     - -0.0041 %/µs
     - 4.2 µs
     - 0.56 mV
     - 2.35%
   * - 3
     - 1.67%
     - 3.3081 V
     - -0.0058 %/µs
     - 5.5 µs
     - 0.68 mV
     - 1.86%
   * - 4
     - 1.56%
     - 3.3037 V
     - -0.0066 %/µs
     - 5.05 µs
     - 0.73 mV
     - 1.84%
   * - 5
     - 1.47%
     - 3.2989 V
     - -0.0092 %/µs
     - 10.1 µs
     - 0.88 mV
     - 1.79%

.. list-table:: ``rewake``, ss, 1.62 V, −40 °C, passives low, 50 µA
   :header-rows: 1

   * - seed
     - first wake-up's overshoot
     - re-wake within 1%
     - re-wake's overshoot
     - ripple, 19–21 µs
   * - 1
     - 0.96%
     - 3.8 µs
     - 0.85%
     - 3.17 mV
   * - 2
     - 1.25%
     - 5.4 µs
     - 1.31%
     - 3.04 mV
   * - 3
     - 0.57%
     - 6.4 µs
     - 0.60%
     - 3.28 mV
   * - 4
     - 0.48%
     - 6.35 µs
     - 0.53%
     - 3.27 mV
   * - 5
     - 0.24%
     - 7.05 µs
     - 0.33%
     - 3.48 mV

Rerun on the circuit of 1f83b48 (kp_boost beside the core; b04ef24, ``signoff sim
runs/seeds_crossing.toml rewake --samples 5 -j 5``), seeds 1 to 4: first wake-up's overshoot
0.38 / 0.93 / 0.99 / 0.42%, re-wake within 1% after 4.2 / 5.6 / 4.45 / 6.1 µs, its overshoot 0.45
/ 0.89 / 0.63 / 0.48%, ripple over 19–21 µs 3.10 / 3.14 / 3.19 / 3.28 mV, slopes −0.004 to −0.007
%/µs (without mismatch: 1.04%, 6.25 µs, 1.09%, 3.02 mV). Seed 5, run after the others, was
stopped unfinished and is not recorded; the ``wake`` seeds were not rerun on this circuit.

Read: on every seed of both each wake-up settles inside its window (slopes under 0.01 %/µs), the
ripple over the settled window stays under 3.5 mV, and no skip runs there. On the circuit of
commit e98b297 the same ``wake`` seeds had settled on none (slopes −0.81 to +0.57 %/µs), two
still skipping over 19–21 µs (46–70 mV of ripple). After the skip at no load the integrator
unwinds past its level: VOUT dips to about −0.9% and comes back over several microseconds, so a
seed that dips past −1% reads a longer wake-up (9.3 and 10.1 µs; at most 20).

Choices made against the reviews' words
---------------------------------------

- D1: anti-windup through the network's switches was built (kp_core's HOLD opens R_in and R_in'
  while pulses are skipped) and then left off in the top (HOLD on PDI there): holding the
  integrator dropped the network's proportional term at every skip and halved the unwinding, so
  the no-load tail at fast_hot stayed out of its band (3.3368 V held against 3.3086 V not held,
  failures log). The pass device's header on HOLD is what keeps the skip from storing charge.
  What unwinds the integrator is a current, not a hold: while the soft start runs, OV high sinks
  about 0.6 µA from INM (B1); after SSDONE the skip alone acts, so the load steps are as before.
- D3: of the three paths the review names, the release side uses the skip (built), the return
  side is left to the under-voltage comparator that the power-good output needs anyway; a
  crossover of 0.7–0.9 MHz and 205 pF more on VOUT were weighed and not taken (the datasheet's
  design section has the numbers).
- D5: both of the review's fixes, the soft start ended on REFSS and PDI held for REF: the first
  alone left the amplifier's pair starved at slow_cold (VOUT at 0 V until 9 µs, 3.10 V at 20 µs).

- C1: a timer on CLK itself, not on CKPUMP (the architecture's words): pulse skipping stops
  CKPUMP on purpose, and a timer on it would read a skip as a lost clock. The timer returns the
  macro to its power-down state rather than leaving kp_ovc alone to bound the restart: with the
  integrator wound up over a 10 µs stop the rail sits near VDD, and each pulse let through after
  a skip would add 50–100 mV (failures log).
- C3: a standing bleed rather than a class-B sink: its cost is known (about three times its
  current from VDD, 0.291 → 0.337 mA at tt in ``top``), it needs no threshold near the pass-off
  level, which is within 0.3 V of VDD at fast_hot, and in power-down VOUT is at ground, so it
  costs nothing there.

- R2 asks for the REF step's settling "within 1%"; 1% of VOUT (33 mV) is the whole 9 mV step's
  effect on VOUT (9 mV · 11/3), so the project's row ``ref_step_settle`` settles the
  cycle-averaged VOUT to within 10% of the step (3.3 mV, 0.1% of VOUT) in at most 10 µs.
- R3's preset holds C_f not at its regulating value but at 0.9 V − npre, 125–170 mV on the
  pass-off side of it: npre, a replica of the pass device at about a third of its current
  density, tracks the regulating gate over process and temperature.
- B2: the datasheet requires PD high through the supply ramp rather than adding a power-on reset.
  The macro's user drives PD from the radio's power controller, which holds its outputs through
  the supply ramp anyway; a power-on reset on VDD alone would add a standing current (against the
  1 µA power-down row), a trip level to hold over corners, and its own start-up to show. With PD
  high through the ramp the macro starts as from any power-down (``ramp_pd``).
- B4: no circuit change. A bleed on VOUT until SSDONE would hand the loop a load step of its own
  size when SSDONE turns it off; by the loop budget (crossover about 0.3 MHz into about 130 pF) a
  50 µA step moves VOUT by the order of ΔI/(2π f_c C) ≈ 0.2 V, 6% (an estimate, not run), more
  than the overshoot it would remove. A preset for the lightest load would slow every wake-up at
  50 µA. The datasheet states the load range that its wake-up figures hold for.
