# kragen-pump: the specification's ranges crossed

This is the record of the specification's ranges crossed outside CI: process, supply and
temperature combined where the three locked corners (tt; slow_cold: ss, 1.62 V, −40 °C, resistors
and capacitors high; fast_hot: ff, 1.98 V, 85 °C, low) keep them together, and the kit's resistor
and capacitor corners taken to the other side of the process. Every figure in the tables is
**schematic** (`--schematic`: the drawn core too is simulated from its schematic), from ngspice 45
on the kit's models (sky130A), run by `make crossings` (the figures below by its recipe,
`bash runs/crossings.sh`, with the configuration `runs/crossings.toml`) on the working tree of
25 December 2026, whose circuits (spice/) were those of commit a54454e. The later change of nx's
preset switch in kp_ea (commit 0a23bd3; it acts in power-down and on the preset) was not run at the
crossings. Nothing here gates a landing or stands for a sign-off; rows
missed are recorded as they came.

## The crossings

`runs/crossings.toml` includes `signoff/kragen_pump.toml` (and through it the locked limits) and
adds six corners. Where res and cap are not named, the kit's typical resistor and capacitor models
are taken.

| crossing | process | VDD | temperature | res, cap | what it crosses |
|---|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 V | 85 °C | typical | fast devices at the low supply |
| ss_lv_hot | ss | 1.62 V | 85 °C | typical | slow devices hot |
| ss_lv_cold_lorc | ss | 1.62 V | −40 °C | low | slow_cold with the passives low |
| ff_hv_hot_hirc | ff | 1.98 V | 85 °C | high | fast_hot with the passives high |
| ff_hv_cold | ff | 1.98 V | −40 °C | typical | fast devices cold |
| tt_hv_cold | tt | 1.98 V | −40 °C | typical | typical devices at the high supply, cold |

## The commands

Each bench ran once, as one `signoff sim` with all of its crossings (the printed output of each
is `build/crossings/BENCH.txt`; each run's deck, log and tables are in
`build/signoff/crossings.sim.BENCH/spec/`):

    signoff sim runs/crossings.toml BENCH -j 1 --schematic --corner ff_lv_hot,ss_lv_hot,ss_lv_cold_lorc,ff_hv_hot_hirc,ff_hv_cold,tt_hv_cold
        for BENCH = pd, pump_rout, pump_reverse, ea_ac, net_ac, ss_tran, pass_pd
    signoff sim runs/crossings.toml offset -j 2 --schematic --corner (the six) --samples 10
        (the ten first fixed seeds, the same at every crossing)
    signoff sim runs/crossings.toml top -j 2 --schematic --corner ff_lv_hot,ss_lv_cold_lorc

The block benches started between 10:42 and 10:47 UTC, `top` at 10:50 UTC; each run's folder
keeps the deck and the cells that it simulated (run.sp, cells.spice). Up to 11:58 UTC the
circuits (spice/) have not changed since; the decks of ea_ac and offset now search the regulating
gate in 10 mV steps (1 mV in these runs) and offset sweeps VOUT in 1 mV steps (0.25 mV in these
runs), and `top`'s deck has moved (note 6). Not run here: `top` at the other four crossings
(10–20 minutes a corner on one core), `top_pd` (so the rows pd_pulldown, rewake,
rewake_overshoot and the two ssdone_count rows of `top_pd` have no figure here), seq_tran,
pump_start, pair_offset and div_ratio, and the model, logic and flow rows, which have no bench
yet.

## The rows at each crossing

A row named "at tt only" or "at fast_hot only" binds there alone; its figure is read against the
same limit here as an indication. The offset rows ask for 40 samples (the locked one at tt, on
the extracted core); here σ is of 10 samples, and scatters about ±23% (1σ) on its own.

| row | kind | limit | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| vout | locked | 3.267 to 3.333 V | 3.306 met | not run | 3.302 met | not run | not run | not run |
| ripple | locked | ≤ 20 mV | 4.125 met | not run | 4.119 met | not run | not run | not run |
| wakeup | locked | ≤ 20 µs | 6.600 met | not run | 8.650 met | not run | not run | not run |
| wakeup_stretch | locked, stretch | ≤ 10 µs | 6.600 met | not run | 8.650 met | not run | not run | not run |
| wake_overshoot | locked | ≤ 3 % | 0.06624 met | not run | 4.236 **MISSED** | not run | not run | not run |
| ref_step | locked | ≤ 15 % | 5.647 met | not run | 5.665 met | not run | not run | not run |
| ref_step_settle | project | ≤ 10 µs | 1.350 met | not run | 1.200 met | not run | not run | not run |
| ssdone_count | project | 12.851 to 12.901 µs | 12.876 met | not run | 12.877 met | not run | not run | not run |
| supply_current | locked, at tt only | ≤ 1 mA | 0.3171 met | not run | 0.2936 met | not run | not run | not run |
| ea_phase_margin | locked | ≥ 45 deg | 61.86 met | 63.02 met | 58.72 met | 60.95 met | 57.57 met | 57.89 met |
| div_phase | project | -3 to 3 deg | -1.411 met | -1.455 met | -2.012 met | -1.128 met | -1.501 met | -1.522 met |
| pump_rail | project | ≤ 1.3 V | 1.182 met | 1.202 met | 1.246 met | 1.178 met | 1.192 met | 1.213 met |
| pump_reverse | project | ≤ 5 % | 3.228 met | 1.247 met | 0.4887 met | 3.781 met | 0.3895 met | 0.1050 met |
| pd_current | locked, at fast_hot only | ≤ 1 µA | 0.3320 met | 0.2470 met | 0.2351 met | 0.4006 met | 0.3055 met | 0.2872 met |
| offset, offset_corners | locked at tt; project at slow_cold, fast_hot | ≤ 1.5 mV | 0.9625 met | 0.9675 met | 0.9443 met | 0.9504 met | 0.9316 met | 0.9334 met |

One row missed: **wake_overshoot at ss_lv_cold_lorc, 4.24% against at most 3%** (note 1; met on
the present circuit, note 8). Every
other row with a figure here is met at every crossing that ran it.

## ea_ac: the amplifier in unity-gain feedback, loaded as in the circuit

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| vg_reg_v: regulating pass-gate level found by the bench | V | — | 1.279 | 1.096 | 0.8775 | 1.659 | 1.439 | 1.348 |
| a0_db: loop gain at 100 Hz | dB | — | 50.22 | 50.47 | 53.08 | 55.17 | 61.92 | 61.86 |
| gbw_mhz: unity-gain frequency | MHz | — | 2.110 | 2.012 | 2.707 | 2.275 | 3.158 | 3.120 |
| ph_dc_deg: loop phase at 100 Hz | deg | — | -0.7014 | -0.7553 | -0.6600 | -1.135 | -1.518 | -1.528 |
| pm_deg: phase margin | deg | ea_phase_margin, locked (≥ 45) | 61.86 | 63.02 | 58.72 | 60.95 | 57.57 | 57.89 |

## net_ac: divider and network at AC

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| div_ph_1mhz_deg: FB/VOUT phase at 1 MHz | deg | div_phase, project (−3 to 3) | -1.411 | -1.455 | -2.012 | -1.128 | -1.501 | -1.522 |
| div_gain_err_pct: FB/VOUT at 1 MHz against 3/11 | % | — | -1.909 | -1.963 | -2.058 | -1.820 | -1.849 | -1.866 |
| net_flat_db: OUT/VOUT at 1 MHz | dB | — | -11.05 | -11.28 | -11.00 | -10.53 | -10.50 | -10.58 |
| net_ph_300k_deg: OUT/VOUT phase at 300 kHz | deg | — | -16.97 | -17.42 | -14.29 | -15.45 | -11.83 | -11.95 |
| net_bw_mhz: network's −3 dB point | MHz | — | 2.013 | 1.992 | 3.100 | 2.004 | 3.037 | 3.053 |

## pass_pd: pass device and header

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| ipass_pd_na: pass branch in PD, with header | nA | — | 0.2904 | 0.1377 | 0.04569 | 0.3022 | 0.05996 | 0.05744 |
| ipass_noheader_na: lvt pass device alone, V_SG = 0 | nA | — | 3619 | 57.59 | 0.04584 | 4230 | 0.5471 | 0.07221 |
| trail_pd_ns: PD rising to RAIL < 50 mV | ns | — | 64.04 | 77.86 | 60.12 | 57.88 | 42.24 | 47.94 |
| vgate_300ua_v: gate for 300 µA, RAIL 1.2 V | V | — | 1.259 | 1.077 | 0.8623 | 1.639 | 1.424 | 1.333 |
| gmp_ms: g_mp at 300 µA | mS | — | 2.628 | 2.736 | 3.547 | 2.697 | 3.512 | 3.622 |
| vheader_mv: header drop at 500 µA | mV | — | 13.47 | 15.28 | 15.69 | 10.67 | 10.85 | 10.69 |
| vgate_500ua_v: gate for 500 µA, RAIL 1.2 V | V | — | 1.194 | 1.015 | 0.8143 | 1.576 | 1.375 | 1.287 |
| vgate_500ua_rail13_v: the same, RAIL 1.3 V | V | — | 1.186 | 1.007 | 0.8084 | 1.572 | 1.371 | 1.283 |
| dvgate_rail13_mv: difference | mV | — | 8.461 | 7.513 | 5.885 | 4.538 | 4.338 | 4.227 |

Architecture budget (not a row): g_mp ≤ 3.5 mS, written for the fast corner.

## ss_tran: soft-start

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| tau_us: REFSS ramp time constant | µs | — | 0.4081 | 0.3903 | 0.2723 | 0.5184 | 0.3740 | 0.3639 |
| refss_final_v: REFSS at 20 µs | V | — | 0.9000 | 0.9000 | 0.9000 | 0.9000 | 0.9000 | 0.9000 |
| ron_kohm: REF to REFSS after SSDONE | kΩ | — | 0.4043 | 0.6257 | 1.006 | 0.2218 | 0.1626 | 0.1920 |
| iref_pd_na: REF current in PD | nA | — | 0.7848 | 0.2107 | 0.001285 | 0.7829 | -0.001135 | -0.001248 |
| refss_pd_mv: REFSS in PD | mV | — | 0.002222 | 0.0007209 | 0.00001279 | 0.001825 | 0.00001089 | 0.00001164 |

## pump_reverse: clock driver and pump at RAIL = 1.2 V, 53 µA

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| vout_v: VOUT at RAIL 1.2 V, 53 µA | V | — | 3.360 | 3.285 | 2.910 | 3.372 | 3.339 | 3.229 |
| vout_drift_mv: drift over the window | mV | — | 1.970 | 4.795 | -3.968 | -0.05000 | -0.2940 | -4.829 |
| irail_ua: rail current | µA | — | 277.3 | 248.0 | 234.0 | 275.5 | 241.8 | 234.6 |
| q_out_pc: charge delivered per period | pC | — | 2.676 | 2.714 | 2.600 | 2.651 | 2.646 | 2.587 |
| q_fwd_n1_pc: stage-1 NMOS forward charge per period | pC | — | 2.706 | 2.749 | 2.594 | 2.672 | 2.647 | 2.570 |
| q_rev_pc: reverse charge per period | pC | — | 0.08637 | 0.03385 | 0.01271 | 0.1002 | 0.01031 | 0.002717 |
| rev_n1_pct | % | — | 0.6915 | 0.3429 | 0.2426 | 0.7643 | 0.09856 | 0.03407 |
| rev_p1_pct | % | — | 0.9062 | 0.2688 | 0.00002012 | 1.110 | 0.09862 | 0.01911 |
| rev_n2_pct | % | — | 0.7013 | 0.3579 | 0.2461 | 0.7741 | 0.09704 | 0.03342 |
| rev_p2_pct | % | — | 0.9287 | 0.2778 | 0.00002140 | 1.133 | 0.09527 | 0.01843 |
| reverse_pct: reverse charge, share of delivered | % | pump_reverse, project (≤ 5) | 3.228 | 1.247 | 0.4887 | 3.781 | 0.3895 | 0.1050 |
| ripple_mv: VOUT, one period, peak to peak | mV | — | 2.556 | 2.144 | 2.850 | 2.336 | 2.397 | 2.452 |
| edge_ns: slowest 10–90% edge of P1, P1B | ns | — | 0.3981 | 0.4514 | 0.3896 | 0.4041 | 0.3163 | 0.3540 |
| cross_rise_v: P1 = P1B on P1 rising | V | — | 0.5427 | 0.5968 | 0.5100 | 0.5153 | 0.5074 | 0.5305 |
| cross_fall_v: P1 = P1B on P1 falling | V | — | 0.6193 | 0.6543 | 0.6376 | 0.6160 | 0.5726 | 0.5700 |
| pd_pull_us: PD to VOUT < 0.1 V | µs | — | 0.7177 | 0.7993 | 0.5064 | 0.4755 | 0.3053 | 0.3088 |
| xmpd_leak_na: pull-down off current | nA | — | 0.1250 | 0.04533 | 0.000002821 | 0.1250 | 0.00001315 | 0.000006116 |

## pump_rout: the pump's output against RAIL, 53 µA

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| vout_110: VOUT at RAIL 1.10 V | V | — | 3.014 | 2.874 | 2.228 | 3.028 | 2.767 | 2.544 |
| vout_115: at 1.15 V | V | — | 3.193 | 3.097 | 2.594 | 3.205 | 3.100 | 2.903 |
| vout_120: at 1.20 V | V | — | 3.362 | 3.294 | 2.968 | 3.373 | 3.341 | 3.237 |
| vout_125: at 1.25 V | V | — | 3.526 | 3.476 | 3.329 | 3.538 | 3.530 | 3.482 |
| vout_130: at 1.30 V | V | — | 3.686 | 3.648 | 3.601 | 3.698 | 3.701 | 3.675 |
| vout_135: at 1.35 V | V | — | 3.843 | 3.813 | 3.801 | 3.856 | 3.863 | 3.847 |
| vout_140: at 1.40 V | V | — | 4.000 | 3.976 | 3.976 | 4.012 | 4.020 | 4.010 |
| vout_145: at 1.45 V | V | — | 4.154 | 4.134 | 4.140 | 4.165 | 4.174 | 4.167 |
| vout_drift_mv: drift at 1.25 V | mV | — | 0.3400 | 0.5140 | -3.361 | -0.3390 | -0.3400 | -1.549 |
| rout_kohm: (3·1.25 V − VOUT)/53 µA | kΩ | — | 4.219 | 5.174 | 7.941 | 4.009 | 4.142 | 5.059 |
| rail_for_3v3_v: RAIL for VOUT = 3.30 V | V | pump_rail, project (≤ 1.3) | 1.182 | 1.202 | 1.246 | 1.178 | 1.192 | 1.213 |
| irail_ua: rail current there | µA | — | 272.6 | 243.9 | 236.6 | 271.0 | 239.5 | 234.8 |
| dvout_drail: incremental gain dVOUT/dRAIL there | V/V | — | 3.394 | 3.635 | 7.228 | 3.379 | 4.816 | 4.890 |

The pump's incremental gain dVOUT/dRAIL is printed by the bench as `dvout_drail`: the slope of the
cycle-averaged VOUT between the two RAIL points around VOUT = 3.30 V (3 for an ideal ×3 pump).

## pd: supply current in power-down

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| ipd_ua: supply current, PD high | µA | pd_current, locked at fast_hot (≤ 1) | 0.3320 | 0.2470 | 0.2351 | 0.4006 | 0.3055 | 0.2872 |
| ipass_pd_na: pass branch alone in PD | nA | — | 0.3081 | 0.1514 | 0.07125 | 0.3190 | 0.07438 | 0.07201 |
| vout_pd_mv: VOUT in PD | mV | — | 0.00001179 | 0.000001763 | 0.0000001236 | 0.000009718 | 0.0000001082 | 0.0000001110 |

## offset: amplifier input offset, 10 mismatch samples

| figure | unit | row (limit) | ff_lv_hot | ss_lv_hot | ss_lv_cold_lorc | ff_hv_hot_hirc | ff_hv_cold | tt_hv_cold |
|---|---|---|---|---|---|---|---|---|
| vos_mv, sigma over the samples (samples) | mV | offset (≤ 1.5) | 0.9625 (10) | 0.9675 (10) | 0.9443 (10) | 0.9504 (10) | 0.9316 (10) | 0.9334 (10) |
| vos_mv, mean | mV | — | 0.8111 | 0.2981 | -0.2680 | 0.7209 | 0.2514 | 0.1843 |
| vos_mv, least | mV | — | -1.088 | -1.641 | -2.126 | -1.061 | -1.456 | -1.535 |
| vos_mv, greatest | mV | — | 2.313 | 1.791 | 1.231 | 2.273 | 1.803 | 1.735 |
| vout_cross_v, mean (sigma, mV) | V | — | 3.3028 (3.77) | 3.3009 (3.80) | 3.2988 (3.68) | 3.3024 (3.64) | 3.3007 (3.55) | 3.3005 (3.56) |

## top: the whole circuit, first wake-up, regulation and the REF step

| figure | unit | row (limit) | ff_lv_hot | ss_lv_cold_lorc |
|---|---|---|---|---|
| vout_v: VOUT in regulation, before the step | V | vout, locked (3.267 to 3.333) | 3.306 | 3.302 |
| ripple_mv: VOUT peak to peak, before the step | mV | ripple, locked (≤ 20) | 4.125 | 4.119 |
| idd_ma: supply current in regulation | mA | supply_current, locked at tt only (≤ 1.0) | 0.3171 | 0.2936 |
| wake_us: PD falling to VOUT within 1% of vout_v | µs | wakeup, locked (≤ 20); wakeup_stretch (≤ 10, stretch) | 6.600 | 8.650 |
| wake_overshoot_pct: cycle-averaged VOUT over vout_v after PD falls | % | wake_overshoot, locked (≤ 3) | 0.06624 | 4.236 **missed** |
| vout_step_mv: VOUT after the 9 mV REF step less before it | mV | — | 30.87 | 34.07 |
| step_overshoot_pct: REF step, cycle-averaged overshoot | % | ref_step, locked (≤ 15) | 5.647 | 5.665 |
| step_settle_us: REF step, within 10% of its size | µs | ref_step_settle, project (≤ 10) | 1.350 | 1.200 |
| ssdone_us: PD falling to SSDONE | µs | ssdone_count, project (12.851 to 12.901) | 12.876 | 12.877 |
| vgate_release_v: pass gate at PD falling | V | — | 1.618 | 1.620 |
| vcf_release_v: C_f (INM − nx) at PD falling | V | — | -0.5517 | -0.1316 |
| vcfp_release_v: C_f' (INP − ny) at PD falling | V | — | 0.9000 | 0.9000 |
| rail_v: RAIL, 11–15 µs | V | — | 1.179 | 1.246 |
| gate_v: pass gate, 11–15 µs | V | — | 1.271 | 0.8775 |
| pass_vsd_v: pass device V_SD, 11–15 µs | V | — | 0.4337 | 0.3666 |

`top` as its deck stood at 10:50 UTC: PD falls at 1 µs, the REF step (0.900 → 0.909 V) comes at
15 µs, the record ends at 23 µs. The REF step is the loop's own closed-loop step, so its overshoot
and settling show the loop's margin at the crossing: 5.6–5.7% and 1.2–1.35 µs at both, against an
ideal type-II loop's 13.5% with its zero at f_c/4.

## Notes

1. **wake_overshoot, ss_lv_cold_lorc: 4.24% (limit 3%).** Cycle-averaged VOUT peaks at 3.442 V
   at 5.3 µs against vout_v = 3.302 V (`top`, waveforms in its run folder). At this crossing the
   soft-start is at its fastest (ss_tran: τ = 0.27 µs, against 0.41 µs at ff_lv_hot) while the pump
   is at its weakest (pump_rout: R_out 7.9 kΩ, dVOUT/dRAIL 7.2 V/V near 3.30 V). VOUT cannot follow
   REFSS·11/3: from 1.5 to 2.5 µs the amplifier holds the pass gate at 0.53–0.63 V, 0.25–0.35 V
   under its regulating 0.877 V, and RAIL rises to 1.51 V (1.246 V in regulation). When VOUT
   passes 3.30 V, at 3.7 µs, RAIL is still 1.297 V and the gate 31 mV under its regulating level;
   the pump's gain of 7.2 V/V turns that rail excess into VOUT running on to 3.44 V while the
   integrator (C_f, C_f') unwinds; the gate reaches its regulating level again only at about
   5.8 µs, and VOUT comes within 1% at 9.65 µs (wake_us 8.65 µs). At ff_lv_hot the same ramp
   leaves RAIL under its regulating level as VOUT arrives (1.16 V against 1.179 V), and VOUT
   approaches from below (0.07%). The locked slow_cold corner pairs the slow devices with high
   resistors and capacitors, a slower soft-start and a slower integrator; this crossing takes
   both low.
2. The REF step at 15 µs comes while VOUT at ss_lv_cold_lorc is still settling from that
   overshoot (3.313 V at 11 µs, 3.299 V at 14 µs), so there vout_v (the mean over 11–15 µs) and
   the step's figures are read on a moving baseline.
3. Outside the rows: g_mp (pass_pd) is 3.51–3.62 mS at the three cold crossings, over the
   architecture's 3.5 mS budget for the loop's crossover (written for the fast corner); the
   pump's gain dVOUT/dRAIL is 4.8–4.9 V/V at ff_hv_cold and tt_hv_cold and 7.2 V/V at
   ss_lv_cold_lorc (3.4–3.6 V/V hot); the margins of ea_ac (57.6° least, ff_hv_cold) and the REF
   step hold with them.
4. The offset samples share their seeds across the crossings, so their means compare pairwise:
   the mean input offset moves by 1.08 mV (σ of the pairwise difference 0.07 mV) from
   ss_lv_cold_lorc (−0.27 mV) to ff_lv_hot (+0.81 mV), a systematic part that the σ rows do not
   see (4.0 mV, 0.12%, at VOUT); it is highest at the two ff, 85 °C crossings.
5. In power-down the supply current is 0.24–0.31 µA at the −40 °C crossings too, where the pass
   branch leaks 0.07 nA: most of it does not scale with leakage.
6. Since 10:50 UTC the `top` deck has moved its REF step to 19 µs and names the drawn core's inner
   nets as in its extracted netlist (v(xdut.xcore.xea_nx)); with `--schematic` that deck stops
   with "no such vector". `runs/crossings.sh` now runs `top` with the drawn core extracted (no
   `--schematic`), as in note 7. The figures above are from the run of 10:50 UTC.
7. One run outside `make crossings`, with the drawn core **extracted** (no `--schematic`) and the
   deck of 11:36 UTC (REF step at 19 µs): `signoff sim runs/crossings.toml top -j 2 --corner
   ff_lv_hot,ss_lv_cold_lorc --out build/crossings/top_extracted`, started 11:36 UTC. It misses
   wake_overshoot at ss_lv_cold_lorc too, 3.51% (0.02% at ff_lv_hot); its other rows are met
   (ref_step 3.85% and 0.72%, wake_us 8.85 and 7.65 µs, vout_v 3.2987 and 3.3064 V, ripple_mv
   2.04 and 2.31 mV).
8. Since then the wake-up at ss_lv_cold_lorc is a CI configuration of its own,
   signoff/kragen_pump_crossing.toml (bench `rewake`: the first wake-up, 1 µs of power-down from
   regulation, the re-wake; 50 µA, the core extracted, the sequencer as RTL), whose rows gate CI.
   Its CI run of 1f83b48: first wake-up within 1% 5.3 µs after PD falls, overshoot 1.04%; re-wake
   6.25 µs, 1.09%; VOUT 3.2984 V, settled (−0.003 %/µs). The other rows above were not rerun on
   this circuit.
