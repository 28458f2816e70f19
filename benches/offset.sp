* offset: the error amplifier's input offset in its operating condition, one mismatch sample a run.
* The drawn core (kp_core: bias, amplifier in its network, divider) with REF = REFSS = 0.9 V; its GATE
* drives the real pass device (kp_pass), whose rail current into a bench load sets RAIL, and a bench
* source makes VOUT = 3 x RAIL (the pump's DC transfer), closing the loop at DC through the divider.
* At DC no current flows in R_in and R_in', so INM = REFSS and INP = FB, and the amplifier's input
* offset is v(INP) - v(INM).  Mismatch comes only from the row's samples (no seed here).
.include ../spice/kp_core.spice
.include ../spice/kp_pass.spice

vsup vdd 0 {vdd}
vpd pd 0 0
vref ref 0 0.9
xcore vdd 0 pd ref ref vout gate kp_core
xpass vdd 0 pd gate rail kp_pass
rrail rail 0 4.3k
evout vout 0 rail 0 3

.control
op
let vos = v(xcore.xea.inp) - v(xcore.xea.inm)
let vos_mv = vos*1e3
print vos_mv v(gate) v(rail) v(vout)
.endc
.end
