# kragen-pump datasheet

Regulated 3.3 V charge-pump hard macro with power-down, SKY130 (sky130A), for biasing an RF
antenna switch from a 1.8 V supply. First cut: every figure below is **schematic** (ngspice 45 on
the kit's models, junction areas on every MOSFET, estimated wire loads, the sequencer as its
kit-cell transistors) and names its run, `signoff sim signoff/kragen_pump.toml BENCH --corner C`.
Nothing here is extracted: the core is not drawn yet.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62–1.98 V | the only supply; the pump rail (about 1.2 V) is internal |
| VSS | ground | 0 V | one substrate ground |
| REF | input | 0.900 V | from a buffered reference; draws no DC current (only the charge of C_ss and the integrator preset, while they move) |
| CLK | input | 0/VDD, 20 MHz | square; blocked by a NOR with PD before any other gate |
| PD | input | 0/VDD | high: off, VOUT pulled to ground |
| VOUT | output | 3.30 V | for 100 pF and 50 µA external load |

VOUT = REF · 11/3 in regulation: the divider's 3/11 sets it, untrimmed.

## Operating conditions

VDD 1.62–1.98 V, −40 to 85 °C, the three corners of the specification: tt (1.8 V, 27 °C),
slow_cold (ss, 1.62 V, −40 °C, high resistors and capacitors), fast_hot (ff, 1.98 V, 85 °C, low).

## Power-down and wake-up

PD high (asynchronous): the bias branch opens (every amplifier tail follows), the pass device's
header opens and the amplifier's output holds the pass gate at VDD; RAIL and VOUT are pulled to
ground (VOUT by a 20/1 µm g5v0d10v5 nfet in kp_pump); C_ss is discharged; the integrator is preset
(INM and INP tied to REF, ny to VSS and nx to the gate voltage of a small replica of the pass
device, so that C_f' holds its regulating voltage and the amplifier's output starts 125–170 mV
above the regulating pass gate, on the pass-off side); the sequencer is held in reset and CLK stops at its first gate, so no node toggles.

PD falling: the bias settles within 1 µs; the sequencer's reset synchroniser releases the pump
clock two clock edges later (seq_tran at tt: first CKPUMP edge 124 ns after PD falls); REFSS
ramps through R_ss (40 kΩ) on C_ss (9.8 pF), τ 0.38 / 0.45 / 0.31 µs at tt / slow_cold /
fast_hot loaded by kp_core (`ss_tran`); after 2 + 2^8 clock
periods (12.9 µs at 20 MHz, seq_tran at tt) SSDONE closes S_ss across R_ss. R_ss carries no DC
current, so VOUT's final value is the same before and after.

PD rising from regulation: VOUT is pulled below 0.1 V (row `pd_pulldown`), and a later wake-up
starts from that state (rows `rewake`, `rewake_overshoot`).

## Figures

From `signoff run signoff/kragen_pump.toml` on the circuit of commit 49cf58e, schematic, the
bench conventions of the specification (VDD through 1 Ω and 2 nH, REF through 1 kΩ, CLK and PD
through 100 Ω with 1 ns edges, 100 pF and a 50 µA load that collapses below 0.2 V).

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| VOUT, cycle-averaged, 18–22 µs | 3.267–3.333 V | 3.3023 V | 3.3010 V | 3.3029 V | top |
| ripple, peak to peak | ≤ 20 mV | 1.67 mV | 2.11 mV | 1.61 mV | top |
| supply current, 50 µA load | ≤ 1 mA (tt) | 0.294 mA | | | top |
| supply current, PD high | ≤ 1 µA (fast_hot) | | | 0.503 µA | pd |
| wake-up, PD falling to VOUT within 1% | ≤ 20 µs (stretch 10) | 5.25 µs | 8.10 µs | 8.05 µs | top |
| wake-up overshoot, cycle-averaged | ≤ 3% | 0.25% | 0.06% | 1.52% | top |
| REF step 0.900 → 0.909 V: overshoot | ≤ 15% | 1.87% | 2.77% | 3.00% | top |
| REF step: settling to 10% of the step | ≤ 10 µs | 1.65 µs | 1.30 µs | 1.65 µs | top |
| PD rising from regulation (no load): VOUT below 0.1 V | ≤ 2 µs | 0.54 µs | 0.69 µs | 0.47 µs | top |
| second wake-up, 3 µs after that | ≤ 20 µs | 4.50 µs | 10.05 µs | 8.00 µs | top |
| second wake-up overshoot | ≤ 3% | 0.50% | 1.67% | 1.62% | top |
| pass gate in regulation | | 1.281 V | 0.878 V | 1.650 V | top |
| pump rail in regulation | | 1.190 V | 1.238 V | 1.181 V | top |
| pass device V_SD in regulation | | 0.604 V | 0.374 V | 0.792 V | top |
| amplifier phase margin, unity gain, loaded | ≥ 45° | 59.1° | 63.4° | 56.2° | ea_ac |
| amplifier input offset σ, 40 samples | ≤ 1.5 mV (tt) | 0.867 mV | | | offset |

What is not given here: the model's VOUT error statistics and output-noise estimate (the model
is not built yet), and any figure of a drawn or extracted layout (none is drawn yet).

Known behaviour outside the rows: with no load at all during a wake-up the pump cannot take an
overshoot back (it only sources current), and the loop leaves 0.15–0.2 V of error before its
integrator closes the pass further; a `top` run with the load removed through the second
wake-up (an earlier variant of this circuit: docs/failures.md, "Wake-up with the load removed")
rose to 3.49 V at tt and 3.55 V at slow_cold and came down at the divider's 3 µA. The preset
also settles with the replica's own time constant, microseconds at slow_cold: the figures of the
second wake-up are for a 3 µs power-down.

## Curves

Both from the `top` bench of the same run, schematic (generated by scripts/plot_top.py from
the run's waveforms): VOUT raw and cycle-averaged, VOUT against the ±1% band, and the pump rail,
the pass gate and the soft-started reference REFSS. PD falls at 1 µs, REF steps by 9 mV at 22 µs,
PD is high from 30 to 33 µs with the load removed, and the load returns with the second wake-up.

![top bench at tt](plots/top_tt.png)

![top bench at slow_cold](plots/top_slow_cold.png)
