# Design failures

Each design failure met while building kragen-pump: what was seen, its cause, and the fix. Figures
are schematic (ngspice on the kit's models) unless a note says otherwise.

## kp_ss: soft-start time constant set without the network's load
Seen: the first cut of kp_ss sized R_ss·C_ss alone for τ ≈ 1.5 µs; with the amplifier's input
network hanging on REFSS the ramp came out slower and its shape was not a single exponential.
Cause: R_ss also charges C_f through R_in, so the network adds to C_ss.
Fix: R_ss = 40 kΩ (four 10 kΩ units) with C_ss = 9.8 pF; `ss_tran` prints τ 1.41 / 1.78 / 1.02 µs
at tt / slow_cold / fast_hot, loaded by the network.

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
