* ea_ac: op-amp open-loop AC
* kp_oa in unity-gain feedback, broken at INM for AC by a 1 GH bench inductor and a bench level
* shift, so that OUT sits at this corner's regulating gate level (design review B3): the gate at
* which a second kp_pass, RAIL at 1.2 V, carries 0.25 mA (3 x 53 uA into the pump plus its losses,
* `top` at tt). OUT loads a kp_pass (RAIL at 1.2 V) and R_f + C_f to INM's AC ground; INP sees its
* 220 kohm; the op-amp's nodes carry the drawn core's extracted wiring. Prints gbw_mhz (unity-gain frequency of T = -v(out)/v(inm)) and pm_deg; measures a0_db.
.include ../spice/kp_bias.spice
.include ../spice/kp_ea.spice
.include ../spice/kp_pass.spice
* level shift: a start value, set by the control block
.param vshift=0.25

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xb vdd 0 pd nbias kp_bias

* unity-gain loop
vref ref 0 0.9
rrefs ref inp 220k
xoa vdd 0 nbias inp inm out kp_oa
lbrk out outl 1g
vsh outl inmdc {vshift}
rdc inmdc inm 1
cinj inm inj 1
vinj inj 0 dc 0 ac 1
* loads of OUT: pass gate, R_f + C_f to INM's AC ground
xps vdd 0 pd pd out rail kp_pass
vrail rail 0 1.2
xrf out nfl 0 kp_rn
xrf2 nfl nfm 0 kp_rn
xcfl nfm ref sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8

* wiring of the drawn core at the op-amp's nodes (Magic's extraction of kp_core, signoff extract,
* rounded): the Miller plates' own met4-met3 overlap beside C_C1 and C_C2, and each node to ground
cwc2 out xoa.o1a 100f
cwc1 xoa.aux xoa.o1b 100f
cw1a xoa.o1a 0 70f
cw1b xoa.o1b 0 63f
cwax xoa.aux 0 51f
cw2a xoa.o2a 0 20f
cw2b xoa.o2b 0 20f
cwo out 0 75f

* regulating gate level: a second pass device, gate swept
vgr gr 0 1.0
xpref vdd 0 pd pd gr railr kp_pass
vrailr railr 0 1.2

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
dc vgr 0.3 1.8 10m
let irail = i(vrailr)
meas dc vg_reg_v when irail=0.25m
let shift = vg_reg_v - 0.9
alter vsh dc = shift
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
* phase at the crossover taken into (-360, 0]: the loop's poles only lag, so a phase above 0
* means a right-half-plane pole (e.g. a Miller cap on the wrong first-stage output), no margin
let ph_lag = ph_ugf - 360*ceil(ph_ugf/360)
let pm_deg = 180 + ph_lag
meas ac ph_dc_deg find tph at=100
print gbw_mhz pm_deg
.endc
.end
