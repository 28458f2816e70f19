* ea_ac: the error amplifier's open-loop AC, loaded as in the circuit
* (1) kp_oa in unity-gain feedback, broken at its inverting input for AC: the loop gain
*     T = -v(out)/v(inm) gives pm_deg (at |T| = 1), gbw_mhz (the unity-gain frequency) and a0_db.
*     DC: INP at REF's 0.9 V; INM follows OUT through a 1 GH bench inductor and a bench level
*     shift of vshift, so OUT sits at the pass gate's regulating level (~0.25 V above REF) as in the
*     circuit.  OUT is loaded by the pass device (kp_pass, RAIL held at 1.2 V) and by the network's
*     R_f + C_f branch to an AC ground at INM's level; the inputs see their network resistances.
.include ../spice/kp_bias.spice
.include ../spice/kp_ea.spice
.include ../spice/kp_pass.spice
.param vshift=0.25

vdd vdd 0 {vdd}
vpd pd 0 0
xb vdd 0 pd nbias kp_bias

* ---- (1) unity-gain loop of the op-amp alone ----
vref ref 0 0.9
rrefs ref inp 220k
xoa vdd 0 nbias inp inm out kp_oa
lbrk out outl 1g
vsh outl inmdc {vshift}
rdc inmdc inm 1
cinj inm inj 1
vinj inj 0 dc 0 ac 1
* loads of OUT as in the circuit: the pass gate, and R_f + C_f of the network to INM's AC ground
xps vdd 0 pd out rail kp_pass
vrail rail 0 1.2
xrf out nfl 0 kp_rn
xrf2 nfl nfm 0 kp_rn
xcfl nfm ref sky130_fd_pr__cap_mim_m3_1 w=98.7 l=98.7

.control
op
print v(out) v(inm) v(inp) v(xoa.o1a) v(xoa.o1b) v(xoa.o2a) v(xoa.o2b) v(xoa.aux)
ac dec 40 10 1g
let t = -v(out)/v(inm)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=100
meas ac gbw_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + ph_ugf
print gbw_mhz pm_deg
.endc
.end
