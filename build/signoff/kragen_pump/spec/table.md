| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, typical: the whole circuit regulates VOUT to within 1.0% of 3.30 V | at least 3.267, at most 3.333 |  | V |  |  |  | not measured |
| Transistors, each corner: VOUT within 1.0% of 3.30 V | at least 3.267, at most 3.333 |  | V |  |  |  | not measured |
| Transistors, each corner: output ripple peak to peak | at most 20 |  | mV |  |  |  | not measured |
| Transistors, typical, 1.8 V, 27 C: supply current with the 50 uA load | at most 1 |  | mA |  |  |  | not measured |
| Transistors, fast, 1.98 V, 85 C: supply current while PD is high | at most 1 |  | uA |  |  |  | not measured |
| Transistors, each corner: from PD falling to VOUT within 1% of its final value | at most 20 |  | us |  |  |  | not measured |
| Transistors, each corner: wake-up in at most 10 us | at most 10 |  | us |  |  |  | not measured (stretch) |
| Transistors, each corner: after PD falls, cycle-averaged VOUT exceeds its final value by at most 3% | at most 3 |  | % |  |  |  | not measured |
| Transistors with the extracted core, each corner: a 9 mV reference step gives cycle-averaged VOUT overshoot | at most 15 |  | % |  |  |  | not measured |
| Transistors, each corner: the error amplifier's phase margin in unity-gain feedback, loaded as in the circuit | at least 45 |  | deg |  |  |  | not measured |
| Extracted core, typical, 27 C, 40 mismatch runs: amplifier input offset sigma, untrimmed | at most 1.5 |  | mV |  |  |  | not measured |
| Model, worst corner, 2000 samples with spreads from block mismatch runs: VOUT \|mean\|+3 sigma error, untrimmed | at most 1.5 |  | % |  |  |  | not measured |
| Model, worst corner: VOUT \|mean\|+3 sigma error within 1.0% | at most 1 |  | % |  |  |  | not measured (stretch) |
| Model against transistors, each corner: \|VOUT(model) - VOUT(transistors)\|, both run by one bench | at most 10 |  | mV |  |  |  | not measured |
| Model, each corner: output noise estimated from .noise (an estimate: ngspice has no periodic noise) | no limit |  | uV |  |  |  | not measured (stretch) |
| Amplifier model, each corner: phase margin from the dual single-Miller equations against ngspice AC | at most 10 |  | deg |  |  |  | not measured |
| Amplifier model, each corner: gain-bandwidth from the dual single-Miller equations against ngspice AC | at most 25 |  | % |  |  |  | not measured |
| Logic: failures of the self-checking bench and of the reset test in Icarus (an unknown output fails) | at most 0 |  |  |  |  |  | not measured |
| Logic, stock OpenROAD flow: worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic, stock OpenROAD flow: worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic, stock OpenROAD flow: routing and design-rule violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
