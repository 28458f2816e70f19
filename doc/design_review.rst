Design review: cases that held for the plan
===========================================

Cases raised against the plan in a second review of it (read from the plan and the
specification; nothing had been simulated), each entered here once a short run showed that it
held. Each names the row or bench that now covers it.

1. Power-down from regulation was never exercised
-------------------------------------------------

The plan's benches all started with PD high and VOUT already at 0 V, where the pump being off,
the load sink and the divider bring VOUT to ground by themselves. A missing or unconnected VOUT
pull-down in kp_pump would then pass every row: in use, PD rises with VOUT at 3.3 V, and VOUT
would fall only through the load (about 8 us at 50 uA) or through the divider's 1.1 Mohm with
100 pF (a time constant near 110 us) when the antenna switch draws little. The specification
asks for VOUT pulled to ground while PD is high. Nor was a wake-up from the charge that such a
power-down leaves ever run.

Covered by: the ``top`` bench raises PD from regulation with the 50 uA load removed, and wakes
the circuit again from that state, 3 us later, with the load back. Rows of the project's own
configuration: ``pd_pulldown`` (VOUT below 0.1 V within 2 us of PD rising), ``rewake`` (the
second wake-up to within 1% in at most 20 us) and ``rewake_overshoot`` (at most 3% over the
final value, which is the regulated VOUT before PD rose, not the end of the record). The pump's
block bench ``pump_reverse`` prints the pull-down time alone (``pd_pull_us``).
