# Review table

The project's own table of the design review of the plan (kragen-pump: design review of the plan,
findings R1 to R9): one row per finding, the bench or run that shows it handled, and its state.
Every figure is schematic (ngspice on the kit's models, estimated wire loads; no layout is drawn
yet). Unless a row says otherwise, the figures come from `signoff run signoff/kragen_pump.toml`
on the circuit of commit 49cf58e; "BENCH at CORNER" is the same deck run alone by `signoff sim
signoff/kragen_pump.toml BENCH --corner CORNER`. The typical corner is the one this table answers
for; where the run covered the other corners, their figures are given too.

| # | finding | bench or run | state |
|---|---|---|---|
| R1 | the REF step could not see the loop's stability | `top`: REF steps 0.900 → 0.909 V at 22 µs through the matched difference network (kp_ea: Z_m replica of the divider's Thevenin impedance, R_in = R_in' = 220 kΩ, Z_f = R_f + C_f on both sides); `step_overshoot_pct` | shown at tt, slow_cold, fast_hot: step_overshoot_pct 1.87 / 2.77 / 3.00% (limit 15%), vout_step_mv 33.09 mV at tt (9 mV · 11/3 = 33.0) |
| R2 | the PI zero was misplaced | `top`: `wake_us`, and `step_settle_us` (the REF step's settling) | shown at tt, slow_cold, fast_hot: wake_us 5.25 / 8.10 / 8.05 µs (limit 20, stretch 10); step_settle_us 1.65 / 1.30 / 1.65 µs (project row, at most 10). The zero sits at f_c/4 (C_f = 9.75 pF), not the architecture's f_c/8: at f_c/8 the doublet's tail held the wake-up near 13 µs at tt (docs/failures.md, wake-up attempts 1–5) |
| R3 | the integrator starts wound up at PD release | while PD is high kp_ea ties INM and INP to REF, ny to VSS and nx to npre, the gate voltage of a 1/280 replica of the pass device (C_f' holds its regulating 0.9 V, C_f holds 0.9 V − npre); `top` prints `vcf_release_v`, `vcfp_release_v` and `vgate_release_v` at PD release | shown at tt, slow_cold, fast_hot: vcf_release_v −0.527 / −0.147 / −0.882 V (npre 1.427 / 1.047 / 1.782 V against the regulating pass gate 1.281 / 0.878 / 1.650 V), vcfp_release_v 0.900 V, vgate_release_v = VDD; wake-up overshoot 0.25 / 0.06 / 1.52%, and after a power-down from regulation 0.50 / 1.67 / 1.62% |
| R4 | power-down leakage of the lvt pass device | `pd` at fast_hot prints `ipass_pd_na` beside `ipd_ua`; `pass_pd` runs kp_pass in PD with and without its header | shown at tt, slow_cold, fast_hot: pd at fast_hot ipd_ua = 0.503 µA (limit 1; 0.4 µA of it is the preset's replica branch), ipass_pd_na = 0.319; pass_pd at fast_hot: 0.151 nA with the header, 2115 nA without it |
| R5 | the pump switches have little gate drive at slow_cold | `pump_rout` sweeps RAIL 1.10–1.45 V at 53 µA (kp_pump driven by kp_clkdrv) and prints `rout_kohm` and `rail_for_3v3_v`; `top` prints the pass device's `pass_vsd_v` and the amplifier's `gate_v` in regulation | pump side shown at tt and slow_cold (and fast_hot): rail_for_3v3_v 1.193 / 1.240 / 1.185 V at tt / slow_cold / fast_hot (project row `pump_rail`, at most 1.3 V), rout_kohm 4.54 at tt, 7.12 at slow_cold. `top` at tt / slow_cold / fast_hot: pass_vsd_v 0.604 / 0.374 / 0.792 V (budget ≥ 0.25 V), gate_v 1.281 / 0.878 / 1.650 V, rail 1.190 / 1.238 / 1.181 V. The amplifier's output reached 0.51 V at slow_cold during the wake-up slew (R5 = 3 units), below the 0.81 V that 0.5 mA needs there (`pass_pd`). The switch gates are not boosted: the rail needed stays under 1.3 V without it |
| R6 | non-overlap gaps make the switches conduct backwards | `pump_reverse` (kp_pump with kp_clkdrv at RAIL 1.2 V): reverse charge per period against the charge delivered (project row `pump_reverse`, at most 5%); `top`: `ripple_mv` | reverse_pct 1.11 / 0.53 / 3.37% at tt / slow_cold / fast_hot; `top` ripple_mv 1.67 / 2.11 / 1.61 mV |
| R7 | high-impedance nodes missing from the phase budget | `net_ac`: kp_div loaded by kp_ea in its network, phase of FB against VOUT at 1 MHz (project row `div_phase`, within 3°); `ea_ac`: the op-amp loaded by the pass device and the network's R_f + C_f branch | div_ph_1mhz_deg −1.47 / −1.22 / −1.85° at tt / slow_cold / fast_hot; ea_ac pm_deg 59.1 / 63.4 / 56.2°, gbw_mhz 2.60 / 2.19 / 3.06. The model's loop phase margin with every pole is not built yet (pending: `model`) |
| R8 | the offset budget's pair area was too small | first-stage devices 30/3 µm (90 µm² each); `offset` over the row's 40 samples at tt; `pair_offset` over 200 samples (project row, within 15% of 7.72 mV/√(W·L) = 0.814 mV) | shown at tt on the schematic: offset σ 0.867 mV (limit 1.5); pair_offset σ 0.910 mV (200 samples). The row asks for the extracted core, which is not drawn yet (pending: `core_layout`) |
| R9 | the check would not fit the CI aim | `.ci/run` prints each configuration's time and, by `scripts/bench_times.py`, every bench run's wall time | shown in CI on a clean clone (commit 49cf58e, 8 cores): the whole `.ci/run` took 1889 s, the sign-off run 1865 s; bench_times: `top` 3 corners in parallel, longest run 1864 s (the 0.2 ns largest step that the sequencer needs, about 1.6 times the 1 ns runs'), `pump_rout` 35 s longest, `pd` 80 s, `pair_offset` 200 runs in 40 s, `offset` 40 runs in 16 s, `pump_reverse`, `net_ac`, `ea_ac` under 6 s each. Just over the 30 min aim, set by `top` |

## Choices made against the review's words

- R2 asks for the REF step's settling "within 1%"; 1% of VOUT (33 mV) is the whole 9 mV step's
  effect on VOUT (9 mV · 11/3), so the project's row `ref_step_settle` settles the cycle-averaged
  VOUT to within 10% of the step (3.3 mV, 0.1% of VOUT) in at most 10 µs.
- R3's preset holds C_f not at its regulating value but at 0.9 V − npre, 125–170 mV on the
  pass-off side of it: npre, a replica of the pass device at about a third of its current
  density, tracks the regulating gate over process and temperature, and the soft-start's slew
  winds the integrator the rest of the way. Presets on the rail (nx at VDD) left a slow tail
  (about 21 µs at tt); presets nearer the operating point overshot after a short power-down.
