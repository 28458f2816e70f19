# Design failures

Each design failure met while building kragen-pump: what was seen, its cause, and the fix. Figures
are schematic (ngspice on the kit's models) unless a note says otherwise. A "Seen (`top`)" figure
comes from `signoff sim signoff/kragen_pump.toml top --corner C` on the tree as it stood at that
attempt (the attempts were not committed one by one); the entries that name a commit say so.

## kp_ss: soft-start time constant judged on a stand-in load
Seen: the first `ss_tran` loaded REFSS with 50 kΩ and 50 pF, a guess at the amplifier's network,
and printed τ 1.41 / 1.78 / 1.02 µs at tt / slow_cold / fast_hot for R_ss = 40 kΩ, C_ss = 9.8 pF.
Cause: the network on REFSS is Z_m and R_in, about 440 kΩ into the virtual ground at INM, with
little capacitance: R_ss·C_ss alone sets the ramp.
Fix: `ss_tran` now loads REFSS with kp_core itself; it prints τ = 0.41 µs at tt for the same
R_ss and C_ss. The ramp is faster than the plan's 1.5 µs; the wake-up is paced by the loop
(`top`), and a 1.44 µs ramp (R_ss 3 × 45 kΩ) tried in `top` did not wake faster at tt (below).

## kp_ss: transmission gates too weak at slow_cold
Seen: at slow_cold (VDD 1.62 V) the input and bypass gates at 0.9 V had 0.2–0.3 V of overdrive
and their series resistance was no longer small against R_in.
Cause: lvt pair sized at tt.
Fix: widths doubled (nfet 20/0.35, pfet 40/0.35); `ss_tran` prints the gates' resistance.

## Power-down current 4.7 µA at fast_hot: the integrator preset loaded by R_f
Seen: the first `pd` run at fast_hot printed ipd_ua = 4.68 (limit 1). A split run (each block on
its own supply, PD high) put 4.65 µA in kp_core, with the amplifier's output 0.17 V below VDD.
Cause: in PD the preset gates hold nx and ny at REF, while R_f still ties nx to OUT (held at VDD by
R5) and R_f' ties ny to VSS: about 4 µA flowed VDD → R5 → R_f → REF → R_f' → VSS.
Fix: a PD switch in series with each R_f (a transmission gate at OUT, an nfet at VSS), open in PD.
The same split run then put 0.10 µA in kp_core. A switch cutting the tails' common source was
tried as well and changed nothing (0.097 µA either way), so it was not kept.

## kp_pump: reverse charge of the cross-coupled switches
Seen: with 200 µm PMOS / 20 µm NMOS switches and 10/30 µm driver finals, `pump_reverse` printed
reverse charge 18% of the delivered charge at fast_hot (8% at tt); the plan's budget is 5%.
Cause: the cross-coupled switches conduct backwards while the flying-cap nodes slew (early in an
edge the still-on NMOS passes cap → input, late in it the already-on PMOS passes output → cap); the
charge grows with switch strength (fast_hot) and with edge time.
Fix: switches 60/10 µm (the slow_cold rail for 3.30 V stays under 1.3 V: `pump_rout` 1.240 V) and
driver finals 20/60 µm (0.4 ns edges): reverse_pct 1.11 / 0.53 / 3.37% at tt / slow_cold / fast_hot.

## kp_clkdrv: finals too strong for the phase crossing
Seen: 30/90 µm finals gave 10% reverse charge at fast_hot (with 100/20 µm switches).
Cause: the true and complement paths then crossed at 0.36 V instead of near RAIL/2, so both caps
of a stage were low together for part of each edge.
Fix: finals kept at 20/60 µm; `pump_reverse` prints the crossing (0.51–0.62 V at RAIL 1.2 V).

## kp_clkdrv: finals too slow for the 60/10 µm switches
Seen: with the 60/10 µm pump switches and 10/30 µm finals (0.51 ns edges), `pump_reverse` at
fast_hot printed 5.0% reverse charge, at the plan's budget.
Cause: the cross-coupled switches conduct backwards while the cap nodes slew, so the reverse
charge grows with the edge time.
Fix: finals 20/60 µm (0.41 ns edges): 3.6% at fast_hot.

## pump_rout bench: slips in the first deck
Seen: every figure failed. Causes: the .ic lines put VOUT and MID at kilovolts (the load term was
multiplied, not subtracted), one copy's clock resistor was wired from its node to itself, and the
.meas results were not visible in the .control block. Fix: .ic at 3·RAIL − 53 µA·R_guess, one
resistor a copy, measures run inside .control after `run`.

## pump_reverse bench: the sign of a device current
Seen: ngspice's @m…[id] of a BSIM4 device is positive whichever way the channel conducts (a DC run
with drain and source swapped read +0.226 mA for a current leaving the drain).
Fix: the direction of each switch's current is taken from its drain and source voltages.

## Benches: the analysis run twice
Seen: the first whole `top` run took 26 minutes at tt and printed `RHS "vinm_release -
vnx_release" invalid`: the .meas results were not vectors in the .control block, and the
waveform files were written 14 minutes before the run ended.
Cause: a deck with both a .tran line and a .control block holding `run` is simulated twice in
batch mode, once by `run` and once more after the block, where the .meas lines are evaluated.
Fix: `top`, `pump_rout`, `pump_reverse` and `seq_tran` run their analysis inside .control (`tran
...`), with their measurements as `meas` commands after it; `top` takes 13 minutes at tt.

## kp_ea: integrator preset winds the loop up at every wake-up
Seen: `top` at tt with the first preset: VOUT rose to 5.08 V (54% over) by 8 µs after PD fell,
with the pass gate at the amplifier's lowest output (0.87 V) and the rail at 1.74 V, and came
down with a time constant of tens of µs; the second wake-up did the same (4.6 V).
Cause: in power-down the preset tied nx and ny to REF while INP sat at FB's 0 V, so C_f' held
INP − ny = −0.9 V against its regulating +0.9 V. At release INP fell to about −0.6 V and decayed
with (R_th + R_in' + R_f')·C_f' ≈ 13 µs: the amplifier read VOUT 0.6·11/3 V too low.
Fix: both sides preset to one history (REFSS and FB at 0.9 V, pass off): R_in and R_in' opened at
INM and INP by PD switches, INM and INP tied to REF, ny to VSS, nx to VDD. At release each side
sees the same 0.9 V fall, which the difference cancels. `top` at fast_hot then woke in 13.8 µs
with 0.09% overshoot.

## kp_ea: network PD switches too weak at slow_cold
Seen: with the R_in and R_in' PD switches as regular 4/0.15 nfet and 8/0.15 pfet, `net_ac` at
slow_cold printed the network's flat gain at −16.6 dB against −11.7 dB before.
Cause: the switches pass 0.9 V; at VDD 1.62 V and −40 °C the nfet's V_GS (0.72 V) is under its
V_T and the regular pfet has about 0.15 V of overdrive, about 100 kΩ in series with R_in.
Fix: pfet_01v8_lvt 20/0.35 beside the nfet: `net_ac` flat gain −11.0 / −11.4 / −10.9 dB at tt /
slow_cold / fast_hot.

## Wake-up: attempt 1, the integrator preset on the pass-off rail (nx at VDD)
Seen: with nx preset to VDD in power-down (so that the output starts at VDD, the pass off), `top`
at fast_hot woke in 14.05 µs with 0.07% overshoot, but at tt VOUT was still rising through the
regulation window (18–22 µs: 3.249 V, ripple figure 25 mV from the drift, true 1% point about
21 µs), and at slow_cold the post script found VOUT still outside the band at the end of the
record (3.10 V at 49.9 µs after the second wake-up).
Cause: the op-amp's output starts at nx's preset, VDD, and reaches the regulating pass gate
(1.28 V at tt, 0.85 V at slow_cold) only as C_f integrates the input error: ∫(REFSS − FB)dt ≈
(VDD − V_gate)·(R_in + R_m)·C_f, about 4.4 V·µs at tt, which leaves a slow type-II doublet tail
(τ ≈ R_f·C_f ≈ 4.3 µs). At slow_cold the pass also ran out of gate drive: the op-amp's lowest
output, VDD − I_T3·R5 ≈ 0.85 V with R5 = 40 kΩ, was above the 0.81 V that 0.5 mA needs there
(`pass_pd` vgate_500ua_v), so the rail sat at 1.07–1.18 V and the pump could not reach 3.3 V.
Fix: attempt 2, below.

## kp_pass: the pass device out of the amplifier's reach at slow_cold
Seen: at slow_cold the first pass device (W = 140 µm, 3.6 µA/µm at 0.5 mA) needed more gate
drive for 0.5 mA than the op-amp's lowest output (about 0.85 V then) left it. The run that
showed it was not kept, so no figure of it is given here.
Cause: at VDD 1.62 V and −40 °C the lvt pfet has little overdrive, and at that current density
it is in strong inversion.
Fix: W = 280 µm (m = 28): `pass_pd` at slow_cold prints vgate_500ua_v 0.81 V. Attempt 1's
slow_cold run (above) showed that this alone was not enough: the op-amp's floor also had to
come down (attempt 2).

## Wake-up: attempt 2, nx preset from a pass replica, R5 = 3 units
Change: nx is preset to npre, the gate voltage of a 1/280 replica of the pass device run at about
a third of the pass's regulating current density (0.3 µA from 4 MΩ of res_xhigh_po, in
power-down only), so that the output starts just above its operating point at every corner; R5
raised from 2 to 3 units so that the op-amp's output reaches below 0.81 V at slow_cold
(`ea_ac` pm_deg 59.1 / 63.4 / 56.2° at tt / slow_cold / fast_hot after it).
Seen (`top`): wake_us 13.3 / 11.7 / 8.25 at tt / slow_cold / fast_hot, overshoot ≤ 0.19%; npre
at release 1.427 / 1.047 / 1.776 V against the regulating gate 1.282 / 0.879 / 1.650 V. The
wake-up row (20 µs) is met at all three; the 10 µs stretch row only at fast_hot. Power-down
current at fast_hot rose from 0.12 to 0.52 µA (`pd`), the replica's branch. Two faults remained,
the next two entries.

## kp_ea: R_f's PD switch too weak at slow_cold
Seen: `top` at slow_cold regulated VOUT at 3.258 V (1.3% low) and printed a 45% REF-step
overshoot. In the regulation window nx − OUT was 44 mV for a current of 75 nA in R_f, where
R_f alone drops 16.5 mV.
Cause: the transmission gate between R_f and OUT (regular nfet 2/0.15, pfet 4/0.15) passes the
pass gate's level, 0.88 V there; with VDD 1.62 V at −40 °C both devices were nearly off, about
360 kΩ in series with R_f. The network's common-mode current, which relaxes with τ ≈ (R_in +
R_th + R_f)·C_f ≈ 13 µs after every wake-up, then dropped across an impedance that the other
side does not have, and the difference read as an input error of about 11 mV.
Fix: the R_in switch's devices (pfet_01v8_lvt 20/0.35 beside an nfet_01v8 4/0.15).

## Wake-up with the load removed: overshoot the pump cannot take back
Seen: with the 50 µA load still removed at the second wake-up, `top` (attempt 2) rose to 3.486 V
at tt and 3.549 V at slow_cold (final 3.333 V) and came down only at the divider's 3 µA.
Cause: the preset puts the output near the loaded operating point; with no load the pass must
close further, and the loop's mid-band gain, (R_f/(R_in + R_m))·(3/11)·g_mp through the pump,
leaves a 0.15–0.2 V error before the integrator moves the gate the extra 0.1 V at about
5 mV/µs. The pump cannot sink current, so nothing else pulls VOUT down.
Handling: the bench's second wake-up now has the conventional 50 µA load back, as every other
row; the light-load overshoot is written in the datasheet as a property of the macro. No row of
the specification covers a wake-up without load.

## kp_ss: a longer soft start loaded by the network
Seen: with R_ss raised to 153 kΩ for the architecture's τ_ss ≈ 1.5 µs, REFSS was still 2.5%
short (0.878 V) when SSDONE closed S_ss at 13.9 µs, and VOUT jumped 76 mV there.
Cause: the network draws the common-mode current (REFSS − INM)/(R_m + R_in) from REFSS for about
13 µs after release; through 153 kΩ that is a drop of a third of REFSS − INM.
Fix: R_ss kept at 40 kΩ. A longer ramp was then tried with C_ss raised to 36.8 pF behind the
same R_ss (τ_ss 1.47 µs, the architecture's figure): see wake-up attempt 4. It did not shorten
the wake-up, so C_ss stays 9.8 pF (τ_ss 0.41 µs), against the architecture's 1.5 µs.

## Wake-up: attempt 3, the replica at a higher current density
Change: the replica pfet narrowed from 1/0.5 to 0.42/0.5 (2.4 times the current density), so
that npre sits 60–90 mV above the regulating gate instead of 125–170 mV (a DC run of the replica
alone: npre 1.353 / 0.970 / 1.709 V at tt / slow_cold / fast_hot).
Seen (`top`, with the R_f switch of the entry above): wake_us 6.95 / 10.75 / 10.9 at tt /
slow_cold / fast_hot. At tt VOUT now rose 0.5% over its final value and came back over tens of
µs (the 18–22 µs window read 3.311 V and the REF step 25 mV instead of 33); at slow_cold the
second wake-up rose to 3.444 V, 3.3% over its final 3.333 V, which the post script of then did
not see (below). The tail had changed sign, not gone.
Cause: the pass, the pump and C_L form an integrator, so VOUT settles only when the gate is
within millivolts of its final value; after the soft-start's slew that takes the type-II
doublet's slow pole (τ ≈ R_f·C_f ≈ 4.3 µs with C_f 19.5 pF), and its residue follows the
integrator's state at the end of the slew, which no one preset gets right at every corner.

## top's post script: the second wake-up judged against an unsettled final
Seen: the post script took the second wake-up's final value as the record's last 2 µs, and a
wake-up still coming down from 3.444 V read as 1.76% overshoot against 3.381 V.
Fix: the final value of the second wake-up is the regulated VOUT just before PD rose (same REF,
same 50 µA load), and the record runs to 54 µs, 21 µs after the second wake-up starts; a test
case (a 5% overshoot still 0.5% high at the end) checks the figure.

## Wake-up: attempt 4, the architecture's soft-start time
Change: C_ss raised to 36.8 pF (τ_ss 1.47 µs with R_ss 40 kΩ), with each replica width.
Seen (`top`): replica 1/0.5: wake_us 13.2 / 15.45 / 10.55 at tt / slow_cold / fast_hot
(against 12.85 / 15.35 / 11.8 with τ_ss 0.41 µs); replica 0.42/0.5: 8.75 / 13.3 / 8.2, with VOUT
0.64% high at tt in the regulation window and a 13.6% REF-step figure from that drift. With C_f
halved (attempt 5) it woke in 7.25 µs at tt against 5.25 µs with τ_ss 0.41 µs.
Cause: the slower ramp cuts the pump's slew but leaves the doublet's tail, which sets the time.
Fix: none kept; τ_ss stays 0.41 µs.

## kp_ea: R_f's PD switch leaking into the preset at fast_hot
Seen: with the lvt 20/0.35 pfet in R_f's switch, npre at release rose from 1.776 V to 1.848 V at
fast_hot; two such pfets in series still left 1.818 V.
Cause: in PD the switch's gate and OUT are both at VDD: V_GS = 0, and a DC run of the device at
fast_hot with 0.2 V across it leaks 0.77 µA, more than the replica's own 0.4 µA; a stack barely
helps with so little voltage across it.
Fix: one lvt pfet 60/1 (20/1, m = 3): leakage about 40 nA there (a 40/1 leaks 26 nA), about
5 kΩ at slow_cold. The alternative, a regular pfet 40/0.15, would be 127 kΩ at
slow_cold.

## kp_ea: the INM and INP preset switches too weak at slow_cold
Seen: in `top` at slow_cold, during the 3 µs power-down from regulation INM stayed at 0.98–0.99 V
instead of REF, and C_f held −0.02 V at the second release instead of its preset −0.15 V; the
second wake-up then rose 3.1% over its final value.
Cause: the regular 1/0.15 nfet and pfet pass 0.9 V with almost no overdrive at VDD 1.62 V,
−40 °C (the same cause as the network's R_in switches), about a megohm on C_f.
Fix: the pfet of each is lvt, 4/0.35.

## top bench: the sequencer miscounted with a 5 ns largest time step
Seen: in `top`, SSDONE rose 271 CKPUMP periods after the pump clock started at tt and 449 at
slow_cold (first wake-up), against 2^8 by the RTL; `seq_tran`, the sequencer alone, counted 258
clock periods (2 + 2^8) at all three corners.
Cause: the solver's time step across clk_n's edges. With a 1 ns largest step, `signoff run` on
commit 915bc0c still counted 277 periods at fast_hot (first wake-up) and 264 at tt (second); a
16 µs run of that fast_hot deck, with the counter's bits saved, showed steps of up to 346 ps
across clk_n's rising edge, within which cnt_0's output and cnt_1's data input both moved: cnt_1
missed its count (85 → 84 at 4.43 µs), six edges in all. The circuit is not at fault there:
`seq_tran` and the tighter runs below count right.
Fix: `top` runs with a 0.2 ns largest step: the same 16 µs deck counted every edge (SSDONE at
13.876 µs = 1 µs + 2·50 ns + 2^8·50 ns) in 6.5 min against 4 min, with steps of at most 200 ps
across the edges; `.option trtol=1` did as well (141 ps, 7.0 min). The records are written on a
1 ns grid.

## top bench: 31 minutes a corner
Seen: with the 0.2 ns largest step above, the 54 µs `top` run took 31 minutes at each corner in
CI, and passed its 60-minute limit on a machine running six other simulations.
Cause: a 0.2 ns step everywhere, where only the clock edges need it; one run carried every event.
Tried, each a 14.5 µs slice of `top` at tt (`signoff sim`, four runs side by side with other
work, so the times compare only with each other; SSDONE at 13.877 µs is the right count):
- pulse clock, largest step 0.2 ns: 15.2 min (16 µs), counts right;
- pulse clock, 1 ns: 8.1 min (16 µs), SSDONE at 13.927 µs: one count missed;
- pulse clock, 1 ns and 2 ns with `.option trtol=1`: 11.6 and 10.3 min, count right;
- pulse clock, 1 ns and 2 ns with `method=gear`: 8.2 and 7.2 min, count right;
- CLK as a repeating PWL, breakpoints every 0.1 ns over 3 ns around each edge: 15 min;
- CLK as a repeating PWL with two points on each 1 ns edge and seven 0.2 ns apart after it,
  largest step 2 ns: 6.2 min, counts right (4 ns: 6.1 min; with gear: 7.8 min);
- `.option klu` on a 6 µs slice: 2.7 min against 2.9 min, not taken.
Fix: the whole-circuit benches write CLK as that PWL (the same straight 1 ns edges) with a 2 ns
largest step, and `top` is split in two that run side by side: `top` (wake-up, regulation, REF
step, 26 µs) and `top_pd` (power-down from regulation for 1 µs and the second wake-up, 29 µs).
Each prints PD falling to SSDONE rising (12.876 µs with the benches' clock phase), and a project
row holds it within half a period, so that a step that miscounts fails. `.ci/run` on a clean clone
(commit 2e19694, 8 cores, nothing beside it): 884 s in all, `top` 708 s and `top_pd` 709 s at
their slowest corners, the core extracted.

## top bench: the REF step read on the wake-up's tail
Seen: with the REF step at 15 µs (1.1 µs after SSDONE) `top` gave step overshoots of 4.0 / 7.1 /
6.1% at tt / slow_cold / fast_hot (1.9 / 2.8 / 3.0% with the step at 22 µs before).
Cause: VOUT was still settling from the wake-up: cycle-averaged it moved 3.3100 → 3.3055 V at tt
and 3.3309 → 3.3049 V at fast_hot between 9 and 15 µs, and went on moving after the step, so both
ends of the step were read off a drift of a few mV against a 33 mV step.
Fix: the step at 19 µs, the value it steps from read over the last 1 µs before it (not the 4 µs
regulation window), the value after it over the last 2 µs of the record (24–26 µs).

## ea_ac: a phase margin of 243°
Seen: with the Miller capacitors on the wrong first-stage outputs (the planted fault
tests/faults/margin_miller_swap.patch), `ea_ac` printed pm_deg 242.9 / 245.0 / 241.6 and passed.
Cause: pm_deg was 180° plus the loop gain's phase at the crossover, +63° there: a phase lead from
DC, which this loop (poles that only lag) has only with a pole in the right half-plane.
Fix: the phase at the crossover is taken into (−360°, 0] first; the fault now gives −117°.

## ea_ac: OUT loaded by the old C_f
Seen: the R_f + C_f branch that loads OUT in `ea_ac` had a 98.7 µm MIM square (19.5 pF), the C_f
of an earlier network, against 9.75 pF in kp_ea.
Fix: 69.8 µm square, as kp_ea (`ea_ac` with it and the extracted wiring: 59.8 / 62.6 / 57.2°).

## pass_pd: the pass device without its header drawn at half size
Seen: the no-header comparison device in `pass_pd` had m = 14, the pass device's count before
its width was doubled to 280 µm.
Fix: m = 28.

## offset: the operating point on the replica string
Seen: with the ideal 3x stand-in replaced by a swept VOUT (two DC sweeps), 1 of 40 samples of
`offset` failed with an ngspice error in res_xhigh_po's model ("out of range for ^"); on the
extracted core each sample then took 3.5 minutes (dynamic gmin stepping at every sweep point).
Cause: the replica string (four res_xhigh_po units behind an open nfet) floats while PD is low, and
the kit's res_xhigh_po model can take a false operating point of hundreds of volts there.
Fix: `.option rshunt=1e12` in that bench (1 TΩ from every node to ground, pA here), and sweeps of
10 mV (gate reference) and 1 mV (VOUT) with the crossings interpolated: 40 samples on the
extracted core in about 2 minutes.

## Wake-up: attempt 5, the PI zero at f_c/4
Change: C_f = C_f' halved to 9.75 pF (zero 74 kHz, tail τ ≈ 2.1 µs), replica back at 1/0.5.
Seen (`signoff run` in CI on commit 49cf58e, with the R_f and preset switch fixes above and the
0.2 ns step): wake_us 5.25 / 8.10 / 8.05 at tt / slow_cold / fast_hot, overshoot 0.25 / 0.06 /
1.52%; REF step overshoot 1.87 / 2.77 / 3.00% (limit 15%), settled to 10% in 1.3–1.65 µs; second
wake-up 4.5 / 10.05 / 8.0 µs, 0.50 / 1.67 / 1.62% over. The wake-up rows, the 10 µs stretch row
among them, are met at all three corners; `ea_ac` is unchanged by C_f (pm_deg 59.1 / 63.4 /
56.2°). The loop's own phase margin with every pole is not computed yet (the model is not built).

## Wake-up overshoot at a crossing: ss, 1.62 V, −40 °C, passives low
Seen (`make crossings`, the crossings record): at ss, 1.62 V, −40 °C with resistors and
capacitors low, `top` overshoots 4.24% after PD falls (core schematic; 3.51% with the core
extracted), against at most 3%; 0.07% at ff, 1.62 V, 85 °C, and at most 1.0% at the three locked
corners.
Cause: there the RC soft start is at its fastest (τ 0.27 µs) and the pump at its weakest
(dVOUT/dRAIL 7.2): VOUT cannot follow REFSS·11/3, the amplifier drives the pass gate 0.25–0.35 V
past its regulating level, RAIL rises to 1.51 V, and when VOUT arrives the integrator still has to
unwind; the pump's gain carries VOUT on to 3.44 V. The locked slow_cold corner takes the passives
high, a slower soft start.
Fix: not made yet; listed in signoff/pending (crossing_wake_overshoot). Candidates: a slew-limited
soft start (C_ss charged by a current, at most about 1.5 V/µs at VOUT) or anti-windup on C_f;
then a row at that crossing.

## Supply ramp with PD high: C_f's preset too slow at slow_cold
Seen (`ramp_pd`, the design review's case B2, extracted core): VDD ramped 0 → 1.62 V in 5 µs with
PD following it, PD falling at 8 µs: VOUT peaked at 4.61 V at slow_cold (0.46% and 1.34% over at
tt and fast_hot). The same deck with PD falling at 20 µs still peaked at 4.21 V: nx, the
integrator's preset node, had crept from 0 to 0.61 V of its 0.99 V (npre) in 15 µs, about
45 mV/µs, so C_f still held 0.29 V on the pass-on side of its preset at release.
Cause: after a supply ramp C_f starts from 0 V, about 1 V from its preset, and nx's preset
switch XMSX, a regular pfet 1/0.15 with V_SG ≈ 0.97 V at ss, −40 °C, passed only about 0.4 µA
(9.75 pF · 45 mV/µs). After a power-down from regulation nx is only 0.17 V from its preset, so
`top_pd` did not show it.
Fix: XMSX is a pfet_01v8_lvt 4/0.35, as INM's and INP's preset switches (layout/mos.py and
kp_ea); kp_core's DRC and LVS pass with it; `ramp_pd` rerun at every corner (design review B2).


## ea_model: the paper's equations against ea_ac
Seen (`signoff sim signoff/kragen_pump.toml ea_model`, each corner): equations (10) and (12) of
"A three-stage operational amplifier with dual single-Miller compensation" (Section III) as
printed, with kp_oa's operating point: GBW 3.92 / 2.98 / 5.06 MHz against ea_ac's 2.56 / 2.00 /
3.10 MHz (+53 / +49 / +63%), PM 84.9 / 85.3 / 84.3° against 59.8 / 62.6 / 57.2°, at tt /
slow_cold / fast_hot: both rows (25%, 10°) missed.
Cause, in four parts: (a) C_C1 weighs R_G/R_o3 in (3) and (10), not R_G/(2 R_o3), from kp_oa's
node equations (k_c1 = 1/2 still leaves GBW 12–15% high); (b) R_f loads OUT above C_f's corner;
(c) p3, p4 and z2 lower the crossover below A0·p1; (d) the largest: INP is tied through 220 kΩ,
and the first pair's gate-source capacitance (358 fF, 30/3 in weak inversion) makes a pole near
2.7 MHz and a zero near 6.4 MHz at INP, about 20° at the crossover. The p2–z1 pair cancels
(o1's common mode, which the second pair's tail rejects).
Tried: (a)+(b) in (10) and (12): 3.43 / 2.52 / 4.47 MHz (+34 / +26 / +44%), PM 85.6 / 86.2 /
85.1°; the crossover of (1) with p3, p4 and z2: 3.32 / 2.46 / 4.30 MHz (+30 / +23 / +39%), PM
79.9 / 80.8 / 78.5°.
Fix: the input node added to the model: 2.64 / 2.07 / 3.22 MHz (+3.0 / +3.6 / +3.6%), PM 60.2 /
62.6 / 58.1° (errors 0.35 / 0.09 / 0.93°).

## flow: PD's constraints in the stock OpenROAD flow
Seen (`bash logic/flow/run.sh`): (1) `set_max_delay -from PD` with no `-to` also bounded PD's
path to the clock tree's dummy load's unconnected output (clkload0/X); the final report's image
step then stopped on GUI-0111 and OpenROAD never exited. (2) The timer inferred a clock-gating
check at the NOR's PD input, which set the worst setup figure (23.6 ns); a false path
`-to u_clkin/B` matched nothing (STA-1551), and `set_disable_clock_gating_check` is not an
OpenSTA command.
Fix: PD bounded only to the flops' RESET_B; `set_false_path -from PD -through u_clkin/B`, with
the reason in logic/flow/constraint.sdc.

## model: the REF step's sign
Seen (the model's first REF step response, tt, by hand): the closed loop VOUT/REF came out as
-11/3 at DC.
Cause: H was written -P A_ref/(1 + L); with VOUT = P·gate and gate = A·VOUT + A_ref·REF it is
P A_ref/(1 + L) (A_ref is negative: REF is on INM).
Fix: the sign, and a test that the matched network gives +11/3 at DC.

## agree: the transistor run's start from the state of regulation
The bench `agree` starts the whole circuit with PD low from .ic values (the sequencer at the end
of its count, VOUT, RAIL, GATE, C_f and C_f' where the model's block runs put them), so that it
needs no wake-up. Each attempt below is a `signoff sim signoff/kragen_pump.toml agree` run.
- Attempt 1 (REF step at 4 µs; VOUT at 3.300 V, INP at 0.9 V, the pump's flying caps at guessed
  levels): at tt VOUT kicked to 3.340 V at the start and read 3.2976 V before the step, still
  falling 0.8 mV a microsecond; the model said 3.3011 V. At fast_hot the start kicked +54 mV.
  Cause: INP 0.4–0.8 mV from FB is an input error that the op-amp (A_0 about 500) answers with
  0.2–0.4 V at the gate; the guessed pump state added a kick of its own.
- Attempt 2 (INP at the model's FB, VOUT at the model's VOUT, the pump's nodes from the model's
  pump run at the end of a clock-high half, interpolated to the rail for 3.30 V): the kick fell
  to +25 mV at fast_hot, but VOUT then came down with a time constant of about 2.7 µs (the rail
  relaxing; the loop's slow closed-loop pole, which the model's REF step shows too), 2.35 mV in
  the half microsecond before the step at 4 µs: the bench's check (at most 0.5 mV) stopped it.
- Fix: the REF step at 10 µs, the run 13 µs long: VOUT moves 0.04 / 0.11 / −0.41 mV over the
  last half microsecond before the step at tt / slow_cold / fast_hot, and the model agrees within
  0.25 / 0.86 / 1.43 mV (CI on commit 00b1f7c). Each corner's `agree` takes 6.2–6.5 minutes in
  that CI run beside the other benches (5.5–5.9 minutes in the next, on commit 111532c), against
  the 6 minutes that the bench was meant to take. At fast_hot
  the drift left suggests about 2 mV of tail still to decay (0.41 mV per half microsecond with a
  2.7 µs time constant), inside the row's 10 mV.

## kp_ss: a one-stage follower left REFSS short of REF
Seen (`ss_tran`, tt / slow_cold): the soft start as a five-transistor OTA in unity gain (lvt pair
5/4, pfet mirror 4/2, tail ~3 uA into C_ss 19.6 pF) ramped at 0.149 / 0.100 V/us but ended 7 /
16.5 mV below REF before SSDONE (step 7.1 / 17 mV, REFSS within 1% of REF only 10.3 / 12.0 us
after release). A symmetrical OTA with long L and a cascoded sink still left 3.7 / 8.3 mV.
Cause: first the OTA's gain (about 130), then kp_core's current out of REFSS after the ramp
(about 0.1 uA, C_f still charging through the network) over the OTA's G_m. For a given slope
G_m = (g_m/I_D)/2 x slope x C_ss, so a one-stage OTA cannot hold REFSS without a larger C_ss.
Fix: two stages: the OTA drives a pfet M5 into REFSS against a sink, and a limiter in M5's
source sets the slope; the loop then holds REFSS with A1 g_m5.

## kp_ss: the two-stage follower's systematic offset
Seen (`ss_tran`, tt): REFSS 14 mV below REF, stage 1's output o1 78 mV below the diode's node d2;
after the fix below, 4 mV, o1 still 23 mV below d2.
Cause: the limiter in triode dropped ~50 mV before M5's source that the mirror did not see; then
M5 as one 8/4 against the mirror's 4/4 needed 15 mV more V_SG at twice the current (the lvt pfet's
width effect), and the sink and tail (lvt 2/2) differed by their V_DS.
Fix: the mirror's source through MSR, a replica of the limiter; M5 as two separate 4/4; tail,
sink and bias units 4/4. REFSS ends 1.9 / 2.8 / 1.4 mV below REF at tt / slow_cold / fast_hot.

## kp_ss: leakage after SSDONE
Seen (`ss_tran`, fast_hot): kp_ss drew 158 nA from VDD after SSDONE.
Cause: the local gates at L = 0.15 um, three of them with an off nfet across 1.98 V in each
state (about 57 nA each); pulling the follower's pfet gates to VDD also let the lvt nfets leak.
Fix: the gates at 0.42/0.5; the follower's pfets on VA, behind an hvt header off out of RUN, and
their gates pulled to VA: 1.7 nA after SSDONE and 0.10 nA in PD at fast_hot.

## kp_ss: a V_GS-referenced bias turned the slope's spread over
Seen (`ss_tran`): with I_U = (VDD - V_GS)/R_B the slope is 0.133 / 0.259 / 0.436 V/us at
slow_cold / tt / fast_hot (3.3x). A V_GS/R_B source (lvt 4/4 diode, three 0.69 x 180 um units)
gave 0.126 / 0.063 V/us at slow_cold / fast_hot: the lvt V_GS falls far more hot than R does.
Adding (VDD - y)/R_2 into its diode (res_high_po 0.35 x 700 to 2100 um) gave 0.156 - 0.136 V/us
at slow_cold and 0.46 - 0.32 V/us at fast_hot; a regular-V_T diode and mirrors left the tail
without headroom at slow_cold (REFSS stuck at 0.47 V).
Cause: neither V_GS nor VDD - V_GS tracks R and C over the corners; the resistors' and MIM's
corners alone move the slope 1.74x (ss, 1.62 V, -40 C: 0.230 V/us with R and C low against
0.133 V/us with them high).
Not fixed: (VDD - V_GS)/R_B kept; the slope rows take the spread (0.12-0.5 V/us, 0.187 at
slow_cold), and the low R and C crossing is the one that bounds the slope from above.

## kp_pump: pump_rout's start with the bleed
Seen (`pump_rout`, slow_cold): with the bleed in kp_pump, VOUT at RAIL 1.25 V still drifted
-5.8 mV over the last 20 periods (-1.4 mV before), rail_for_3v3_v 1.2552 V.
Cause: the .ic values assumed 53 uA and R_out 7 kohm; the pump now carries 53 uA plus ~11 uA at
R_out ~9 kohm.
Fix: .ic from 65 uA and 8 kohm at 1.62 V: drift -0.17 mV, rail_for_3v3_v 1.2582 V.

## kp_ckdet: the lvt current source's length
Seen (first ckdet run at tt): ngspice stopped with "could not find a valid modelname" on the
timers' pfet_01v8_lvt 0.42 x 50 um.
Cause: the kit's combined models bin pfet_01v8_lvt only up to L = 20.2 um (the plain pfet_01v8
goes to 100 um).
Fix: each current source a stack of pfet_01v8_lvt 0.42 x 20 um in series (eight, for
L = 160 um).

## kp_ckdet: power-down and running current at fast_hot
Seen (ckdet at fast_hot, five 20 um devices a stack, C 11.5 x 11.5 um): ckdet_ipd_na 68.7 nA
(limit 20) and ckdet_irun_ua 1.22 uA (limit 1); tt and slow_cold passed.
Cause: in PD the output inverter's pfet_01v8 0.84/0.15 is off with 1.98 V across it and leaks
37 nA alone at ff, 85 C (an operating point of the block: 0.42/0.15 leaks 3.7 nA, 0.42/0.35
1.4 pA, nfet_01v8 0.42/0.15 13 pA); the NAND's two pfets took most of the rest. Running, I_T at
fast_hot (about 1.5 times tt's) on two timers plus the clock gates' switching passed 1 uA.
Fix: every pfet of the block's logic at L = 0.35 um; the stacks eight devices long (I_T about
0.12 uA) with C 9 x 9 um. ckdet then printed 0.14 nA and 0.73 uA at fast_hot.

## kp_seq: the RTL drop-in's timing
Each run below is runs/seq_rtl's rtl.sp at tt (`signoff sim runs/seq_rtl.toml seq_rtl_rtl`),
against gate.sp, the same deck with the gate netlist's transistors (CLK falling to CKPUMP rising
0.75 ns, CLK rising to CKPUMP falling 0.39 ns, to SSDONE 0.99 ns, to PDI 0.94 ns).
- Seen first (tran step 0.1 ns, Verilog delays 0.40 ns on CKPUMP): CKPUMP rose 1.53 ns after
  CLK's fall. Cause: d_cosim adds an output delay of its own, 1 ns unless set.
- Seen next (d_cosim delay=1p): "Error: time reversal ... in Icarus Shim VPI!" near SSDONE's
  rise, which voids a signoff run (the first run above had printed it once too). Cause: when
  Icarus produces an output, d_cosim cuts the analog step to the output's time plus a third of
  its delay; at 1 ps that margin is below the solver's time resolution, and a step accepted at
  or before Icarus's time asks Icarus to go back.
- Seen then (delay 0.35 ns, tran step 1 ns): no reversal, but CKPUMP rose 0.97 ns after CLK's
  fall and PDI fell 1.20 ns after it. Cause: the input bridge reports a crossing at the end of
  the analog step that makes it, and a 1 ns CLK edge was taken in one or two steps.
- Fix: each input copied into 1 kohm and 0.1 pF before its bridge (the lag makes the solver
  step through each edge), d_cosim's delay 0.25 ns, and a delay for each output in
  kp_seq_cosim.sv set from gate.sp's figures. Then, same deck: CKPUMP rising 0.75 ns, falling
  0.70 ns (0.39 on transistors: the bridges alone exceed it), width 24.95 ns (24.64), SSDONE
  0.96 ns, PDI 0.89 ns, 12.874 us to SSDONE on both, no reversal in the three runs of
  runs/seq_rtl.

## kp_seq: seq_tran's later pulse width never printed
Seen (seq_tran at tt, with the new ports): ckpump_pw_ns and ckpump_first_pw_ratio were missing
from the output; no earlier record holds them either.
Cause: the pulse's fall was taken as the first after 10 us (10.011 us, the end of the pulse
that started at 9.986 us), before the rise taken as the first after 10 us (10.036 us), so the
width was never positive and the bench printed nothing.
Fix: the fall taken after 10.04 us, inside the same pulse as the rise.

## kp_ovc: the hysteresis was a third of its design value
Seen (`signoff sim signoff/kragen_pump.toml ovc --schematic`, tt): with the cross-coupled load
devices 1.1 times the diodes (2.2/2 against 2/2), the hysteresis read 0.30% against the 1.1% of
the weak-inversion estimate 2 (I_D/g_m) ln(alpha); at 1.3 (2.6/2) 1.56%, at 1.5 (3.0/2) 2.80%.
At 1.2 it read 0.91% at tt but 0.57% at fast_hot, against the row's 0.5%.
Cause: not found in the time given; the measured hysteresis behaves as if alpha were about 0.06
smaller than drawn (the hand estimate takes the latch's devices as ideal saturated mirrors).
Fix: the cross-coupled devices sized from the runs, 2.5/2 (alpha 1.25): 1.26 / 1.22 / 0.85% at
tt / slow_cold / fast_hot.

## kp_ovc: OV rose early in the soft start at slow_cold
Seen (`ovc`, slow_cold): with REFSS and FB ramped together from 0 to 0.5 V, FB 2% above, OV
went to VDD at REFSS = 0.48 V (ovc_low_cm_v 1.647 V); at tt and fast_hot it stayed low.
Cause: with both inputs near 0 the pair carries nothing and both load nodes float high, so the
latch takes whichever state the first current picks. The tail is starved there (its drain at
0.02 V), the pair runs in weak inversion, where 2% of 0.48 V (9.6 mV) lies inside the
hysteresis band, and the FB side, which carries the larger current at that input, won.
Fix: a keeper XMK (nfet_01v8_lvt 0.42/20 on NBIAS, about 1% of the tail) that always draws a
little current from d2, so that as soon as the bias is up the load holds d1 high (the OV-low
state) before the pair conducts; it raised the rising threshold by 0.12% at tt. Low common-mode
OV then 1.1 mV at slow_cold.

## kp_ovc: OV's inner node jumped at PD's fall
Seen (`ovc`, tt, by hand from the run's vectors): 10 ns after PD fell, the second stage's
output x rose to 0.85 V for a few ns while NBIAS was still rising (OV itself stayed near 0 V in
that run, 38 mV in another with a coarser step).
Cause: the sink M8 was a 4/4 device; as NBIAS rose with x just released by the PD switch, its
gate charge coupled into x's few fF.
Fix: M8 made 1/1 (the same half-unit ratio, a sixteenth of the gate area): x then peaks at 65 mV
at tt (a 9 µs run of the same deck, 1 ns steps), under the inverter's threshold.

## CI's CPU: where a whole-circuit run spends its time
Measured on the deck that `signoff sim signoff/kragen_pump.toml top --corner tt` wrote (the circuit
of commit 0b25132), cut to its first 6 us, one thread each, three runs side by side on this
8-core machine with other simulations running (so each took longer than it would alone; their
ratio is the figure): kp_seq as its 482 kit-cell transistors, 253.9 s, 18693 time points; kp_seq
replaced by two behavioural sources (CKPUMP the inverted clock after 1.1 us, SSDONE low), 18.8 s,
16126 points; kp_seq as its RTL in Icarus through d_cosim (spice/kp_seq_rtl.spice, OV and LOST
held low), 35.0 s, 25108 points. VOUT at 5.9 us: 3.232501 / 3.232366 / 3.232468 V. ngspice's
`rusage`: about 3 iterations a point in each. The sequencer's transistors cost about 13 ms a point
against 1.1 ms for the rest of that circuit; d_cosim adds points (its events cut the steps) but
costs 1.4 ms a point in all. A 10 ns largest step (in place of 2 ns) saved 5% of the points; a
plain PULSE clock in place of the breakpointed PWL saved 17% of the points and 9% of the time:
neither is the lever, and neither was kept.
With the blocks added here (kp_ovc in the core, drawn as fingers; kp_ss's two-stage follower;
kp_ckdet), the same cut of bench `wake` (the sequencer as RTL) took 48.3 s for 22781 points,
2.1 ms a point: the analog part's devices went from about 133 to 234 in the simulated netlist.
Choice: `top` keeps the sequencer's transistors (the locked function row, supply_current and
ssdone_count); `top_pd`, `agree` and the new whole-circuit benches `wake` and `events` run the
sequencer as its RTL (their rows are not about the sequencer's transistors); `seq_tran` and
`seq_ov` keep the sequencer's transistors at block level.

## The top: choosing the sequencer's view
Seen: with the sequencer chosen by a subcircuit parameter and ngspice's `.if`/`.elseif` inside
kragen_pump (a small deck of resistors did this right), every whole-circuit run stopped at once on
"Undefined parameter [cm5f]" and some fifty more of the kit's model parameters; a `.if` at the top
level of the deck did the same.
Cause: any `.if` in a deck makes ngspice evaluate parameters before the kit's library sections
define them.
Fix: three subcircuits in spice/kragen_pump.spice, kragen_pump (the sequencer's transistors),
kragen_pump_rtl and kragen_pump_rtl_run, that differ in their XSEQ line alone; a test
(tests/test_top_views.py) fails when their wiring differs.

## Bounded VOUT: the light-load wake-up and the load steps (design review C3, C4)
Each attempt is a `signoff sim signoff/kragen_pump.toml events --corner tt` run (and `wake` at no
load) on the tree as it stood: the core extracted, the sequencer as its RTL through d_cosim. The
`wake` and `top_pd` runs of attempts 1 to 3 started from a wrong operating point (the next entry,
"the RTL drop-in's start"), so their light-load and power-down figures are left out here; the
`events` runs start with 4 us of power-down before the clock comes, long enough for the
integrator's preset, and stand.
- Attempt 1 (kp_ovc skipping pulses, the bleed, release on the clock, the linear soft start from
  0 V). 50 uA: the late clock and both clock gaps came up without overshoot; the 50 -> 0 uA
  release rose to +5.3% and held near +4% for 9 us; the return to 50 uA dipped -6.8%.
  Cause, seen in a run saving OV, CKPUMP, FB and REFSS: (1) while kp_ovc skips pulses the pass
  device goes on charging the rail, so the pulses let through after a skip (up to four: kp_ovc's
  delay, the sequencer's synchroniser and the clock gate) each add 50-100 mV at a rail near VDD;
  (2) FB is loaded by the network's current through R_in' while the integrator moves, 20-27 mV
  below 3/11 VOUT, which moved kp_ovc's threshold up by that share; (3) the integrator, fed only
  the small error that the skipping leaves, unwinds at some 10-20 mV/us.
- Attempt 2: kp_ovc's OV also pulled the pass gate to VDD through a pfet (a clamp block), so the
  rail would not climb while pulses were skipped and the integrator would unwind through R_f.
  The release saw-toothed to +11% and the return dipped to -27%. Cause: with OUT held at VDD, nx
  rises and drags INM up through C_f (INM's only other path is 438 kohm to REFSS); when the clamp
  lets go the amplifier drives the gate back down by the same amount, so C_f's charge, the
  wound-up state, is not undone. The clamp was removed.
- Attempt 3: the soft start from a pedestal (kp_ss: part of C_ss precharged to REF in PD and
  shared at release, so REFSS starts at 3/4 REF and the amplifier's pair keeps its common mode
  through the ramp). Late clock: VOUT within 1% 4.90 us after the first clock edge (about 9 us
  before), with no overshoot (0.02%). The load steps: +4.96% and -5.96%, the release not back
  within 1% in 10.5 us. With kp_seq's OV input held low (no skipping): +6.01% and -6.45%.
- Not fixed: the load steps (C3) stay over 3% at every corner run (pending list). What they need
  is an anti-windup path inside kp_ea (C_f's charge moved while OV is high, not the gate held)
  and a comparator input that the network does not load (a tap of its own on the divider).

## kp_seq_rtl: the RTL drop-in's start
Seen: `wake` at tt, no load, with the sequencer as its RTL: VOUT rose to 4.1 V (24% over) with
the gate at 0.55 V, the pass device fully on, for 0.7 us after release; the same deck with the
sequencer's transistors (kragen_pump in place of kragen_pump_rtl): 2.24%, and `top_pd`'s first
wake-up at tt saw-toothed between 3.34 and 3.51 V with the drop-in. Before release the two runs
differed too: GATE 1.645 V (drop-in) against 1.800 V, the header's node 1.32 against 1.60 V.
Cause: at the operating point from which ngspice starts the run, d_cosim's bridges give 0 on
every output, so PDI was low there while PD was high: every analog block started in its running
state (the op-amp's output at 0.42 V) and went into power-down only about 10 ns later, leaving
the integrator's preset, which takes microseconds, undone at the first release.
Fix: in the drop-in's bridge PDI is held high by PD itself (PD clears run, so this changes nothing
in the logic): `wake` at tt then gives 2.25% and 3.52% (2.24% and 3.51% with the transistors).
The limit cycle of `top_pd` seen with the drop-in, for which kp_seq's OV input had been held low
for a while, was this start: with the mend, `top_pd` at tt gives the same figures with the
skipping and without it.

## model: the mismatch deck's operating point with kp_ovc in the core
Seen (CI on a clean clone of commit 36462b0): bench `model` finished at slow_cold in 5 minutes and
had not finished after its 30 minutes at tt and fast_hot (the locked row model_accuracy not
measured there); before kp_ovc was in the core it took a few minutes a corner. Its deck
(core_mismatch) solves one operating point of 60 copies of the extracted core, each held by a
servo. Run directly outside signoff at tt: ngspice gave up on Newton, then on dynamic and true
gmin stepping, and was in source stepping after 9 minutes; with `.nodeset` on each copy's
comparator output and latch nodes it had not finished after 9 minutes either, nor with
`.option klu`.
Cause (inferred, not shown): kp_ovc's cross-coupled load in each of the 60 copies, which makes
the operating point hard to find from ngspice's start.
Fix (after that CI run): the bench first solves one copy without mismatch (core_start, which
needs only dynamic gmin stepping) and gives every node of it to each of the 60 copies as
`.nodeset`; the bench's limit is 60 minutes. `signoff sim signoff/kragen_pump.toml model --corner
tt,fast_hot`, the two side by side on an otherwise quiet machine: finished in 12 and 11 minutes,
model_accuracy 0.436 / 0.494%, loop_phase_margin 78.6 / 80.2 deg, output noise 394.7 / 396.3 uV.
Not yet through a whole CI run.
Later: replaced by one ngspice run a copy, each started from the copy without mismatch
("CI's CPU: the offset and model benches", below); CI on 943b8d6 measured the model at every corner.

## CI's CPU: the offset and model benches under the kit's simulator mode
Seen (CI on commit 704c7ef, 8 cores): 275 CPU-minutes against the budget of 160. Bench `offset`
(40 mismatch runs at each of three corners here, and 40 at tt in kp_core.toml) took 2018 + 1288 s
in all, about 17 s a run for two DC sweeps of one core; bench `model` 794 s at its longest corner,
almost all of it in the one operating point of 60 mismatch copies of the extracted core.
Run by hand on the deck that `signoff sim signoff/kragen_pump.toml offset --corner tt` wrote:
1.2 s with ngspice's default start-up, 12.6 s with signoff's (the kit's `set ngbehavior=hsa`).
Under hsa every swept point of the core fell to dynamic gmin stepping (209 of the 212 points,
26878 iterations for the first sweep against 659), with the same answer to the last digit; more
Newton iterations (`itl2`) did not converge either, and the core's operating point needs gmin
stepping from a cold start in every mode. Removing blocks from the deck one at a time: kp_oa alone
converges at each point, kp_ea (the network and its switches) does not; a sweep that starts where
plain Newton converges keeps converging, one that starts with gmin stepping falls to it at every
later point, with every node the same within 1 mV. Cause not found further. A transient run is
not hit the same way (the same 27,800 iterations in both modes; each costs 45% more under hsa).
First fix, not kept: `offset` as one operating point with two servos (the regulating gate level,
and VOUT driven from the gate), 120 runs in 13.5 s of wall time; an unbounded VOUT servo let one
slow_cold sample settle at a second solution (VOUT 2.03 V, FB 345 mV below REF), and with the
servo bounded by a tanh within 0.5 V of 3.3 V the model's copy 59 at slow_cold settled with VOUT at
the bound, 2.80 V, the gate at 0.92 V and C_f's far plate nx at 2.6 V: no operating point of the
circuit (the same deck with VOUT a 2.80 V source gives the gate 0.51 V, in a sweep and in a cold
operating point alike). Gmin stepping from ngspice's own start, which this mode forces at every
point, can end where the servo's loop holds a wrong state.
Fix: `offset` keeps VOUT a source and finds the regulating gate level with a servo on the second
pass device alone (its current a single device's, so one solution); VOUT is swept over 3.30 V
+-30 mV in 5 mV steps and again over +-4 mV of that crossing in 0.5 mV steps, 30 points in place of
212. `signoff sim signoff/kragen_pump.toml offset`: 120 runs, 7.0 CPU-minutes (about 3.5 s a run),
offset sigma 0.814 / 0.817 / 0.818 mV at tt / slow_cold / fast_hot (0.815 at tt in the CI run of
704c7ef); `signoff sim signoff/kp_core.toml offset`, 40 runs, 2.3 CPU-minutes. `model` runs one
ngspice deck a copy (60 runs, seed 20261225 + i, set ahead of the header, whose `.option seed`
ngspice would otherwise keep: the first one wins, so the single deck had drawn all 60 copies from
seed 1 whatever it set), each started by `.nodeset` on every node of the copy without mismatch
(core_start, as the single deck was): no copy needed gmin stepping, and copy 59 at slow_cold came
to its operating point (VOUT 3.303 V, the gate 0.867 V). `signoff sim signoff/kragen_pump.toml
model`: 65 s of wall time for the three corners (2.8 CPU-minutes) against 11-13 minutes a corner;
model_accuracy 0.413-0.473%, loop phase margin 73.1-80.2 deg.

## CI's CPU: the charge tolerance
Seen: after the offset and model benches were mended, `signoff run signoff/kragen_pump.toml` on a
clone of commit e86f165 (8 cores, nothing else running) took 152 CPU-minutes by itself; the
whole-circuit benches with the sequencer's RTL were 72 of them (`events` 2273 s, `wake` 1498 s,
`top_pd` 951 s of run time over the three corners), `top` 42.
Measured on the first 4 us of `wake` at tt, 5 uA (the deck that signoff wrote, one thread each,
side by side): 20681 time points, 3111 rejected, 45.5 s; `trtol` 14 in place of 7 changed
nothing; `method=gear` gave more points (26428, 61.5 s); `chgtol` 1e-13 gave 14143 points,
36.1 s, and 1e-12 11087 points, 29.8 s, VOUT over 3-4 us moving by 0.06 and 0.21 mV
(3.108137 V with the defaults). On `top` (the sequencer's transistors, its first 2.5 us)
chgtol 1e-13 gave 6702 points against 8339 and 66.9 s against 79.4 s.
Whole benches at tt, `signoff sim` on a clone with the option added, against that run's figures:
- `events` with 1e-12: 490 s against 745 s; vout_v 3.3042 / 3.3042 V, late_overshoot_pct
  0.0186 / 0.0174, late_wake_us 6.3995 both, release_pct 5.123 / 5.1228, return_pct 6.2408 /
  6.2510, release_back_us 10.5 and return_back_us 9.85 both, gap peaks 3.3108 / 3.3110 and
  3.3069 / 3.3068 V, soa_1v8_v 1.8225 / 1.8224 V, soa_5v_v 3.4739 / 3.4738 V;
- `wake` with 1e-12: 202 and 111 s against 329 and 189 s (0 and 5 uA); vout_v 3.3153 and
  3.3135 V both, soa within 0.6 mV;
- `top_pd` with 1e-12: 192 s against 314 s; ssdone_us 12.876 both, pd_fall_us 0.5419 both,
  rewake_us 7.35 / 7.4, rewake_overshoot_pct 1.0446 / 1.0524;
- `top` with 1e-13: 712 s against 757 s, but supply current 0.3399 / 0.3374 mA (+0.7%),
  ripple 2.769 / 2.748 mV, step_overshoot_pct 1.269 / 1.248.
First choice, not kept: chgtol 1 pC in `events`, `wake` and `top_pd` (`top` keeps ngspice's
default, since its locked supply-current row moved by 0.7% at 0.1 pC; `agree` too, since the
locked model_agreement row compares VOUT to tenths of a mV). `.ci/run` on a clean clone of commit
512c059 took 1171 s of wall time and 136.7 CPU-minutes, and every figure of events and top_pd at
every corner stayed within a few hundredths of a percent of the default's, but `wake` at fast_hot
with no load regulated at 3.305 V, where the default had VOUT at 3.226 V: the skipping limit cycle
at no load follows the small nodes (kp_ovc's latch, the clock gate) that 1 pC no longer times.
The first 16 us of that run, one thread each: the default (10 fC) 3.2260 V over 14-16 us, 69320
points, 156 s; 1 fC 3.2263 V; reltol 1e-4 3.2263 V, 142468 points; 0.1 pC 3.2262 V, 54584
points, 117 s; 1 pC 3.3047 V, 45761 points.
Fix: chgtol 0.1 pC in `events`, `wake` and `top_pd`: the no-load case as with the tightest
settings, about 20-25% of the time saved.

## REF rising after PD falls (design review C5)
Seen (recorded run `ref_late`, `signoff sim runs/review.toml ref_late --corner tt,slow_cold`,
extracted core, the sequencer as RTL, 50 uA): with REF rising over the microsecond after PD falls,
VOUT reached 1% of its value 14.25 us after PD falls at tt (6.4 us with REF valid); at slow_cold
it stayed below 0.1 V until SSDONE (13.4 us) and then rose to 3.98 V (+20%) by 18 us, 3.86 V at
20 us, past kp_ovc's bound.
Cause: not traced. Candidates: the pedestal and C_ss precharged to a REF of 0 V in power-down,
and kp_ovc's latch with REFSS near 0.
Fix: none in the circuit yet; the datasheet requires REF at its value while PD is high and
before PD falls. To look at again with the core's redraw.

## The pending list after a tolerance change
Seen: CI on 512c059 and on 943b8d6 failed on pending rows under which nothing failed any more
(the no-load rows at fast_hot with chgtol 1 pC; the clock gaps' return times once the first gap
started from regulation), and the CI of 704c7ef on the stretch row's entry.
Cause: a bench change that moves a marginal figure flips a row between missed and met; signoff
fails an entry under which nothing fails, and a stretch row, which gates nothing, may have none.
Fix: the entries follow each CI run's figures (8804f12 took the clock-gap rows off), and a
change of a bench's tolerance or windows is followed by a whole CI run before the list is final.


## kp_seq: the logic bench's time-out with HOLD's cases
Seen (`python3 logic/tb/run.py`, run rtl): "time-out: more than 12240 clock periods" once the four
HOLD cases (PD, LOST and a one-period OV during a skip) were added.
Cause: the bench's own bound, 40·2^K + 2000 periods, was set for the earlier cases; the new ones
add about 1100 periods (four more soft-start counts).
Fix: the bound raised to 48·2^K + 2000. Then 0 failures in 39 cases for rtl, rtl_k3 and gate.

## pass_pd: HOLD's figures read as zero
Seen (pass_pd at tt, schematic, the first run with X4, a nand2_1 driving HOLD): signoff stopped
on "the measure vdd4 is exactly 0"; the HOLD edges came out with zero width, and X4's pass
device carried 6.5 mA.
Cause: the averaged supply was stored in a vector named vdd4, the name of the node it averaged,
and ngspice then read the window's end as 0; the 10% and 90% levels were 0. The 6.5 mA: X4's
gate at 0.5 V, far below a regulating level (1.20 V carries 0.5 mA at tt).
Fix: the vector named vx4, the gate at 1.2 V. Then hold_rise_ns 2.26, hold_fall_ns 1.87,
hold_cgate_ff 162, ipass_hold_na 8.7 against ipass_run_ua 522 (tt, schematic).

## The skip with HOLD: what remains (design review D1, D4)
Each run: `signoff sim signoff/kragen_pump.toml wake --at iload=0 -j 1 --schematic` (the core as
its schematic, the sequencer as its RTL), with HOLD to the pass device's header and to kp_core,
and MID's pull-down; "before" is the same bench on the parent tree (header on PD, integrator
switches on PD, no MID pull-down), same options.
- fast_hot: regulated VOUT 3.316 V (before 3.231 V, out of band); first wake-up 3.83% (peak 3.443
  V; before 3.498 V, not judged); second 3.62% (peak 3.436 V; before 3.488 V). RAIL during
  skips 1.05-1.12 V (before up to 1.95 V). MID at the second release 3 mV (before 1.18 V).
- tt: first wake-up 2.74% (no skip, as before); second 3.38% (before 4.23%).
- The integrator (the gate, cycle-averaged, against its level at 15-15.9 us): at most 2.8 mV past
  it at fast_hot (before 48.8 mV) and 2.1 mV at tt; after the second wake-up it stays under it
  (29 mV short at fast_hot and 26 mV at tt by 31 us), where before it went 48 and 42 mV past.
- Seen in a copy of the deck saving OV, HOLD, INM, INP and REFSS (same figures): every skip
  lasts 7-14 periods; when HOLD rises the gate falls 20-55 mV over about 200 ns, and it comes
  back when HOLD falls. Cause: opening R_in and R_in' drops the network's proportional term,
  (R_f/R_in)(FB - REFSS), from OUT: the current in R_f and R_f' stops, INP falls by it (60 mV at
  tt). Harmless while the header is off; at HOLD's fall the header turns on at once, one period
  before the first pulse let through, while that term is still coming back, so RAIL refills
  above its level before the skip (1.106 to 1.234 V in 50 ns at tt) and the pulses let through
  carry it to VOUT (+75 mV). And the integrator stands still 42-44% of the second wake-up, so
  the pass-on excess that the soft start leaves (the gate 40-85 mV below its no-load level)
  unwinds at about half its pace while kp_ovc, reading FB 17-20 mV low through the network's
  current (design review D2), holds VOUT at +3.4-4%.
- Fix tried, in kp_pass: the header's gate pulled up at once but pulled down by four 0.42/20 um
  nfets in series (about 250 ns to VDD/2), so that the header conducts only once the term is
  back. Worse: VOUT held at 3.380 V (fast_hot) and 3.414 V (tt), out of band, and the first
  wake-up at tt skipping too: the pulses let through while the header is still off drain RAIL
  (1.128 to 1.080 V), FB falls under REFSS and the integrator winds further towards pass-on
  before the header conducts. Not kept.
- Tried next, in kp_seq: HOLD from ovs delayed by one period (a second flop), so that it covers
  the skipped pulses exactly and the last pulse before a skip is fed through the header. fast_hot
  3.64% and 3.54%, VOUT 3.321 V; tt 2.74% and 3.55%: no clear gain over the figures above (the
  second wake-up at tt worse), within what kp_ovc's millivolt decisions move. Not kept.
- Not fixed: the rows light_wake_overshoot (fast_hot) and light_rewake_overshoot (tt, fast_hot).
  What they need is outside the sequencer and the pass device: kp_ovc's honest sense (D2), and
  an anti-windup in kp_ea that keeps the proportional term and stops only the integration
  towards pass-off, or a soft start that ends without the ramp's current stored in C_f.

## REF late: the soft start ended on the count, then the pair starved (design review D5)
Each run: `signoff sim signoff/kragen_pump.toml ref_late --corner C` (REF rising 0 -> 0.9 V over
the microsecond after PD falls, 50 uA, the sequencer as its RTL; the core as its schematic until
the core was redrawn with HOLD, then extracted).
- Attempt 1, kp_ss: S_ss closed on SSDONE and on REFSS having reached REF (a comparator RCH with a
  built-in offset of about 20 mV and a latch cleared by PD). tt 3.308 V at 20 us, peak 3.311 V;
  slow_cold 3.103 V at 20 us (not in band). Seen (a copy of the deck saving REFSS, INM, INP, the
  gate and RAIL): REF at 0 V in power-down presets INM, INP and the pedestal to 0 V; the op-amp's
  nfet pair has no current below a common mode of about 0.6 V at slow_cold, its output sits near
  1 V (the pass device almost off), RAIL stays at 0.8 V, the pump's switches stay off and VOUT is
  0 until 9 us. Kept: the soft start now ends on REFSS, not on the count alone.
- Attempt 2, kp_ckdet: a REF watch holds LOST (so PDI) until REF passes a detector's trip. With an
  lvt 1/4 um detector the trip was 0.54 / 0.57 / 0.60 V (fast_hot / tt / slow_cold); at
  slow_cold the presets released at about 0.6 V and the pair starved as before; VOUT peaked at
  3.457 V at 17.5 us and was 3.399 V at 20 us. A regular-V_T detector: trip 0.65 / 0.68 / 0.72 V;
  then the presets are at REF but REF is still rising when they release: 3.408 V peak.
- Attempt 3: a late-REF timer C_R in the watch (0.49 / 0.71 / 1.19 us at fast_hot / tt / slow_cold
  after the trip), so that a REF rising over 1 us is at its value before the presets release.
  With the core extracted (kp_ovc on its own sense): tt 3.295 V, fast_hot 3.305 V, slow_cold 3.276
  V at 20 us (a 9 x 9 um C_R, 2.05 us at slow_cold, left 3.258 V); peaks 3.296 / 3.306 / 3.279 V.
- Failures met on the way, in kp_ckdet: (a) the watch's pull-up, a stack of long pfets off in PD,
  shared its inner nodes' charge (at 0 V in PD) with rl at PD's fall: rl fell from 1.98 to 0.71 V
  and LOST fell with REF at 0 V (fast_hot). Fix: the stack's gates on VSS and a PD switch at its
  top, so its inner nodes sit at VDD with rl in power-down. (b) A watch started from "REF valid"
  raced the synchroniser (LOST rising 200-240 ns after PD fell, after its first clock edge); it
  now starts from "REF low" (rl precharged high in PD) and releases 12-13 ns after PD falls with
  REF valid (ckdet_ref_release_ns), inside the 24 ns before the synchroniser's first edge in the
  benches. (c) The regular nfet_01v8 0.42/20 um (C_R's discharge) stops ngspice at ss ("Pclm is
  not positive"): lvt 0.42/20 in its place. (d) The discharge device's gate on rl slowed rl's fall
  to 19 ns at slow_cold: it is driven by a buffer now.

## VDD decoupling and the 1.8 V devices' rating at fast_hot
Seen (`wake` at fast_hot, no load, extracted core): soa_1v8_v 2.036 V, read as the supply ringing
in earlier notes. The post names the device: kp_pass XMP, gate to drain. The pass device's gate
rises to 2.23 V, 0.25 V above VDD, 10 ns after PD rises (PDI, and with it HOLD, turning the
header off); VDD itself reaches 1.9875 V at that edge and 1.9833 V in regulation.
Seen in a copy of that deck saving the gate, NS, o1a and rf_o: at PD's rise the gate goes from
1.69 to 2.21 V in 10 ns, with rf_o (R_f's end at OUT); o1a rises 0.5 V in the same 10 ns. Cause:
charge injected into OUT as R_f's PD switches (three pfet_01v8_lvt 20/1 um, about 0.6 pC of
channel charge) turn off together with the amplifier's tails, while OUT is held only by R5
(60 kohm) and the pass device's gate; it decays over microseconds.
Attempt: kp_decap, 200 pF of nfet_01v8 gate (24,000 um^2) on VDD: VDD 1.9832 V at the edge and
1.9805 V in regulation; the gate's excursion is unchanged (2.230 V), so soa_1v8 stays 2.036 V.
Kept, as the supply's decoupling. Not fixed: the gate's lift at power-down belongs to the core
(R_f's switches with half-size dummies, or OUT pulled to VDD before they open), and VDD above its
own 1.98 V source by the inductor's kick whenever the macro's current falls; the rows stay on the
pending list.

## The integrator held through skips: the no-load tail
Each run: `signoff sim signoff/kragen_pump.toml wake --at iload=0` (extracted core with kp_ovc on
its own sense, the sequencer as RTL, the first wake-up judged over 18.5-20.5 us), HOLD to the
pass device's header in both; "held" also opens R_in and R_in' while pulses are skipped.
- tt: held 3.3072 V, slope -0.071 %/us, overshoot 2.15%, after the power-down 2.71%; not held
  3.3069 V, -0.067 %/us, 2.16%, 2.73%.
- fast_hot: held 3.3368 V, slope -0.215 %/us (not settled, outside its band), ripple 14.1 mV;
  not held 3.3086 V, -0.089 %/us, ripple 6.2 mV, overshoot 3.25% and 3.18% after the power-down.
- `events` at tt: held 50 -> 0 uA +3.28%, 0 -> 50 uA -2.10%, back in 2.45 us; not held +3.28%,
  -2.47%, back in 6.5 us.
Cause: with R_in and R_in' open the integrator stands still for about half of every skipping
stretch, so the pass-on excess that the soft start leaves unwinds at about half its pace, while
the skip holds VOUT near kp_ovc's threshold.
Fix: kp_core's HOLD port is tied to PDI in the top; HOLD turns off the header only.

## kp_ovc: the sense tap lagged VOUT
Seen (`wake`, fast_hot, no load, schematic): FBS x 11/3 read 47 mV under VOUT at the end of the
wake-up ramp, so VOUT reached +3% before kp_ovc (threshold about +1.9%) tripped. `ovc`
(schematic), with the tap's AC gain against 3/11 and a 0 -> 3.3 V ramp in 5 us: the tap 4.9%
low near 1 MHz and 3.1% at 10 MHz (largest 4.95 / 5.02 / 5.01% at tt / slow_cold / fast_hot),
and 0.60 / 0.65 / 0.54% of 3.3 V behind the ramp.
Cause: the 3:8 MIM string counted neither M1's gate nor the strips' own capacitance at FBS
(about 0.3 pF), and the upper strips' capacitance to VSS (about 28 fF a unit) delays their
current; the tap's error decays with R_th (C_top + C_bot + C_par), about 3.3 us.
Fix: two trims from VOUT, each its own instance: 7.4 um (about 0.11 pF) on FBS, so that
C_top = (3/8)(C_bot + C_par), and 11 um (about 0.24 pF) on sa4, the upper string's middle, for
the strips' lag (an FBS trim alone, 8 um, left 1.1% low at 1 MHz against 0.7% high at 10 MHz).
Sizes from a sweep at the three corners, for the smallest worst corner. `ovc` (schematic): AC
largest 0.18 / 0.38 / 0.39% (the MIM and the parasitics move apart with the cap corners; 0.3%
not reached at slow_cold and fast_hot), ramp 0.16 / 0.18 / 0.13%. With the tap honest the
rising threshold read 1.49% at slow_cold (the lag had added 0.12-0.23%): the start-up keeper
XMK shortened from 20 to 9 um, threshold 1.86 / 1.58 / 1.97%, hysteresis 1.21 / 1.09 / 0.99%.
`signoff sim signoff/kragen_pump.toml wake --corner fast_hot --at iload=0 -j 1` (the core
extracted), against the same run on the parent tree: VOUT - (11/3) FBS at most 81 mV through the
wake-up (30 mV at 6 us) before, at most 23 mV the other way (FBS ahead, in the first 2 us) and
6 mV at 6 us after; wake-up overshoot 2.09 to 1.33%, second wake-up 2.13 to 1.98%, the settled
slope -0.45 to 0.07 %/us. Still missed there, before and after: light_wake_vout (3.347 to
3.341 V), light_ripple (70 to 89 mV), soa_1v8_wake (2.04 to 2.03 V). Other corners not run.

## CI's CPU: the sequencer's view in top
Seen: `.ci/run` on a clean clone of commit 78d1600, 8 cores, nothing else running: 1449 s of wall
time and 175.5 CPU-minutes (budget 160). `top` took 3837 s over its three corners (1309 s at its
longest), `events` 1966 s (the clock gaps' windows now 18.5 us), `wake` 1343 s (a 20.5 us
window), `ref_late` 531 s (new). A run on the same machine while five other simulations ran
(commit fb8219d) took 185.3 CPU-minutes.
Cause: `top` simulates kp_seq as its 482 kit-cell transistors at every corner, most of its time
(CI's CPU: where a whole-circuit run spends its time, above), though only the supply-current row,
at tt alone, needs them.
Fix: `top` is a command bench (benches/top_run.py) that runs benches/top.sp with kp_seq's
transistors at tt and its RTL through d_cosim at slow_cold and fast_hot, then the same post
script. The rows at those corners (VOUT, ripple, wake-up, overshoot, REF step, SSDONE's count)
are not about the sequencer's transistors; seq_tran, seq_ov and the flow cover those.

## Core layout: kp_ovc's sense string and HOLD drawn
Seen (`signoff run signoff/kp_core.toml`, DRC and LVS, while drawing kp_ovc's string, its
capacitors and the HOLD pin): (a) DRC LU.3 (latch-up spacing) with the comparator's load devices in
one row beside the string's well; (b) a via2 spacing error where two stubs of one net met on a
track; (c) a met2 clash at the switch block's right edge.
Cause: (a) the larger 3/3 load devices pushed the row's n-well against the tap; (b) two via2s drawn
where the stubs joined; (c) a pad left at the old block edge.
Fix: the load devices in two rows; one via2 where the stubs meet; a 0.4 um pad moved. Then DRC
clean and LVS match (kp_core.toml SIGNOFF PASS, offset sigma 0.92-0.96 mV on the extracted core).
Then: `.ci/run` on a clean clone of e98b297, 1071 s and 128.5 CPU-minutes; on 6188ee4 (comments
and documents only since), 1549 s and 170.5 CPU-minutes with every figure the same, each bench
35-45% slower (`top` at tt 933 against 1380 s). Not understood: nothing else ran on the machine in
either. The budget is at risk on such a run; listed in signoff/pending (ci_cpu_budget).

## The shortest power-down: the integrator's preset undone after a supply ramp and after regulation
Each run: `signoff sim` of the bench named at the corner named, the core extracted and the
sequencer as its RTL, on the tree before the change (commit 7a82637) and then at each attempt.
- Seen (`ramp_short`, slow_cold: VDD's source 0 -> 1.62 V in 100 ns, PD high with it and falling
  1 us after VDD arrived, 50 uA): C_f held +0.430 V at PD's fall against -0.147 V preset, the pass
  driven hard; VOUT overshot 4.0% over a value that was itself cycling on the skip (284 mV of
  ripple over 19.6-21.6 us, falling 0.75 %/us), not settled in its 20.5 us window.
- Seen (`rewake` at ss, 1.62 V, -40 C, passives low: 1 us of PD from regulation, 50 uA): C_f
  moved from +0.034 V to -0.058 V of its -0.126 V preset; the re-wake overshot 2.85% and cycled on
  the skip (HOLD high 30-60% of each microsecond, VOUT 180-215 mV peak to peak) to the end of its
  window (slope -0.44 %/us at 20.5 us).
- Cause: nx reaches its preset only through the ~0.3 uA replica at npre (tau = C_f n U_T / I,
  1-3 us; a settled preset takes over 5 us at slow_cold) and through one lvt pfet switch whose
  V_SG is small with nx near 0 V (a block run of kp_core after the ramp: npre at 0.87 V, nx at
  0.17-0.28 V over the first 0.1 us).
- Attempt 1: a second replica 32/0.5 of one finger with 4 Mohm/32 of resistor, for ~0.1 us after
  PD rises (a 1 Mohm, 5/5 nfet one-shot): C_f 0.29 V short 1 us after the ramp at slow_cold
  (schematic core): the switch was the limit.
- Attempt 2: an nfet 4/0.15 beside nx's switch and a ~0.5 us one-shot: 64 mV short at slow_cold;
  the boost sat 40-75 mV under the replica's level. A DC run of both: a 4/0.5 unit sits 40-50 mV
  under a 1/0.5 at the same current (the lvt pfet's width effect), so the boost is 64 units of the
  replica's own 1/0.5, fed by 8 x 87.5 um of its resistor in parallel (a `mult` on the kit's
  res_xhigh_po_0p35 is not a parallel count: eight instances).
- Attempt 3 (schematic core): 2-18 mV short 1 us after the ramp; npre fell 25-65 mV at the
  boost's end, where the replica's switch opened before the sink's: EN's slow edge (the one-shot's
  RC) drove them; two inverters square it and the sink opens first.
- Attempt 4, the core drawn and extracted: at the boost's end C_f lost 30 mV at fast_hot. Two
  causes: the sink's strips (npre to nrb, switch at the foot) charged nrb from npre when the
  switch opened, so the switch moved to the top (npre to nrb, strips to VSS); and the one-shot
  toggled EN for 80 ns at its end, nrb falling beside the one-shot's high-impedance strips and
  pushing nos back under the inverter's threshold. A keeper (pfet 0.42/1 on nosb) latches nos; the
  one-shot's strips stand apart from the sink's, a dummy between.
- Attempt 5: the power-down current rose from 0.491 to 0.593 uA at fast_hot (`pd`): each new
  minimum-length gate leaked ~37 nA there (a DC run of the core in PD). The new gates at L = 0.5 um
  (as kp_ss's): the core's PD current back to 0.485 uA.
- Attempt 6: the sink's switch made a regular pfet 4/0.35 at the same time, for its leakage (10 nA
  at fast_hot as an lvt): at V_SG ~1 V, -40 C its drop cut the boost's current, the boost sat high
  and the run case's preset landed 57 mV on the pass-off side at slow_cold (88 mV at the crossing:
  the whole-circuit re-wake there started at -0.214 V against -0.126 V). Back to the lvt 4/0.35.
- Attempt 7: with the gates at L = 0.5 um and the keeper the one-shot had shrunk to 0.39 us at
  slow_cold (schematic core), C_f 43 mV short: its capacitor doubled (16/8): 0.77-1.03 us
  extracted. Longer than a 1 us power-down at some corners, which then ends it: PD's fall opens the
  preset's switches and clears nos together.
- Attempt 8 (`.ci/run` on a clean clone of ec772b9, the boost of attempt 7 drawn in the core):
  every row of this entry met, in 443.6 CPU-minutes (128-173 in the runs of record before); on
  the CI machine of record `top` and `events` at tt ran past their 45-minute time-out and CI
  failed. The 64 units were 64 MOSFETs of the extracted netlist; the boost became kp_boost, a
  schematic block beside the core (the copy one m = 64 instance, its feed one 10.95 um strip of
  res_xhigh_po_0p35, the one-shot 175 um onto a 32/8 gate, the same RC as before). CI on that
  took as long (456.8 CPU-minutes): the slowness was mostly this machine's ("CI's CPU: ngspice's
  second thread", below). Side by side here the change costs 11-15% a run: `events` at tt 1723 s
  against 1495 s on 7a82637; kp_boost 2% of a 21 us cut of `wake`, the rest the core's
  anti-windup and XMSXN (11 MOSFETs).
- Kept: `preset` (the core extracted with a kp_pass and kp_boost; CI of 1f83b48) at tt /
  slow_cold / fast_hot: C_f −0.3 / 9.0 / 6.7 mV from its settled preset 1 us after a ramp, −0.7 / 6.3 / 7.7 mV
  1 us after PD rises from run with the amplifier wound to its floor; the one-shot 0.84 / 0.82 / 0.83 us.
  Before: about 0.5 V and 0.1 V.

## kp_ss: the pedestal after a supply ramp (seen, not fixed)
Seen (a block run of kp_ss alone after the same 100 ns ramp, PD high): nped 0.79 V 1 us after
the ramp at slow_cold and at ss, 1.62 V, -40 C, passives low (0.90 V at tt and fast_hot), so the
pedestal is 0.59 V, under the amplifier pair's common-mode floor, and `ramp_short` at slow_cold
wakes 4 us slower than from a power-down in regulation (13.45 against 9.4 us in `top_pd`, CI of
1f83b48).
Cause: C_b's switch to REF is one nfet 2/0.15; at VDD 1.62 V and -40 C its V_GS passing 0.9 V is
0.72 V and falls as nped rises. After a power-down from regulation nped is already at REF.
Tried: an lvt pfet 4/0.35 beside it on PDB (the preset switches' pair in kp_ea): nped 0.900 V by
1.1 us at every corner run, but `ref_late` at slow_cold then read 3.2592 V 20 us after PD falls,
out of its band (3.2764 V before, 3.2749 V with the core's changes alone): with REF late the
pedestal's earlier start changes a recovery that ends within 10 mV of the band's edge either way
(C_f's INM side follows REF up while PD is high and lifts nx 0.8 V past its preset, which the
replica cannot pull back). Not kept; the ramp's wake-up meets its rows without it. Next: a
ref_late recovery with margin (nx held against REF's rise in power-down), then this switch.

## The skip's relaxation cycle at the end of the soft start
Seen (`rewake` at ss, 1.62 V, -40 C, passives low, the core as its schematic, the preset boost
in): with the preset complete the first wake-up and the re-wake still entered kp_ovc's band and
cycled: HOLD high 25% of each microsecond, VOUT 3.22-3.35 V, for 6-10 us; the first wake-up left
the cycle at +1.3% and was still falling 0.11 %/us at 20 us.
Cause: the soft start's ramp leaves the integrator on the pass-on side by the ramp's current (the
gate 23 mV under its regulating level); where the ramp is fastest VOUT reaches kp_ovc's band.
Each skip then lasts until VOUT is about 100 mV under the falling threshold (OV's release and the
synchroniser, ~180 ns at 0.5 V/us), and the header's turn-on refills RAIL to 1.37 V, so VOUT swings
across regulation and its average error, what the integrator sees, stays near zero: nothing
unwinds the stored current.
Fix: while the soft start runs (SSDONE low), OV high sinks ~0.6 uA from INM, winding C_f towards
pass-off at about 60 mV/us of skip (anti-windup on the skip; kp_core's new port SSDONE). After
SSDONE the skip acts alone, as before: a faster unwinding after a load release would deepen the
return's dip (the linear loop's bound, design review D3). The same run: first wake-up 5.35 us
and 1.10%, re-wake 6.1 us and 1.13%, settled (-0.0035 %/us), ripple 3.1 mV (extracted core).

## CI's CPU: ngspice's second thread
Seen: `.ci/run` on a clean clone of 1f83b48, 8 cores, nothing else running: 3763 s of wall time and
456.8 CPU-minutes; `top` at tt 2670 s and `events` at tt 2612 s, both within a minute of their
45-minute time-out (on the CI machine of record ec772b9's ran past it, and CI failed). Side by
side on this machine: `events` at tt 1495 s on 7a82637 and 1723 s on 1f83b48 (+15%); `top` at tt
1157 s and 1284 s of wall time (+11%), with the same number of time points. The circuit before
the change took 1495 s for one `events` corner here, where CI's runs of record took 30-43
CPU-minutes for all three: most of the rise came with the machine, not the circuit.
Cause: ngspice here is built with OpenMP and runs two threads unless told (its spinit: "default
is 2"). A 3 us cut of `top` at tt alone: 150 s of wall time and 280 s of CPU with two threads, 170
s and 170 s with one; with eight runs sharing the cores the second thread buys no time.
Fix: `set num_threads=1` in every deck's control block, and in the decks model/blocks.py writes.
Then: `.ci/run` on a clean clone of d47de3e: 3880 s and 469.6 CPU-minutes, every figure the
same as on 1f83b48, but `events` at fast_hot ran past its 45-minute time-out and CI failed. In CI
one thread a run saved no CPU: with eight runs on the cores the second thread was not busy. The
time-outs are for a run that hangs: patience = 2 in signoff/kragen_pump.toml (and the crossing's
configuration) doubles them, `top` and `events` to 90 minutes. `.ci/run` on a clean clone of
7816bba: exit 0, 3593 s and 442.5 CPU-minutes, every figure the same (`events` at tt 2577 s, `top`
at tt 2642 s). The CPU budget stays missed (signoff/pending, ci_cpu_budget).
