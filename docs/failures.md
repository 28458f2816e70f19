# Design failures

Each design failure met while building kragen-pump: what was seen, its cause, and the fix. Figures
are schematic (ngspice on the kit's models) unless a note says otherwise.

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
