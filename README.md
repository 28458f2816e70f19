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
 VDD ──┬───────────────────────────────────────────────┬────────── (every block)
       │                                          kp_pass: PD header (pfet hvt)
 REF ─ kp_ss: pedestal, follower, S_ss ─ REFSS ─ Z_m ─ R_in ─ INM ┐  │
                                      Z_f = R_f + C_f to OUT ┤(−)  pass pfet_01v8_lvt
                                                            │ op-amp ─ GATE ─┤
 VOUT ─ kp_div 8R/3R (C 3:8) ─ FB ─ R_in' ─────────── INP ┤(+)            └─ RAIL ─ C_rail
            │                         Z_f' = R_f + C_f to VSS                   │
            └─ kp_ovc: FB > REFSS + 2% ─ OV                      kp_clkdrv on RAIL: P1 P1B P2 P2B
        kp_core = kp_bias + kp_ea (op-amp and network) + kp_div + kp_ovc         │
        (drawn: layout/kp_core.py)                                              │
 VOUT ◄────────────────── kp_pump: two cross-coupled stages (g5v0d10v5), VOUT ≈ 3·RAIL − I·R_out;
                          a 275 kΩ bleed to ground
 CLK ─ kp_seq: NOR with PD, reset synchroniser, soft-start counter ─ CKPUMP, SSDONE, PDI
        OV (synchronised) skips CKPUMP pulses; LOST resets it as PD does
 CLK ─ kp_ckdet: CLK stuck low or high for about 1 µs with PD low ─ LOST
 PD ─ kp_seq and kp_ckdet only. PDI (PD, or the clock not yet seen, or lost) ─ every analog block:
      bias cut, header off, RAIL and VOUT pulled down, C_ss discharged, integrator preset
```

Pins: VDD, VSS, REF (0.900 V, no DC current), CLK (20 MHz, 0/VDD), PD (high: off; held high
through the supply ramp; at least 1 µs), VOUT (3.30 V; 100 pF and 50 µA external). The datasheet
(doc/datasheet.md) gives the pins, the power-down and wake-up sequence and every figure.

## Results

`signoff run` on commit 00b1f7c (the run that CI makes, `.ci/run` on a clean clone) ends in
**SIGNOFF PASS** for both configurations: signoff/kragen_pump.toml (every locked row and the
project's rows at every corner, the three planted faults caught) and signoff/kp_core.toml (DRC
zero errors in KLayout's deck and Magic's full rules, LVS match, extraction, the offset row on
the extracted core alone, σ 0.669 mV, the planted layout fault caught by LVS). signoff/pending
holds one item, outside CI: a wake-up overshoot missed at one crossing of the specification's
ranges (doc/crossings.md).

**Extracted**: ngspice 45 on the kit's models, the drawn core as Magic extracted it (capacitance
only) inside the whole circuit, the other blocks schematic with junction areas and estimated wire
loads, the sequencer as its kit cells' transistors. `ea_ac`, `pair_offset` and `div_ratio`
simulate blocks of the core from their schematic (`ea_ac` with the op-amp's extracted wiring
added at its nodes). **Model**: the Python models of model/, whose parameters are block runs of
the drawn core and the other blocks at the same corner. **Schematic** figures beside them are the
same benches run with the core's schematic (`signoff sim signoff/kragen_pump.toml BENCH --corner C
--schematic`, on commit 0a23bd3's tree, whose core schematic no longer carries estimated wire
loads), or, where marked, the sign-off run of commit 49cf58e. The circuit has not changed since
commit 0a23bd3, and its transistor figures in this run equal that commit's.

| row (limit) | bench | tt / slow_cold / fast_hot | schematic tt / slow_cold / fast_hot |
|---|---|---|---|
| function_tt, vout: VOUT (3.267–3.333 V) | top | 3.3046 / 3.3009 / 3.3042 V, extracted | 3.3045 / 3.3023 / 3.3036 V |
| ripple (≤ 20 mV p-p) | top | 2.56 / 1.61 / 2.40 mV, extracted | 2.67 / 2.29 / 2.11 mV |
| supply_current (≤ 1 mA, tt) | top | 0.291 mA, extracted | 0.290 mA |
| pd_current (≤ 1 µA, fast_hot) | pd | 0.503 µA, extracted | 0.503 µA (commit 49cf58e) |
| wakeup (≤ 20 µs), wakeup_stretch (≤ 10 µs) | top | 6.15 / 9.1 / 7.5 µs, extracted | 5.35 / 8.2 / 7.95 µs |
| wake_overshoot (≤ 3%) | top | 0.04 / 0.01 / 1.20%, extracted | 0.18 / 0.01 / 1.49% |
| ref_step: 9 mV REF step overshoot (≤ 15%) | top | 1.40 / 2.18 / 1.22%, extracted | 1.53 / 2.90 / 1.58% |
| ea_phase_margin (≥ 45°) | ea_ac | 59.8 / 62.6 / 57.2° (schematic op-amp, extracted wiring added) | 59.1 / 63.4 / 56.2° (commit 49cf58e) |
| offset: σ of 40 samples (≤ 1.5 mV, tt) | offset | 0.669 mV, extracted | 0.867 mV (the core's estimated wire loads still in) |
| model_accuracy: VOUT \|mean\| + 3σ, 2000 samples (≤ 1.5%; stretch ≤ 1.0%) | model | 0.406 / 0.409 / 0.464%, model | |
| model_agreement: \|VOUT(model) − VOUT(transistors)\| (≤ 10 mV) | agree | 0.25 / 0.86 / 1.43 mV, model and extracted | |
| output_noise (stretch, no limit; an estimate from .noise) | model | 375 / 368 / 381 µV rms, model | |
| ea_model_pm: amplifier model's PM error (≤ 10°) | ea_model | 0.35 / 0.09 / 0.93°, model | |
| ea_model_gbw: amplifier model's GBW error (≤ 25%) | ea_model | 3.0 / 3.6 / 3.6%, model | |
| logic_bench: failures (0) | logic | 0 of 57 cases (RTL at K = 8 and 3, gate netlist; Icarus) | |
| flow_setup_slack, flow_hold_slack (≥ 0 ns), flow_violations (0) | flow | 35.59 ns, 0.204 ns, 0 (stock OpenROAD flow, sky130hd, slow and fast, 5% derate) | |
| loop_phase_margin: the loop with every pole (≥ 55°) | model | 79.0 / 76.0 / 80.2° (crossover 242 / 266 / 234 kHz), model | |
| ref_step_settle: to 10% of the step (≤ 10 µs) | top | 1.6 / 1.3 / 1.75 µs, extracted | 1.6 / 1.25 / 1.75 µs |
| ssdone_count, _pd, _rewake: PD to SSDONE (12.851–12.901 µs) | top, top_pd | 12.876 / 12.877 / 12.876 µs, extracted | 12.876 / 12.877 / 12.876 µs |
| offset_corners: σ of 40 samples (≤ 1.5 mV) | offset | — / 0.667 / 0.674 mV, extracted | |
| pd_pulldown: PD from regulation to VOUT < 0.1 V (≤ 2 µs) | top_pd | 0.54 / 0.69 / 0.47 µs, extracted | 0.54 / 0.69 / 0.47 µs |
| rewake: after a 1 µs power-down (≤ 20 µs) | top_pd | 7.85 / 4.55 / 8.55 µs, extracted | 8.35 / 11.4 / 8.5 µs (the earlier preset switch) |
| rewake_overshoot (≤ 3%) | top_pd | 1.12 / 0.66 / 2.42%, extracted | 1.38 / 2.34 / 2.59% (the earlier preset switch) |
| div_phase: FB against VOUT at 1 MHz (±3°) | net_ac | −1.39 / −1.18 / −1.71°, extracted | −1.47 / −1.22 / −1.85° (commit 49cf58e) |
| div_ratio: ratio error σ, 40 samples (≤ 0.1%) | div_ratio | 0.093 / 0.093 / 0.093%, schematic | |
| pair_offset: pair σ, 200 samples (≤ 0.936 mV) | pair_offset | 0.910 mV, schematic | |
| pump_rail: rail for 3.30 V at 53 µA (≤ 1.3 V) | pump_rout | 1.193 / 1.240 / 1.185 V, schematic | |
| pump_reverse: reverse charge (≤ 5%) | pump_reverse | 1.11 / 0.53 / 3.37%, schematic | |

Planted faults, each a slip that a designer could make, each caught in CI: the Miller capacitors
on the wrong first-stage outputs (ea_phase_margin reads −119°), the divider's bottom units drawn
at the network's unit length (model_accuracy reads 6.9%), kp_seq's counter without its stop
(logic_bench: 12 failures), and the divider's FB tap drawn one unit off (LVS of kp_core).

**Since that run** (not yet a CI run): kp_seq has the ports CLK PD OV LOST CKPUMP SSDONE PDI
(OV, from an over-voltage comparator, skips pump pulses; LOST, from the new clock-loss timer
kp_ckdet, clears every flop as PD does; PDI = !run is the internal power-down that the analog
blocks are to follow), and the top (spice/kragen_pump.spice) still wires the old four-signal
kp_seq, so no whole-circuit bench runs on this tree until the top is rewired. Figures of the
benches run since, each with `signoff sim signoff/kragen_pump.toml BENCH --corner C`:

| figure | bench | tt / slow_cold / fast_hot |
|---|---|---|
| logic_bench: failures | logic | 0 of 105 cases (RTL at K = 8 and 3, gate netlist); the planted counter fault gives 42 |
| flow setup / hold slack, violations | flow | 24.86 ns (OV to its flop, half a period) / 0.205 ns, 0 |
| ckdet_timeout_low_us, _high_us (0.4–2 µs) | ckdet | 0.924 / 1.660 / 0.586, 0.926 / 1.665 / 0.588 µs |
| ckdet_running_max_v (≤ 0.1 V) | ckdet | 0.26 / 0.09 / 0.31 mV |
| ckdet_release_ns (≤ 100 ns) | ckdet | 1.99 / 3.00 / 1.49 ns |
| ckdet_ipd_na (≤ 20 nA) | ckdet | 0.027 / 0.021 / 0.141 nA |
| ckdet_irun_ua (≤ 1 µA) | ckdet | 0.533 / 0.374 / 0.733 µA |
| seq_ov_skip: pulses skipped for ten periods of OV (10) | seq_ov | 10 / 10 / 10 |
| seq_ov_no_runt: pulses beside the skip (≥ 20 ns) | seq_ov | 24.60 / 24.24 / 24.72 ns |
| ssdone_us, ssdone_cycles; pdi_fall_ns | seq_tran | 12.874 µs, 258; 73.9 ns (tt) |

The drop-in kp_seq_rtl against the transistors on one deck at tt (runs/seq_rtl, `make
seq-rtl-compare`): SSDONE 12.874 µs on both, ten pulses skipped on both, CKPUMP's width 24.95 ns
against 24.64 ns; the run took 18 s against 477 s for the transistors (one thread each, on a
shared machine).

The schematic column of `top` and `top_pd` was run before nx's preset switch (XMSX in kp_ea) was
made an lvt 4/0.35 device (design review B2); that change speeds C_f's preset in power-down, so it
moved the second wake-up (`top_pd`) and, through leakage at fast_hot, the first wake-up's entry
into the 1% band there (3.7 µs before, 7.5 µs after, with its overshoot 1.0% → 1.2%). It touched
no device of the amplifier's signal path, yet moved the offset σ of the same 40 seeds from 0.814
to 0.669 mV: the extracted netlist's device order changed, and with it the draw that each device
takes from the fixed seeds (an inference, not a run: 40 samples scatter by about ±11%).

## Two commands

```
make main    # set up, build, and run the whole circuit at the typical corner (bench `top`)
make test    # set up, build, and pass the project's tests
```

Both install the Python packages the project imports (requirements.txt) and build from source:
the gm/ID tables (`make tables`), the sequencer's gate netlist (`make seq`), its RTL compiled for d_cosim (`make seq-rtl`,
build/seq/, never committed) and the core's GDS
(`make layout`, build/layout/kp_core.gds, never committed). CI (`.ci/run`) does the same from an
empty HOME, then runs `signoff run` whole on each configuration in signoff/ and prints every
bench's time (on 8 cores, a clean clone of commit 00b1f7c with nothing beside it: 1560 s in all;
the longest runs `top` at 800 s and `top_pd` at 781 s, `agree` 370–392 s a corner; a clean clone
of commit 111532c, whose model code was tidied with its figures unchanged: 1415 s, every figure
the same to the last digit, `agree` 329–354 s a corner). Recorded runs outside CI: `make crossings` (the specification's range crossings,
doc/crossings.md) and `make review-runs` (the design review's supply-ramp and light-load runs,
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
| spice/ | one block a file: kp_bias, kp_ea (op-amp kp_oa and its network), kp_div, kp_ovc (over-voltage comparator), kp_core, kp_ss, kp_pass, kp_clkdrv, kp_pump, kp_ckdet (clock-loss timer), kp_seq (generated), kp_seq_rtl (the sequencer's RTL through d_cosim, a drop-in for whole-circuit benches), top kragen_pump |
| layout/ | the core's layout script (kp_core.py, with mos.py, res.py, mim.py, geom.py, layers.py) and its plot (plot.py) |
| rtl/, logic/ | kp_seq in SystemVerilog; Yosys script, gate netlist (generated), `make seq`; logic/tb/ its self-checking Icarus bench and reference model, logic/flow/ its stock OpenROAD flow (config, SDC, report reader), logic/cosim/ the wrapper that `make seq-rtl` compiles for kp_seq_rtl |
| model/ | the VOUT model (vout.py: equations; blocks.py: its block runs; bench.py: benches `model` and `agree`; decks/: the agreement's whole-circuit deck) and the amplifier model (ea_model.py, the dual single-Miller equations) |
| sizing/ | gm/ID sweep and its tables (generated) |
| benches/ | plain ngspice decks, one per bench; benches/post/ the measurement code of `top` and `top_pd` |
| signoff/ | the sign-off configurations, the locked limits, the pending list |
| runs/ | the recorded runs outside CI: crossings and the design review's runs |
| scripts/ | gate netlist to SPICE, bench times, the datasheet's plots |
| tests/ | tests of the measurement code, the models, the logic bench's and flow's readers, the plots, the gm/ID sweep and the netlist writer (inputs in tests/cases/); the planted faults (tests/faults/) |
| doc/ | datasheet, design review table, failures log, crossings record, plots |
