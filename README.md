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

RESULTS_TABLE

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
