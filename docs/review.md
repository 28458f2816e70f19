# Review table

The project's own table of the design review of the plan (kragen-pump: design review of the plan,
findings R1 to R9): one row per finding, the bench or run that shows it handled, and its state.
Every figure is schematic (ngspice on the kit's models, estimated wire loads; no layout is drawn
yet) and names its run: `signoff sim signoff/kragen_pump.toml BENCH --corner CORNER`, called
"BENCH at CORNER" below. The typical corner is the one this table answers for; where a run at the
other corners was made, its figures are given too.

| # | finding | bench or run | state |
|---|---|---|---|
| R1 | the REF step could not see the loop's stability | `top`: REF steps 0.900 → 0.909 V at 22 µs through the matched difference network (kp_ea: Z_m replica of the divider's Thevenin impedance, R_in = R_in' = 220 kΩ, Z_f = R_f + C_f on both sides); `step_overshoot_pct` | TOP_R1 |
| R2 | the PI zero was misplaced | `top`: `wake_us`, and `step_settle_us` (the REF step's settling) | TOP_R2 |
| R3 | the integrator starts wound up at PD release | kp_ea presets nx and ny to REF while PD is high (C_f holds −0.9 V, C_f' its regulating 0.9 V); `top` prints `vcf_release_v`, `vcfp_release_v` and `vgate_release_v` at PD release | TOP_R3 |
| R4 | power-down leakage of the lvt pass device | `pd` at fast_hot prints `ipass_pd_na` beside `ipd_ua`; `pass_pd` runs kp_pass in PD with and without its header | shown at tt, slow_cold, fast_hot: pd at fast_hot ipd_ua = 0.119 µA (limit 1), ipass_pd_na = 0.156; pass_pd at fast_hot: 0.151 nA with the header, 2115 nA without it |
| R5 | the pump switches have little gate drive at slow_cold | `pump_rout` sweeps RAIL 1.10–1.45 V at 53 µA (kp_pump driven by kp_clkdrv) and prints `rout_kohm` and `rail_for_3v3_v`; `top` prints the pass device's `pass_vsd_v` and the amplifier's `gate_v` in regulation | pump side shown at tt and slow_cold (and fast_hot): rail_for_3v3_v 1.193 / 1.240 / 1.185 V at tt / slow_cold / fast_hot (project row `pump_rail`, at most 1.3 V), rout_kohm 4.54 at tt, 7.12 at slow_cold. TOP_R5. The switch gates are not boosted: the rail needed stays under 1.3 V without it |
| R6 | non-overlap gaps make the switches conduct backwards | `pump_reverse` (kp_pump with kp_clkdrv at RAIL 1.2 V): reverse charge per period against the charge delivered (project row `pump_reverse`, at most 5%); `top`: `ripple_mv` | reverse_pct 1.11 / 0.53 / 3.37% at tt / slow_cold / fast_hot. TOP_R6 |
| R7 | high-impedance nodes missing from the phase budget | `net_ac`: kp_div loaded by kp_ea in its network, phase of FB against VOUT at 1 MHz (project row `div_phase`, within 3°); `ea_ac`: the op-amp loaded by the pass device and the network's R_f + C_f branch | div_ph_1mhz_deg −1.45 / −1.20 / −1.82° at tt / slow_cold / fast_hot; ea_ac pm_deg 64.0 / 66.4 / 62.1°, gbw_mhz 2.26 / 1.96 / 2.59. The model's loop phase margin with every pole is not built yet (pending: `model`) |
| R8 | the offset budget's pair area was too small | first-stage devices 30/3 µm (90 µm² each); `offset` over the row's 40 samples at tt; `pair_offset` over 200 samples (project row, within 15% of 7.72 mV/√(W·L) = 0.814 mV) | shown at tt on the schematic: offset σ 0.867 mV (limit 1.5); pair_offset σ 0.910 mV. The row asks for the extracted core, which is not drawn yet (pending: `core_layout`) |
| R9 | the check would not fit the CI aim | `.ci/run` prints each configuration's time and, by `scripts/bench_times.py`, every bench run's wall time | TOP_R9 |

## Choices made against the review's words

- R2 asks for the REF step's settling "within 1%"; 1% of VOUT (33 mV) is the whole 9 mV step's
  effect on VOUT (9 mV · 11/3), so the project's row `ref_step_settle` settles the cycle-averaged
  VOUT to within 10% of the step (3.3 mV, 0.1% of VOUT) in at most 10 µs.
- R3's preset holds C_f at −0.9 V rather than at its regulating value (INM − OUT ≈ −0.25 V), on
  the pass-off side, so that the pass device starts off and the first error the loop sees makes
  it turn the pass on gradually.
