# kragen-pump datasheet

Regulated 3.3 V charge-pump hard macro with power-down, SKY130 (sky130A), for biasing an RF
antenna switch from a 1.8 V supply. Every figure names its run and says whether the core
(bias, error amplifier with its network, divider) was **extracted** from its drawn layout or
simulated from its **schematic**; the rest of the macro (soft start, pass device, clock driver,
pump, sequencer) is schematic in every run, with estimated wire loads, junction areas on every
MOSFET, and the sequencer as its kit cells' transistors. Simulator: ngspice 45 on the kit's
models. Figures labelled **model** come from the Python models (model/: the VOUT model and the
amplifier model), whose parameters are block runs of the same circuits at the same corner.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62–1.98 V | the only supply; the pump rail (about 1.2 V) is internal |
| VSS | ground | 0 V | one substrate ground |
| REF | input | 0.900 V | from a buffered reference; draws no DC current (only the charge of C_ss, the integrator preset and the REF watch's gate, while they move). May rise after PD falls: kp_ckdet's REF watch holds the macro in power-down until REF passes 0.65–0.72 V (`ckdet`, schematic), and after a late REF for a further 0.49–1.19 µs, so that the presets take REF's value; the soft start then ends only once REFSS has reached REF. With REF rising over the microsecond after PD falls (50 µA) VOUT peaks at 3.297 / 3.280 / 3.306 V and is 3.296 / 3.276 / 3.305 V 20 µs after PD falls (`ref_late`, extracted; before these: 3.98 V at slow_cold). On an unpowered macro (VDD off) a live REF lifts VDD through p+ diffusions in VDD's n-well: 0.30 V at tt and 0.43 V at fast_hot with 1 MΩ on VDD, 2.3–2.75 µA from REF (`unpowered`, on the circuit of commit 6c1e11d) |
| CLK | input | 0/VDD, 20 MHz | square; blocked by a NOR with PD before any other gate; it reaches gates only, so a live CLK on an unpowered macro draws no DC current (`unpowered`). The macro starts only on the clock (two clock edges after PD falls); CLK stuck low or high for about 1 µs (0.6–1.7 µs over the corners) with PD low returns the macro to its power-down state, and it starts again, soft start and all, when CLK comes back |
| PD | input | 0/VDD | high: off, VOUT pulled to ground. Must be high while VDD ramps up; each power-down at least 1 µs (after a supply ramp, the 1 µs counts from VDD reaching 1.62 V) |
| VOUT | output | 3.30 V | for 100 pF and 50 µA external load; the wake-up figures hold for loads of 5–50 µA (below) |

VOUT = REF · 11/3 in regulation: the divider's 3/11 sets it, untrimmed.

## Operating conditions

VDD 1.62–1.98 V, −40 to 85 °C, the three corners of the specification: tt (1.8 V, 27 °C),
slow_cold (ss, 1.62 V, −40 °C, high resistors and capacitors), fast_hot (ff, 1.98 V, 85 °C, low).
Crossings of these ranges (fast and slow devices at low and high supply and both temperatures)
are recorded in the crossings record (doc/crossings.md).
VOUT's figures hold for a steady VDD; no supply-step or supply-rejection figure is given.

Supply ramp: PD must be held high while VDD rises (run `ramp_pd`, below). With PD low through the
ramp the integrator and the sequencer start from whatever the ramp leaves, and VOUT overshoots
far (run `ramp_nopd`, below).

Power-up sequence, as the runs support it:
1. VDD ramps with PD high, and PD stays high for at least 1 µs after VDD has reached 1.62 V
   (`ramp_short`: VDD's source 0 → 1.62 V in 100 ns, PD falling 1 µs after VDD arrived, at
   slow_cold: VOUT within 1% 13.45 µs after PD falls, overshoot 0.02%, extracted; the
   rows hold it at slow_cold, where the preset is slowest). The wake-up after a fast ramp is about
   4 µs slower at slow_cold than after a power-down from regulation (9.4 µs, `top_pd`): kp_ss's pedestal capacitor is
   only charged to about 0.79 V of REF 1 µs after the ramp there (failures log, "kp_ss: the
   pedestal after a supply ramp"). The slower `ramp_pd` (5 µs ramp, PD falling 3 µs after it, on
   the circuit before the bounded design) gave VOUT below 1 mV until PD fell.
2. REF at 0.900 V while PD is still high, or rising after PD falls: the REF watch waits for it
   (`ref_late` in the pin table).
3. PD falls. CLK may already run or start later: nothing moves until its first edges (`events`,
   CLK 4 µs late: overshoot 0.01 / 0.05 / 0.41%, VOUT within 1% 6.80 / 14.45 / 4.15 µs after the
   first edge at 50 µA; at slow_cold still settling then, 0.11%/µs).
4. VOUT within 1% 6.75 / 10.5 / 4.1 µs after PD falls at 50 µA (`top`); SSDONE after 2 + 2^8
   clock periods.
A live REF or CLK on an unpowered macro: see the pin table (`unpowered`).

## Power-down and wake-up

| event | what happens | time (tt / slow_cold / fast_hot) | run |
|---|---|---|---|
| PD rises | bias branch opens (every amplifier tail follows); the pass device's header opens and the amplifier's output holds the pass gate at VDD; RAIL, the pump's MID and VOUT are pulled to ground (MID below 0.1 V in 0.15 / 0.17 / 0.12 µs, `pump_reverse`, schematic); C_ss is discharged; the integrator is preset (INM and INP tied to REF, ny to VSS, nx to the gate voltage of a 1/280 replica of the pass device, driven for its first 0.82–0.84 µs by a 64-unit copy of it: C_f within 9.0 mV of its settled preset 1 µs after PD rises, `preset`, extracted); the sequencer is held in reset and CLK stops at its first gate | VOUT below 0.1 V after 0.53 / 0.68 / 0.45 µs (load removed) | `top_pd`, extracted |
| PD high | no node toggles | supply current 0.501 µA at fast_hot (limit 1 µA) | `pd`, extracted |
| PD falls | nothing moves until the clock and REF: kp_ckdet's LOST (high in power-down) falls 12.0 / 11.9 / 13.1 ns after PD with REF valid (`ckdet`, schematic); the reset synchroniser then takes two clock edges, PDI, the internal power-down that every analog block follows, falls, and the pump clock starts | PDI falls 73.9 ns after PD at tt | `seq_tran`, kp_seq's transistors |
| soft start | REFSS jumps to a pedestal of 3/4 REF (part of C_ss, charged to REF in power-down, shared with the rest), then ramps linearly to REF: a two-stage follower of REF charges C_ss (19.6 pF) at a limited current I_U/C_ss with I_U = (VDD − V_GS)/R_B; it ends on SSDONE once a comparator sees REFSS within about 20 mV of REF. Until SSDONE, OV high also unwinds the integrator (about 0.6 µA out of INM) | pedestal 0.655 / 0.655 / 0.670 V; slope 0.115 / 0.070 / 0.202 V/µs; REFSS within 1% of REF 2.5 / 4.3 / 1.5 µs after release | `ss_tran`, schematic, kp_core loading REFSS |
| VOUT within 1% | | 6.75 / 10.5 / 4.1 µs after PD falls (50 µA) | `top`, extracted |
| SSDONE | after 2 + 2^8 clock periods S_ss closes REF to REFSS and the follower and its bias turn off; REFSS steps up by the follower's residual error, 1.9 / 3.2 / 1.5 mV (`ss_tran`, schematic) | 12.876 µs after PD falls (20 MHz) | `top`, extracted |
| VOUT over its band | kp_ovc (in the core) raises OV when its own tap FBS of VOUT passes REFSS by 1.86 / 1.58 / 1.97% (falls 1.22 / 1.09 / 0.99% lower); kp_seq takes it on a clk_n edge, skips pump clock pulses while it is high and raises HOLD, which turns the pass device's header off, so the rail is not charged while the pump is stopped | delay 38 / 44 / 34 ns to OV; HOLD 48–49 ns ahead of the first skipped pulse | `ovc` (schematic), `seq_ov` (kp_seq's transistors) |
| CLK lost with PD low | kp_ckdet raises LOST after 0.92 / 1.66 / 0.59 µs (stuck low; the same stuck high), and while REF is under its watch's trip; LOST clears kp_seq as PD does, so PDI rises and the macro is in its power-down state; the first clock edge clears LOST and the macro starts again | a 3 µs stop: VOUT's peak 3.305 / 3.300 / 3.319 V, back within 1% 6.80 / 10.8 / 4.10 µs after the clock returns | `ckdet` (schematic), `events` (extracted, the sequencer as RTL) |

PD is asynchronous to CLK. The figures above release PD while CLK is high; if PD falls while CLK
is low, clk_n rises as the reset lets go, and whether the synchroniser's first flop takes that
edge is a race: both outcomes are correct, and the pump clock and SSDONE then come one clock
period (50 ns) earlier or on time (bench `logic`, which accepts either and checks the rest).

The minimum power-down is 1 µs; after a supply ramp it counts from VDD reaching 1.62 V. The
preset's boost completes the integrator's preset within it, from any state that run or a ramp
leaves: C_f within 9.0 mV of its settled preset 1 µs after PD rises from run with the
amplifier wound to its floor, or 1 µs after a 100 ns ramp (`preset`, extracted, every corner).
The wake-up after a 1 µs power-down from regulation: 6.75 / 9.4 / 4.0 µs, overshoot 0.13 / 0.38 / 0.52%
(`top_pd`, 50 µA); at ss, 1.62 V, −40 °C, passives low 6.25 µs and 1.09%
(`rewake`, signoff/kragen_pump_crossing.toml).

## Figures

From `.ci/run` on a clean clone of commit 1f83b48 (`signoff run signoff/kragen_pump.toml`; not
signed off: the rows on signoff/pending are missed, README), with the bench conventions of the
specification (VDD through 1 Ω and 2 nH, REF through 1 kΩ, CLK and PD through 100 Ω with 1 ns
edges, 100 pF and a 50 µA load that collapses below 0.2 V). "extracted": the core as drawn, inside
the whole circuit; "schematic": the blocks alone from their schematic; "model": the Python models.
In `top` the sequencer is its kit cells' transistors at tt and its RTL through d_cosim at
slow_cold and fast_hot; in `top_pd`, `agree`, `events`, `wake` and `ref_late` it is its RTL.

| figure | limit | tt | slow_cold | fast_hot | bench, netlist |
|---|---|---|---|---|---|
| VOUT, cycle-averaged, 15–19 µs after the first wake-up | 3.267–3.333 V | 3.3037 V | 3.2992 V | 3.3040 V | top, extracted |
| VOUT, cycle-averaged, 9–10 µs after a start from regulation | | 3.2991 V | 3.2968 V | 3.3025 V | agree, extracted |
| ripple, peak to peak | ≤ 20 mV | 2.71 mV | 2.10 mV | 2.88 mV | top, extracted |
| supply current, 50 µA load (the bleed included) | ≤ 1 mA (tt) | 0.341 mA | 0.319 mA | 0.391 mA | top, extracted |
| supply current, PD high | ≤ 1 µA (fast_hot) | | | 0.501 µA | pd, extracted |
| wake-up, PD falling to VOUT within 1% | ≤ 20 µs (stretch 10) | 6.75 µs | 10.5 µs | 4.1 µs | top, extracted |
| wake-up overshoot, cycle-averaged | ≤ 3% | 0.02% | 0.02% | 0.44% | top, extracted |
| REF step 0.900 → 0.909 V: overshoot, from VOUT still settling 18 µs after PD falls, over VOUT 5–7 µs after the step; not the overshoot over the settled value | ≤ 15% | 0.99% | 1.50% | 0.92% | top, extracted |
| REF step: settling to 10% of the step | ≤ 10 µs | 1.45 µs | 1.25 µs | 1.65 µs | top, extracted |
| PD falling to SSDONE (2 + 2^8 periods) | 12.851–12.901 µs | 12.876 µs | 12.876 µs | 12.876 µs | top, top_pd, extracted |
| power-down from regulation (1 µs, no load): VOUT below 0.1 V | ≤ 2 µs | 0.53 µs | 0.68 µs | 0.45 µs | top_pd, extracted |
| wake-up after it / its overshoot | ≤ 20 µs / ≤ 3% | 6.75 µs / 0.13% | 9.4 µs / 0.38% | 4.0 µs / 0.52% | top_pd, extracted |
| CLK 4 µs late: overshoot / first edge to VOUT within 1% | ≤ 3% / ≤ 20 µs | 0.01% / 6.80 µs | 0.05% / 14.45 µs (not settled: slope 0.11%/µs) | 0.41% / 4.15 µs | events, extracted |
| CLK stopped 3 µs in regulation: VOUT's highest sample / back within 1% | ≤ 3.40 V / ≤ 20 µs | 3.305 V / 6.80 µs | 3.300 V / 10.8 µs | 3.319 V / 4.10 µs | events, extracted |
| CLK stopped 10 µs: the same | ≤ 3.40 V / ≤ 20 µs | 3.305 V / 6.85 µs | 3.300 V / 11.0 µs | 3.318 V / 4.20 µs | events, extracted |
| load 50 → 0 µA: rise / back within 1% | ≤ 3% / ≤ 10 µs | 3.04% / over 10.5 µs | 3.48% / over 10.5 µs | 3.11% / over 10.5 µs | events, extracted (missed) |
| load 0 → 50 µA: dip / back within 1% | ≤ 3% / ≤ 10 µs | 2.53% / 6.85 µs | 2.39% / 6.25 µs | 3.10% / 6.1 µs | events, extracted (missed at fast_hot) |
| REF rising over 1 µs after PD falls: VOUT's peak / VOUT 20 µs after PD falls | ≤ 3.40 V / 3.267–3.333 V | 3.299 / 3.298 V | 3.278 / 3.275 V | 3.305 / 3.304 V | ref_late, extracted |
| first wake-up at no load / 5 µA: overshoot | ≤ 3% | 1.60% / 1.51% | 0.92% / 0.42% | 1.96% / 1.90% | wake, extracted |
| the same: VOUT over 19–21 µs; its slope | 3.267–3.333 V; ≤ 0.1%/µs | 3.302 / 3.302 V; +0.0002 / −0.0004 | 3.299 / 3.306 V; +0.010 / −0.054 | 3.304 / 3.304 V; −0.003 / −0.003 | wake, extracted |
| the same: ripple over 19–21 µs | ≤ 20 mV | 0.25 / 0.17 mV | 0.76 / 3.57 mV | 0.48 / 0.45 mV | wake, extracted |
| wake-up after a 1 µs power-down at no load: overshoot | ≤ 3% | 1.75% | 0.95% | 2.22% | wake, extracted |
| largest voltage across a 1.8 V device / a g5v0d10v5 device | ≤ 1.98 V / ≤ 5.5 V | 1.808 / 3.413 V | 1.629 / 3.413 V | 2.037 / 3.422 V | events and wake, extracted (the project's row; missed at fast_hot) |
| pass gate in regulation | | 1.265 V | 0.865 V | 1.631 V | top, extracted |
| pump rail in regulation | | 1.210 V | 1.256 V | 1.202 V | top, extracted |
| pass device V_SD in regulation | | 0.583 V | 0.355 V | 0.771 V | top, extracted |
| divider phase, FB against VOUT at 1 MHz | ±3° | −1.33° | −1.14° | −1.65° | net_ac, extracted |
| amplifier phase margin, unity gain, loaded, at the regulating gate level | ≥ 45° | 59.8° | 62.6° | 57.2° | ea_ac, schematic op-amp with its extracted wiring |
| amplifier gain-bandwidth | | 2.56 MHz | 2.00 MHz | 3.10 MHz | ea_ac, same |
| amplifier model against it: phase margin, error | ≤ 10° | 60.2°, 0.35° | 62.6°, 0.09° | 58.1°, 0.93° | ea_model, model (operating point of the same circuit) |
| amplifier model: gain-bandwidth, error | ≤ 25% | 3.0% | 3.6% | 3.6% | ea_model, model |
| loop crossover / phase margin | ≤ 1 MHz / ≥ 55° | 254 kHz / 79.3° | 291 kHz / 74.0° | 243 kHz / 80.9° | model |
| amplifier input offset σ, 40 samples | ≤ 1.5 mV | 0.906 mV | 0.906 mV | 0.911 mV | offset, extracted |
| first-stage pair's V_GS difference σ, 200 samples | ≤ 0.936 mV (budget) | 0.910 mV | | | pair_offset, schematic |
| divider ratio error σ, 40 samples | ≤ 0.1% (budget) | 0.093% | 0.093% | 0.093% | div_ratio, schematic |
| pump rail for 3.30 V at 53 µA (the bleed inside) | ≤ 1.3 V | 1.210 V | 1.258 V | 1.203 V | pump_rout, schematic |
| pump reverse charge per period | ≤ 5% | 0.64% | 0.37% | 2.17% | pump_reverse, schematic |
| model against the transistors: \|VOUT(model) − VOUT(agree)\| | ≤ 10 mV | 1.90 mV | 2.22 mV | 0.28 mV | agree: model and extracted |
| REF step overshoot, 2–3 µs after the step: model / transistors | | 1.30% / 1.97% | 0.67% / 1.21% | 1.58% / 1.96% | agree |
| sequencer: failures of the self-checking bench and reset test | 0 | 0 | | | logic (Icarus: RTL at K = 8 and 3, gate netlist) |
| sequencer, stock OpenROAD flow (sky130hd): worst setup / hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 24.89 / 0.202 ns | | | flow |
| sequencer, flow: routing DRC, antenna, max slew, cap, fanout violations | 0 | 0 | | | flow |

The model's own figures (VOUT error over 2000 samples, the loop's crossover and phase margin,
the noise estimate) are in the next section, from the same run.

The offset rows sample the kit's mismatch with fixed seeds, 40 runs (the 40 first seeds at each
corner). The supply current was not run at slow_cold and fast_hot, the flow's slack only at the
flow's own Liberty corners (ss 1.60 V −40 °C and ff 1.95 V −40 °C: the kit has no 1.98 V view).

## The VOUT model: error statistics and output noise

model/vout.py holds the equations, model/blocks.py the block runs that give their parameters at
the corner, both run by bench `model` (`python3 model/bench.py model`). VOUT = (REF + V_os)/β: at
DC the type-II network's C_f is open, so FB settles at REF plus the op-amp's input offset, and
the divider's ratio β = FB/VOUT sets VOUT. Its parameters, all from the drawn core as extracted:
60 copies of the core, one ngspice run each with its own mismatch draw (fixed seeds), each holding
its gate at the regulating level by a bench servo on VOUT, give the offset's and the ratio's
spreads; the core without mismatch gives the systematic offset, which is the finite loop gain's
term (the input difference that holds the gate at the level the pass device and pump need); the
pump's block run gives the ripple, taken at a random instant in each sample. 2000 samples
(numpy, fixed seed):

| at VOUT | tt | slow_cold | fast_hot |
|---|---|---|---|
| systematic offset (finite loop gain), at FB | +0.272 mV | −0.284 mV | +0.746 mV |
| mean error | +0.88 mV | −1.15 mV | +2.62 mV |
| offset: σ at FB of 60 copies; 3σ at VOUT | 0.879 mV; 9.52 mV | 0.883 mV; 9.56 mV | 0.881 mV; 9.55 mV |
| divider ratio: σ of 60 copies; 3σ at VOUT | 0.081%; 8.00 mV | 0.081%; 8.01 mV | 0.081%; 8.00 mV |
| ripple at a random instant: 3σ (peak to peak) | 2.36 mV (2.83 mV) | 2.30 mV (2.74 mV) | 3.13 mV (3.73 mV) |
| VOUT σ, all terms | 4.20 mV | 4.21 mV | 4.27 mV |
| \|mean\| + 3σ, % of 3.30 V | 0.409% | 0.418% | 0.467% |

Figures from the CI run of 1f83b48. The 60 copies' offset σ was 1.01 mV in the run of e98b297 and
0.83–0.85 mV in that of 943b8d6: each redraw of the core reorders its devices in the extracted
netlist, and so each device's fixed-seed draw; the cause of the spread between redraws was not
traced further (a 200-sample run outside CI on the core of e98b297 gave 0.91 mV).

The loop (model, same run): the core's AC from VOUT to the gate (op-amp, network, divider
doublet, every node of the extracted core) times the plant of the pass device, rail and averaged
pump (g_mp 2.90 / 3.37 / 2.78 mS, C_rail 65 pF, the pump's gain dVOUT/dRAIL 3.75 / 6.08 / 3.31 and
R_out 6.2 / 9.0 / 5.8 kΩ, 132–140 pF at VOUT): DC loop gain 76 / 77 / 72 dB, crossover 254 / 291 /
243 kHz, phase margin 79.3 / 74.0 / 80.9°.

Output noise (an estimate): ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise of this clocked circuit is estimated from .noise of the extracted core
at its operating point (REF's 1 kΩ included), referred to VOUT and shaped by the model's closed
loop, from 10 Hz to 100 MHz: 400 / 410 / 401 µV rms. The core's resistors give 8.9 / 8.8 / 11.7%
of the noise power at the gate (the bench fails if they give none). The pump, the pass device,
the clock and the supply are not in the estimate.

## Supply ramp and light loads (recorded runs)

From `make review-runs` (runs/review.sh), extracted core, outside CI, on the circuit before the
bounded design (commit 0b25132 and earlier): not rerun on this circuit (kp_ovc, the release on
the clock, the pedestal soft start and the bleed have since changed the light-load wake-up, which
`wake` now covers at every corner, above):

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
tt,slow_cold --at iload=0,5e-6,20e-6` (the light-load runs on the circuit of commit 50c1d1b).

## Light load and load steps: the design

The linear loop sets VOUT at every load; pulse skipping is a guard for transients. Its parts:

- **Sense.** kp_ovc watches FBS, a 3/11 tap of VOUT on a string of its own (eleven res_high_po
  units, 1.82 MΩ, 1.6–2.0 µA from VOUT), compensated 3:8 with two trim capacitors for its pair's
  gate and its strips: the tap is within 0.18 / 0.38 / 0.39% of 3/11 VOUT from DC to 10 MHz
  (`ovc`), and through a load release within 0.71 mV where FB, loaded by the network, is 7.7–19.4
  mV off (`events`). Threshold 1.92 / 1.66 / 2.02% with σ 0.14 / 0.16 / 0.14% (40 runs), so
  threshold + 3σ + 0.3% for the pulses on their way is 2.65 / 2.43 / 2.73%, under 2.8%.
- **A skip that stores nothing.** While the synchronised OV skips pulses, kp_seq's HOLD turns the
  pass device's header off: RAIL holds at 1.05–1.12 V instead of climbing to VDD, so the first
  pulses after a skip add no dump. The integrator is not held (failures log, "The integrator held
  through skips").
- **Load steps (design review D3).** The loop's crossover is 254 / 291 / 243 kHz with a phase
  margin of 79 / 74 / 81° (model, CI run of 1f83b48; row loop_crossover at most 1 MHz). A linear
  loop holds a step ΔI on C ≈ 130 pF to about ΔI/(2π f_c C): for 50 µA, 241 / 210 / 252 mV (7.3 /
  6.4 / 7.6%). The path taken: on the release the skip bounds the rise at its threshold plus the
  pulses on their way (3.04–3.48% measured, a few tenths over the row); on the return the loop,
  which after 10.5 µs at no load has not unwound from the 50 µA level, dips 2.4–3.1% instead of
  the bound. Not built: the return's fast path (an under-voltage comparator on FBS that drives
  the pass device on), which the power-good comparator can share. Not chosen: a crossover of
  0.7–0.9 MHz (R_f/R_in three times larger would take the op-amp's closed-loop bandwidth in the
  network, GBW / (1 + R_f/R_in), from about 1.3 MHz to about 0.6 MHz, under that crossover, at
  ea_ac's 2.0–3.1 MHz GBW) and 205 pF more on VOUT (about 0.1 mm² of MIM, against a macro
  budget of 0.25 mm²).
- **One start state (design review D4, D5).** MID is pulled down in power-down with VOUT and RAIL.
  The soft start ends on SSDONE only once REFSS is within about 20 mV of REF, and kp_ckdet holds
  the macro in power-down until REF is seen (and 0.5–1.2 µs longer after a late REF).
- **VDD decoupling.** kp_decap, 200 pF of nfet_01v8 gate (24,000 µm², 0.024 mm²), Z0 = √(L/C) ≈
  3 Ω against the bench's 2 nH and 1 Ω.

## Known behaviour outside the rows

- Light loads (`wake`, extracted core, the sequencer as its RTL; CI run of 1f83b48): the first
  wake-up overshoots 1.60 / 0.92 / 1.96% at no load and 1.51 / 0.42 / 1.90% at 5 µA (tt /
  slow_cold / fast_hot), the second, after a 1 µs power-down at no load, 1.75 / 0.95 / 2.22%.
  19–21 µs after PD falls VOUT is 3.302 / 3.299 / 3.304 V at no load and settled (slopes within
  0.06% a microsecond at both loads), with 0.25 / 0.76 / 0.48 mV of ripple: OV, while the soft
  start runs, unwinds the integrator from the ramp's current. After the skip at no load the
  integrator unwinds past its level, and VOUT dips to about −0.9% and comes back over several
  microseconds (the five mismatch seeds in the design review). The wake-up figures at 50 µA
  (above) are the ones the specification holds.
- Load steps (`events`, same run): from regulation, 50 → 0 µA raises VOUT 3.04 / 3.48 / 3.11% and
  it is not back within 1% after 10.5 µs; 0 → 50 µA dips it 2.53 / 2.39 / 3.10% and it is back in
  6.85 / 6.25 / 6.1 µs (3% missed on the rise at every corner and on the dip at fast_hot; pending).
  The next section gives the bounds.
- The 1.8 V devices' rating at fast_hot (VDD 1.98 V): the pass device's gate is lifted to 2.23 V
  for a few microseconds as PDI rises (charge from the amplifier's R_f switches), so gate to drain
  reaches 2.02–2.04 V (`events`, `wake`: the project's safe-operating-area rows, at most 1.98 V,
  pending); VDD itself, with kp_decap's 200 pF, rises to 1.9805 V in regulation and 1.9832 V at a
  power-down edge (a `wake` run at fast_hot, failures log). The g5v0d10v5 devices see at most
  3.42 V.
- The soft start's follower holds REFSS 1.5–3.2 mV below REF until SSDONE (`ss_tran`, schematic:
  kp_core's network still draws about 0.1 µA from REFSS after the ramp); at SSDONE REFSS steps to
  REF and VOUT by about 11/3 of that.
- The slope of the soft start follows (VDD − V_GS)/(R_B C_ss): 2.9× from slow_cold to fast_hot;
  kp_ss's header gives the pump's available current and the margin at each corner. The slower
  slope at slow_cold puts the 50 µA wake-up there at 10.5 µs, past the 10 µs stretch row
  (`top`; the 20 µs row holds).
- kp_pump carries a standing bleed from VOUT to ground (275 kΩ of res_high_po, 11.0 / 12.0 / 13.4 µA
  at 3.30 V at slow_cold / tt / fast_hot, `pump_rout`), so that VOUT can fall after a load
  release; it costs about three times its current from VDD and nothing in power-down.
- The regulated VOUT keeps settling for tens of microseconds after a wake-up: `top` reads
  3.3037 V at tt 15–19 µs after PD falls, still coming down about 0.8 mV a microsecond, where
  `agree`, started from the state of regulation, reads 3.2991 V (CI run of 1f83b48). In `agree`'s start at fast_hot
  the slowest tail has a time constant of about 2.7 µs (the rail relaxing; the model's REF step
  shows a tail of that order too).
- The model and the transistors differ by 0.28–2.22 mV on VOUT (`agree`, CI run of 1f83b48); the model leaves out
  the pump's switching acting on the amplifier (supply bounce and ripple at its inputs).
- The extracted MIM capacitors carry about 4% more than their drawn value (Magic adds the top
  plate's overlap of the bottom plate), in every capacitor alike, so the ratios hold.

## Over-voltage comparator (kp_ovc, in the core)

kp_core's port OV is high while FBS, kp_ovc's own 3/11 tap of VOUT, exceeds REFSS by about 2%,
and low in power-down (kp_bias is cut by PDI) and early in the soft start (REFSS and FBS below
about 0.5 V); the sequencer skips pump clock pulses and turns the pass device's header off while it
is high. Figures from `ovc` (kp_ovc alone, biased from a kp_bias, its VOUT port driven by a
source, REFSS 0.9 V through 2 kΩ, OV loaded by 5 fF), schematic, CI run of 1f83b48:

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rising threshold, 3/11 VOUT over REFSS (= VOUT over regulation) | 1.5–2.5% | 1.92% | 1.66% | 2.02% |
| hysteresis | 0.5–1.5% | 1.27% | 1.16% | 1.03% |
| delay, VOUT stepped from 1% below to 4% above the threshold, to OV = VDD/2 | ≤ 100 ns | 37.3 ns | 42.7 ns | 34.0 ns |
| supply current at regulation (OV low) | ≤ 10 µA | 5.82 µA | 4.30 µA | 7.78 µA |
| its string's current from VOUT at 3.30 V | budget 2 µA | 1.76 µA | 1.62 µA | 1.97 µA |
| the tap's AC error against 3/11, worst over 1 kHz–10 MHz | ≤ 0.5% | 0.18% | 0.38% | 0.39% |
| largest \|OV\| with PD high, VOUT 5% high | ≤ 0.1 V | 82 µV | 92 µV | 80 µV |
| largest \|OV\| while REFSS and FBS ramp 0 → 0.5 V, FBS 2% over | ≤ 0.1 V | 1.1 mV | 1.1 mV | 1.0 mV |
| rising threshold σ, 40 mismatch samples (the string's ratio included) | ≤ 0.5% | 0.144% | 0.157% | 0.136% |

The threshold and hysteresis are set by device ratios in the pair's weak to moderate inversion
(I_D/g_m about n kT/q), so they grow with temperature.

## Design notes by block

The reasons for the blocks' architecture, moved here from the netlists' heads (each device's
own reason stays beside it in its file). Figures in them name their runs; the newer figures are
in the tables above.

### kp_ovc: over-voltage comparator, with its own sense of VOUT

Ports: VDD, VSS supplies; NBIAS, kp_bias's diode (the tail unit, ~6 uA at tt; clamped to VSS
in PD); PD, power-down (high: OV low); VOUT, the output, sensed by a string of its own (tap
FBS = (3/11) VOUT, which nothing else loads: design review D2); REFSS, the soft-started
reference (gate input only); OV, 0/VDD logic, high while FBS exceeds REFSS by about 1.8%
(falls about 1.3% lower), into a kit flop's D input in the sequencer.
Architecture: Next: light load as a designed state. An nfet pair with a built-in offset (M1 on
FBS is 4/5 of M2 on REFSS, so FBS must exceed REFSS by ID/gm ln(5/4)) into a pfet load with
positive feedback (cross-coupled devices alpha = 1.25 times the diodes, hysteresis about
2 (ID/gm) ln(alpha)); a pfet mirror of the FBS side's diode against a half-unit sink makes x,
an inverter and a NOR with PD make OV. In weak inversion ID/gm ~ n kT/q: the threshold is
nearly PTAT, free of VDD and of the bias current's spread to first order. The skip's bound
(architecture: Next: light load as a designed state): rising threshold + 3 sigma + ~0.3% for
the pulses in flight under 2.8% of VOUT at every corner. `ovc` (schematic): threshold 1.86 /
1.58 / 1.97%, 40 mismatch runs sigma 0.15 / 0.16 / 0.14% (the string's ratio included), so
2.60 / 2.38 / 2.69% at tt / slow_cold / fast_hot. Early in the soft start (REFSS and FBS
below ~0.5 V, the pair starved) the keeper XMK has set the latch to its OV-low state before the
pair conducts; in PD NBIAS is clamped, MPD holds x low and the NOR holds OV low.

### kp_ea: error amplifier in its type-II network

Ports: VDD VSS NBIAS PD HOLD SSDONE OV REF FB REFSS OUT npre. The reference paper's three-stage op-amp
("60-dB 70-V/us Three-Stage Op-Amp With Dual Single-Miller Frequency Compensation in GaN-IC
Technology", Sections II and III) in the matched difference type-II network (architecture: The
loop): OUT = (Z_f/(Z_m + R_in))((3/11) VOUT - REFSS). PD high: tails off, OUT at VDD, the
integrator preset. REF is added to the architecture's ports as the preset's source; it draws no DC
current. HOLD opens R_in and R_in' (tied to PD in the top). SSDONE and OV (kp_ovc's output, beside
it in the core) enable the soft start's anti-windup.

The preset: INM and INP to REF, ny to VSS, nx to npre (a port of the core), the gate voltage of
a 1/280 replica of the pass device fed ~0.3 µA. That replica alone settles C_f with
τ = C_f n U_T / I of 1-3 µs, which left C_f about 0.5 V short 1 µs after a fast supply ramp and
about 0.1 V short 1 µs after a power-down from regulation; kp_boost, beside the core, drives npre
for the first 0.8-1 µs of each power-down. An nfet beside nx's lvt switch carries the low part
of a preset from 0 V.

The soft start's anti-windup: the ramp leaves C_f on the pass-on side by the ramp's current, and
where the ramp is fastest (ss, 1.62 V, −40 °C, passives low) VOUT then reaches kp_ovc's band; the
skip holds the average error near zero, so nothing unwinds it and VOUT stayed in the skip's
relaxation cycle for 10-20 µs. While SSDONE is low, OV high sinks I_aw ≈ 0.6 µA (a 0.42/2 lvt
from NBIAS) from INM, winding C_f towards pass-off at about 60 mV/µs of skip. After SSDONE the skip
acts alone: a faster unwinding after a load release would deepen the return's dip (design review
D3). INP carries the same device, held off, so that both inputs see the same leakage.

### kp_boost: the integrator preset's boost

Ports: VDD VSS PD NPRE (PD the internal power-down, PDI; NPRE kp_core's npre). For the first
0.8-1 µs after PD rises (a one-shot: 1 MΩ of res_xhigh_po onto a 32/8 nfet gate, squared by two
inverters, latched by a keeper, cleared at once by PD's fall) a copy of 64 of the preset replica's
own 1/0.5 lvt units, fed 64 times its current through one res_xhigh_po strip, drives npre: the
same current density, so the same level, with a 64th of its impedance. A power-down shorter than
the one-shot ends it, as PD's fall opens the preset's switches in kp_ea. No static current in PD
or in run. It is a schematic block beside the drawn core, not in it: drawn in the core its 64
units were 64 MOSFETs of the extracted netlist, each simulated on its own (failures log, "The
shortest power-down"); as one m = 64 instance its mismatch is one draw, which moves the boost's
level by a few mV, and the weak replica alone sets the level at the end of PD.

### kp_pass: PD header, pass device, rail

Ports: VDD VSS PD HOLD GATE RAIL. GATE (about 0.3 V to VDD, from the error amplifier) sets the
current through a header and the pass pfet into RAIL (about 1.2 V, 0.2-0.5 mA to the clock driver
and pump), which C_rail holds. HOLD high (PD, or pump pulses skipped): header off, so RAIL is not
charged while the pump is stopped. PD high: RAIL pulled to VSS (GATE to VDD by the amplifier).
Sizes from the pfet_01v8_lvt and pfet_01v8_hvt gm/ID tables and bench pass_pd.

### kp_pump: x3 charge pump

Ports: RAIL VSS PD P1 P1B P2 P2B VOUT. Two cross-coupled doubler stages on g5v0d10v5 devices:
RAIL -> MID ~ 2 RAIL (caps on A1, B1, bottoms P1, P1B) -> VOUT ~ 3 RAIL - I R_out (caps on A2,
B2, bottoms P2, P2B). PD high pulls VOUT and MID to VSS.

### kp_ss: reference soft start

Ports: VDD VSS PD SSDONE REF REFSS. While PD is low and SSDONE low (RUN), a two-stage follower of
REF (REF on a gate only) charges C_ss at a limited current: REFSS starts from a pedestal of
3/4 REF (charge shared from part of C_ss, below) and ramps linearly to REF, where it settles. SSDONE high closes S_ss, REF straight to REFSS, and turns the follower and its
bias off, so REFSS ends at REF exactly; the follower's residual error shows only as a small
step at SSDONE (ss_tran ss_step_mv). PD high: follower and bias off, S_ss open, C_ss
discharged. Nothing draws current from VDD in regulation or in PD but leakage.

The pump's available current (kp_pump without its bleed, with kp_clkdrv, VOUT held at 3.30 V,
cycle average 2-3 us; the rail from a source, or from kp_pass with its gate at the amplifier's
floor, 0.57 V at slow_cold, 0.40 V at tt and fast_hot):
  rail (V)                              1.35   1.40   1.45   1.50 | kp_pass at its gate floor
  slow_cold (uA)                         138    181    225    270 |  298 at rail 1.52 V
  tt (uA)                                174    215    256    298 |  496 at rail 1.71 V
  fast_hot (uA)                          179    218    258    297 |  634 at rail 1.88 V
  ss, 1.62 V, -40 C, R and C low (uA)    122    159    196    234 |  267 at rail 1.53 V
The demand at VOUT = 3.30 V: 130 pF x (11/3) dREFSS/dt + 50 uA + the bleed (kp_pump, 11-13 uA).
At slow_cold, with the pass-limited rail taken as 1.45 V (225 uA) and 1.5x margin, dREFSS/dt
<= (150 - 61 uA)/(130 pF x 11/3) = 0.187 V/us. The wake-up stretch (10 us from PD falling)
asks for the ramp done by about 8 us: 0.225 V above the pedestal, dREFSS/dt >= 0.03 V/us.
ss_tran slopes over the ramp above the pedestal (80-95% of REF, V/us) and the demand they make
at VOUT = 3.30 V, against the table (the pedestal's own rise, 0 -> about 2.5 V at VOUT, is the
pump's to pace: the loop asks for what the pump gives):
  slow_cold 0.071: 34 + 50 + 11 = 95 uA; 2.4x at rail 1.45 V, 3.1x from kp_pass
  tt        0.116: 55 + 50 + 12 = 117 uA; 2.2x at rail 1.45 V, 4.2x from kp_pass
  fast_hot  0.204: 97 + 50 + 13 = 160 uA; 1.6x at rail 1.45 V, 4.0x from kp_pass
(The first cut, a ramp from 0 V through a limiter of three units, ran at 0.133 / 0.259 /
0.436 V/us over 10-90% of REF; the failures log has why it was changed.)
The slope is I_U/C_ss (the limiter, below) with I_U = (VDD - V_GS)/R_B: slowest at slow_cold
(low VDD, R and C high), 2.9x faster at fast_hot (VDD 1.98 V, R and C low, V_GS lower hot). A V_GS-referenced
I_U (V_GS/R_B) turned the spread over (0.126 / 0.063 V/us at slow_cold / fast_hot): see the
failures log.
The whole circuit's wake-up with this block: `top` and `events` (the datasheet).

REFSS's load: kp_core's Z_m (218 kohm with 13 pF across) and R_in (220 kohm) into INM, a current
(REFSS - INM)/~440 kohm. It is not small here: in PD INM is preset to REF, so at release up to
3.2-4.3 uA flows into REFSS (ss_tran ss_iload_in_ua), decaying as C_f (9.75 pF) discharges;
in the ramp the network takes about C_f dREFSS/dt, up to 0.6-1.5 uA out of REFSS
(ss_iload_out_ua), still ~0.1 uA when the ramp ends. The sink's unit takes the first; the
second bends the ramp's top. A one-stage OTA follower, whose G_m is tied to its slew current,
left REFSS 4-16 mV short of REF under that 0.1 uA; two stages bring it to 1.4-2.9 mV.

### kp_seq: power-down sequencer

VOUT bounded in every state).

clk_n  = !(CLK | PD): the first gate on CLK, an explicit kit NOR2, so that in power-down
         no node of the macro toggles. Every flop runs on its rising edge.
rst_n  = !(PD | LOST): asynchronous clear of every flop while PD is high or the clock is lost
         (LOST from the clock-loss timer kp_ckdet: the clock absent for more than about 1 us).
         An explicit kit NOR2, so that the clear is one cell output. A lost clock returns the
         macro to its power-down state; when the clock comes back LOST falls and the
         synchroniser releases again, and the soft-start count runs again from zero.
sync   : two flops with D tied high; run goes high two clk_n edges after the reset ends.
PDI    : !run, the internal power-down that the analog blocks follow instead of PD: high in
         PD, until two clk_n edges after release, and whenever LOST is high; so the loop
         starts only with the pump clock. An explicit kit inverter on the run flop's output:
         one cell on one flop, so no glitch (run moves only at a clk_n edge or the clear).
ovs    : OV (the core's over-voltage comparator: skip pump pulses while high), asynchronous to
         the clock, taken by one flop on clk_n and cleared by rst_n. One flop is enough: the
         clock gate's latch samples its output half a period later, and a late flop only
         moves one skipped pulse by a period.
CKPUMP : clk_n through the kit clock gate (dlclkp), enabled by run & !ovs. The gate's latch is
         transparent only while clk_n is low, so the enable changes CKPUMP only while it is
         low: no runt pulse; a skipped pulse keeps CKPUMP low for the whole period. CKPUMP is
         a static 0 in PD and before release. If LOST rises with CLK stopped low (clk_n high
         and a pulse passing), the closed latch holds that pulse until CLK rises again.
HOLD   : PDI | ovs, high in power-down as PDI and while the skip holds CKPUMP low: the pass
         device's header off and the integrator's input switches open, so a skip stores
         nothing. An explicit kit nand2 of run and !ovs (the clock gate's enable, inverted),
         not an or2 of PDI and ovs: the clear drops run and ovs together, and run's fall
         reaches the nand2 directly while !ovs rises one inverter later, so HOLD stays high;
         the or2 would see ovs fall one inverter before PDI rises, a low glitch.
cnt    : K+1 bits; counts clk_n edges (not CKPUMP's: skipped pulses must not move SSDONE)
         while run is high and cnt[K] is low. cnt[K] is SSDONE: it rises 2^K edges after run
         and holds (the counter stops) until PD or LOST. SSDONE therefore rises (2 + 2^K)
         clock periods after PD falls (or after LOST falls).

### Settled values in `wake` and `events` (benches/post/bounded.py)

Cycle averages are over whole 50 ns clock periods. A settled value is VOUT's average over its
window, printed with the slope of the least-squares line through its cycle averages (NAME_slope_
pct_per_us, in % of the value per us); it is settled when that slope is under 0.1%/us. A case
(a wake-up, a load step, a clock gap) runs from its event to the next one; it has settled when the
slope over the end of its window is under 0.1%/us and the last cycle average is within 1% of the
value it is judged against, and its settling time is then the time from its event until the cycle
averages stay within that 1%. A case that has not settled gets its window's length. Every figure
is printed: those judged against a value that is not settled are judged against the average VOUT
has at its window's end, and its slope, printed beside it, shows it.

## Curves

Generated by scripts/plot_datasheet.py (`make plots`) from the run folders of the sign-off run
above (commit 1f83b48).

VOUT through the first wake-up and the 9 mV REF step at each corner, cycle-averaged over the
50 ns clock periods (`top`, extracted):

![VOUT wake-up and REF step](plots/vout_wake_step.png)

The pump rail and the clock phases in regulation at tt, and VOUT's ripple (`top`, extracted):

![rail and phases](plots/rail_phases.png)

The model's VOUT error over its 2000 samples at each corner (`model`):

![model error histogram](plots/model_error_hist.png)

The op-amp's loop transmission as ea_ac simulates it against the dual single-Miller model
(`ea_model`), and the VOUT loop's gain from the model (`model`):

![amplifier Bode plot](plots/ea_bode.png)

![loop gain](plots/model_loop.png)

The drawn core (generated by layout/plot.py from build/layout/kp_core.gds, 341.2 × 393.1 µm): from
the left, the divider's and C_m's capacitors under the integrator's C_f and C_f', the divider,
network and replica resistor strips, then the op-amp's column: Miller capacitors, loads,
transistors, switches, the anti-windup block, and the over-voltage comparator kp_ovc at its top.

![kp_core layout](kp_core_layout.png)
