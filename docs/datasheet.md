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
(nx and ny tied to REF, so that C_f' holds its regulating voltage and C_f sits on the pass-off
side); the sequencer is held in reset and CLK stops at its first gate, so no node toggles.

PD falling: the bias settles within 1 µs; the sequencer's reset synchroniser releases the pump
clock two clock edges later (seq_tran at tt: first CKPUMP edge 124 ns after PD falls); REFSS
ramps through R_ss (40 kΩ) on C_ss (9.8 pF), τ 0.41 µs at tt (ss_tran); after 2 + 2^8 clock
periods (12.9 µs at 20 MHz, seq_tran at tt) SSDONE closes S_ss across R_ss. R_ss carries no DC
current, so VOUT's final value is the same before and after.

PD rising from regulation: VOUT is pulled below 0.1 V (row `pd_pulldown`), and a later wake-up
starts from that state (rows `rewake`, `rewake_overshoot`).

## Figures

DATASHEET_TABLE

## Curves

DATASHEET_PLOTS
