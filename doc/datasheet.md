# kragen-pump datasheet

Regulated 3.3 V charge-pump hard macro with power-down, SKY130 (sky130A), for biasing an RF
antenna switch from a 1.8 V supply. Every figure names its run and says whether the core
(bias, error amplifier with its network, divider) was **extracted** from its drawn layout or
simulated from its **schematic**; the rest of the macro (soft start, pass device, clock driver,
pump, sequencer) is schematic in every run, with estimated wire loads, junction areas on every
MOSFET, and the sequencer as its kit cells' transistors. Simulator: ngspice 45 on the kit's
models. No figure here comes from a model: the VOUT model and the amplifier model are not built
yet.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62–1.98 V | the only supply; the pump rail (about 1.2 V) is internal |
| VSS | ground | 0 V | one substrate ground |
| REF | input | 0.900 V | from a buffered reference; draws no DC current (only the charge of C_ss and the integrator preset, while they move) |
| CLK | input | 0/VDD, 20 MHz | square; blocked by a NOR with PD before any other gate |
| PD | input | 0/VDD | high: off, VOUT pulled to ground. Must be high while VDD ramps up; each power-down at least 1 µs |
| VOUT | output | 3.30 V | for 100 pF and 50 µA external load; the wake-up figures hold for loads of 5–50 µA (below) |

VOUT = REF · 11/3 in regulation: the divider's 3/11 sets it, untrimmed.

## Operating conditions

VDD 1.62–1.98 V, −40 to 85 °C, the three corners of the specification: tt (1.8 V, 27 °C),
slow_cold (ss, 1.62 V, −40 °C, high resistors and capacitors), fast_hot (ff, 1.98 V, 85 °C, low).
Crossings of these ranges (fast and slow devices at low and high supply and both temperatures)
are recorded in the crossings record (doc/crossings.md).

Supply ramp: PD must be held high while VDD rises (run `ramp_pd`, below). With PD low through the
ramp the integrator and the sequencer start from whatever the ramp leaves, and VOUT overshoots
far (run `ramp_nopd`, below).

## Power-down and wake-up

| event | what happens | time (tt / slow_cold / fast_hot) | run |
|---|---|---|---|
| PD rises | bias branch opens (every amplifier tail follows); the pass device's header opens and the amplifier's output holds the pass gate at VDD; RAIL and VOUT are pulled to ground; C_ss is discharged; the integrator is preset (INM and INP tied to REF, ny to VSS, nx to the gate voltage of a 1/280 replica of the pass device); the sequencer is held in reset and CLK stops at its first gate | VOUT below 0.1 V after 0.54 / 0.69 / 0.47 µs (load removed) | `top_pd`, extracted |
| PD high | no node toggles | supply current 0.503 µA at fast_hot (limit 1 µA) | `pd`, extracted |
| PD falls | bias settles within 1 µs; the reset synchroniser releases the pump clock two clock edges later | first CKPUMP edge 124 ns after PD | `seq_tran` at tt, schematic, commit 49cf58e |
| soft start | REFSS ramps through R_ss (40 kΩ) on C_ss (9.8 pF) | τ 0.38 / 0.45 / 0.31 µs | `ss_tran`, schematic core, commit 49cf58e |
| VOUT within 1% | | 6.15 / 9.1 / 7.5 µs after PD falls | `top`, extracted |
| SSDONE | after 2 + 2^8 clock periods S_ss closes across R_ss | 12.876 µs after PD falls (20 MHz) | `top`, extracted |

The minimum power-down is 1 µs. A power-down that short leaves the integrator's preset partly
undone (at slow_cold C_f moves 54 mV of the 129 mV towards its preset in 1 µs: `top_pd` prints
vcf_reg_v −0.019 V and vcf2_release_v −0.072 V against −0.147 V after a full preset), and the
wake-up after it overshoots more than the first at tt and fast_hot: 1.12 / 0.66 / 2.42% (limit 3%).
PD must also be high while VDD ramps up; the macro then comes up as from any power-down (`ramp_pd`,
below).

## Figures

From `signoff run signoff/kragen_pump.toml` on commit 0a23bd3 (CI's run, `.ci/run` on a clean clone), with the bench
conventions of the specification (VDD through 1 Ω and 2 nH, REF through 1 kΩ, CLK and PD through
100 Ω with 1 ns edges, 100 pF and a 50 µA load that collapses below 0.2 V). "extracted": the core
as drawn; "schematic": the core's blocks alone from their schematic.

| figure | limit | tt | slow_cold | fast_hot | bench, netlist |
|---|---|---|---|---|---|
| VOUT, cycle-averaged, 15–19 µs | 3.267–3.333 V | 3.3046 V | 3.3009 V | 3.3042 V | top, extracted |
| ripple, peak to peak | ≤ 20 mV | 2.56 mV | 1.61 mV | 2.40 mV | top, extracted |
| supply current, 50 µA load | ≤ 1 mA (tt) | 0.291 mA | | | top, extracted |
| supply current, PD high | ≤ 1 µA (fast_hot) | | | 0.503 µA | pd, extracted |
| wake-up, PD falling to VOUT within 1% | ≤ 20 µs (stretch 10) | 6.15 µs | 9.1 µs | 7.5 µs | top, extracted |
| wake-up overshoot, cycle-averaged | ≤ 3% | 0.04% | 0.01% | 1.20% | top, extracted |
| REF step 0.900 → 0.909 V: overshoot | ≤ 15% | 1.40% | 2.18% | 1.22% | top, extracted |
| REF step: settling to 10% of the step | ≤ 10 µs | 1.6 µs | 1.3 µs | 1.75 µs | top, extracted |
| power-down from regulation (1 µs, no load): VOUT below 0.1 V | ≤ 2 µs | 0.54 µs | 0.69 µs | 0.47 µs | top_pd, extracted |
| wake-up after it | ≤ 20 µs | 7.85 µs | 4.55 µs | 8.55 µs | top_pd, extracted |
| overshoot of that wake-up | ≤ 3% | 1.12% | 0.66% | 2.42% | top_pd, extracted |
| pass gate in regulation | | 1.282 V | 0.878 V | 1.650 V | top, extracted |
| pump rail in regulation | | 1.191 V | 1.238 V | 1.182 V | top, extracted |
| pass device V_SD in regulation | | 0.603 V | 0.374 V | 0.792 V | top, extracted |
| divider phase, FB against VOUT at 1 MHz | ±3° | −1.39° | −1.18° | −1.71° | net_ac, extracted |
| amplifier phase margin, unity gain, loaded, at the regulating gate level | ≥ 45° | 59.8° | 62.6° | 57.2° | ea_ac, schematic op-amp with its extracted wiring |
| amplifier gain-bandwidth | | 2.56 MHz | 2.00 MHz | 3.10 MHz | ea_ac, same |
| amplifier input offset σ, 40 samples | ≤ 1.5 mV | 0.669 mV | 0.667 mV | 0.674 mV | offset, extracted |
| divider ratio error σ, 40 samples | ≤ 0.1% (budget) | 0.093% | 0.093% | 0.093% | div_ratio, schematic |
| pump rail for 3.30 V at 53 µA | ≤ 1.3 V | 1.193 V | 1.240 V | 1.185 V | pump_rout, schematic |

The offset rows sample the kit's mismatch with fixed seeds, 40 runs (the 40 first seeds at each
corner). The model's VOUT error statistics and its output-noise estimate are not given: the
model is not built yet.

## Supply ramp and light loads (recorded runs)

From `make review-runs` (runs/review.sh) on the same circuit, extracted core, outside CI:

| run | what | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `ramp_pd` | VDD 0 → VDD in 5 µs, PD high through it, PD falls at 8 µs: VOUT before release | 0.6 mV | 0.5 mV | 0.7 mV |
| | then VOUT within 1% of its final value, after PD falls | 5.78 µs | 6.60 µs | 3.33 µs |
| | highest VOUT after PD falls, over its final value (raw VOUT) | 0.15% | 0.04% | 1.51% |
| `ramp_nopd` | the same ramp with PD low throughout (forbidden): highest VOUT; VOUT at 22–24 µs | 5.15 V; 3.346 V | not run | not run |
| `top`, load 20 µA | wake-up; overshoot over VOUT regulated at that load | 9.65 µs; 1.40% | 6.05 µs; 0.21% | not run |
| `top`, load 5 µA | the same | 11.85 µs; 2.95% | 10.55 µs; 1.27% | not run |
| `top`, no load | the same | 12.45 µs; 3.61% (over 3%) | 11.9 µs; 1.78% | not run |

Commands: `signoff sim runs/review.toml ramp_pd --corner tt,slow_cold,fast_hot`, `signoff sim
runs/review.toml ramp_nopd --corner tt`, `signoff sim runs/review.toml top --corner
tt,slow_cold --at iload=0,5e-6,20e-6` (the light-load runs on the circuit of commit 50c1d1b, whose first
wake-up is the same as this circuit's: it starts from the power-down operating point, which the
later change of the preset switch does not move).

## Known behaviour outside the rows

- Light loads: the pump only sources current, so a wake-up overshoot at a light load is taken
  back only by the load and the divider's 3 µA. The wake-up figures hold for loads of 5–50 µA at
  tt and slow_cold (recorded runs above; 2.95% at 5 µA at tt, little margin); with no load the
  overshoot at tt is 3.61%. Light loads were not run at fast_hot.
- The last few mV of the wake-up settle only when SSDONE bypasses R_ss at 12.9 µs: until then the
  network's common-mode current, which relaxes over several µs after the release, flows through
  R_ss on the REF side only and holds REFSS 1–4 mV low (`top`'s waveforms in the sign-off run of
  commit 50c1d1b: REFSS − REF −2.8 / −4.2 / −1.7 mV at 8 µs, −1.4 / −2.2 / −0.8 mV just before
  SSDONE). VOUT is within 1% long
  before; at slow_cold it steps up by about 7 mV at SSDONE.
- The extracted MIM capacitors carry about 4% more than their drawn value (Magic adds the top
  plate's overlap of the bottom plate), in every capacitor alike, so the ratios hold.

## Curves

From the `top` bench of the sign-off run above, extracted core (generated by
scripts/plot_top.py from the run's waveforms): VOUT raw and cycle-averaged, VOUT against the
±1% band, and the pump rail, the pass gate and the soft-started reference REFSS. PD falls at
1 µs, SSDONE rises at 13.9 µs, REF steps by 9 mV at 19 µs.

![top bench at tt](plots/top_tt.png)

![top bench at slow_cold](plots/top_slow_cold.png)

The drawn core (generated by layout/plot.py from build/layout/kp_core.gds, 311.6 × 267.1 µm): from
the left, the divider's and C_m's capacitors under the integrator's C_f and C_f', the divider,
network and replica resistor strips, then the op-amp's column: Miller capacitors, loads,
transistors, switches.

![kp_core layout](kp_core_layout.png)
