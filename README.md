# kragen-pump

kragen-pump is a regulated 3.3 V charge-pump hard macro with power-down, on SKY130, for the RF
front end of a low-power radio: from the 1.8 V core supply (1.62–1.98 V) it makes 3.30 V at 50 µA
to bias an antenna switch between bursts. A linear loop sets the supply rail (about 1.2 V) of a ×3
cross-coupled pump; the error amplifier is a three-stage op-amp with dual single-Miller
compensation and resistive loads whose bias tracks them, inside a matched difference type-II
network. While PD is high VOUT is pulled to ground, the bias is cut and the clock is gated.

Every block is a hand-written ngspice subcircuit on the kit's devices (spice/), sized from gm/ID
tables that `sizing/gmid.py` sweeps from the kit; the sequencer is synthesisable SystemVerilog
(rtl/kp_seq.sv) that Yosys maps to sky130_fd_sc_hd cells, simulated as the cells' transistors.

## Block diagram

```
 VDD ──┬───────────────────────────────────────────────┬────────── (every block)
       │                                          kp_pass: PD header (pfet hvt)
 REF ─ kp_ss: R_ss ∥ S_ss, C_ss ─ REFSS ─ Z_m ─ R_in ─ INM ┐  │
                                      Z_f = R_f + C_f to OUT ┤(−)  pass pfet_01v8_lvt
                                                            │ op-amp ─ GATE ─┤
 VOUT ─ kp_div 8R/3R (C 3:8) ─ FB ─ R_in' ─────────── INP ┤(+)            └─ RAIL ─ C_rail
                                      Z_f' = R_f + C_f to VSS                   │
        kp_core = kp_bias + kp_ea (op-amp and network) + kp_div      kp_clkdrv on RAIL: P1 P1B P2 P2B
                                                                                │
 VOUT ◄────────────────── kp_pump: two cross-coupled stages (g5v0d10v5), VOUT ≈ 3·RAIL − I·R_out
 CLK ─ kp_seq: NOR with PD, reset synchroniser, soft-start counter ─ CKPUMP, SSDONE (closes S_ss)
 PD ─ bias cut, header off, RAIL and VOUT pulled down, C_ss discharged, integrator preset, kp_seq reset
```

Pins: VDD, VSS, REF (0.900 V, no DC current), CLK (20 MHz, 0/VDD), PD (high: off), VOUT (3.30 V;
100 pF and 50 µA external). The datasheet (docs/datasheet.md) gives the pins, the power-down and
wake-up sequence and the figures.

## Results

Every figure below is **schematic** (ngspice 45 on the kit's models, junction areas on every
MOSFET, estimated wire loads, the sequencer as its kit-cell transistors; no layout is drawn yet)
and comes from one run: `signoff run signoff/kragen_pump.toml` on the circuit of commit 49cf58e
(each bench at the corners its row names; `signoff sim signoff/kragen_pump.toml BENCH --corner C`
runs one of them alone). The verdict of that run is SIGNOFF OPEN: every transistor row below is
met, and what is open is the model, the amplifier model, the logic bench and flow
(signoff/pending).

| row (limit) | bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function_tt: VOUT at typical (3.267–3.333 V) | top | 3.3023 V | | |
| vout (3.267–3.333 V) | top | 3.3023 V | 3.3010 V | 3.3029 V |
| ripple (≤ 20 mV p-p) | top | 1.67 mV | 2.11 mV | 1.61 mV |
| supply_current (≤ 1 mA, tt) | top | 0.294 mA | | |
| pd_current (≤ 1 µA, fast_hot) | pd | | | 0.503 µA |
| wakeup (≤ 20 µs) and wakeup_stretch (≤ 10 µs) | top | 5.25 µs | 8.10 µs | 8.05 µs |
| wake_overshoot (≤ 3%) | top | 0.25% | 0.06% | 1.52% |
| ref_step: 9 mV REF step overshoot (≤ 15%) | top | 1.87% | 2.77% | 3.00% |
| ea_phase_margin (≥ 45°) | ea_ac | 59.1° | 63.4° | 56.2° |
| offset: σ of 40 mismatch samples (≤ 1.5 mV) | offset | 0.867 mV | | |
| pd_pulldown: VOUT < 0.1 V after PD rises from regulation (≤ 2 µs) | top | 0.54 µs | 0.69 µs | 0.47 µs |
| rewake: second wake-up (≤ 20 µs) | top | 4.50 µs | 10.05 µs | 8.00 µs |
| rewake_overshoot (≤ 3%) | top | 0.50% | 1.67% | 1.62% |
| ref_step_settle: to 10% of the step (≤ 10 µs) | top | 1.65 µs | 1.30 µs | 1.65 µs |
| div_phase: FB against VOUT at 1 MHz (±3°) | net_ac | −1.47° | −1.22° | −1.85° |
| pump_rail: rail for 3.30 V at 53 µA (≤ 1.3 V) | pump_rout | 1.193 V | 1.240 V | 1.185 V |
| pump_reverse: reverse charge (≤ 5%) | pump_reverse | 1.11% | 0.53% | 3.37% |
| pair_offset: first-stage pair σ, 200 samples (0.692–0.936 mV) | pair_offset | 0.910 mV | | |

Not measured yet (signoff/pending): the VOUT model's error statistics (model_accuracy and its
1% stretch row), the model against the transistors (model_agreement), the output-noise estimate,
the amplifier model (ea_model_pm, ea_model_gbw), the logic bench and the logic's flow. The rows
that name the extracted core (offset, ref_step) are judged on the schematic until the core is
drawn.

## Two commands

```
make main    # set up, build, and run the whole circuit at the typical corner (bench `top`)
make test    # set up, build, and pass the project's tests
```

Both install the Python packages the project imports (requirements.txt) and build the generated
files from source: the gm/ID tables (`make tables`) and the sequencer's gate netlist (`make seq`).
CI (`.ci/run`) does the same from an empty HOME, then runs `signoff run` whole on each
configuration in signoff/ and prints every bench's time.

## Tools the project needs

ngspice 45, Yosys (with read_slang), Icarus, Python 3 with the packages in requirements.txt, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command: `signoff run
signoff/kragen_pump.toml` runs every bench at the specification's corners and judges each figure
against the locked rows (signoff/kragen_pump.limits.toml, included unchanged by
signoff/kragen_pump.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints: the
rows not met yet with their best figure, and the parts not built yet.

## Layout of the project

| path | what |
|---|---|
| spice/ | one block a file: kp_bias, kp_ea (op-amp kp_oa and its network), kp_div, kp_core, kp_ss, kp_pass, kp_clkdrv, kp_pump, kp_seq (generated), top kragen_pump |
| rtl/, logic/ | kp_seq in SystemVerilog; Yosys script, gate netlist (generated), `make seq` |
| sizing/ | gm/ID sweep and its tables (generated) |
| benches/ | plain ngspice decks, one per bench; benches/post/ the measurement code of `top` |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| scripts/ | gate netlist to SPICE, bench times |
| tests/ | tests of the measurement code, the gm/ID sweep and the netlist writer; inputs in tests/cases/ |
| docs/ | datasheet, review table (docs/review.md), design failures (docs/failures.md) |
| doc/ | design-review cases that held for the plan |
