* preset: the integrator's preset in the shortest power-down (1 us), after a supply ramp and from run
* kp_core (drawn, extracted) with its kp_boost and its GATE loading a kp_pass, twice, as in the
* macro (HOLD on PD):
*   xa: VDD's source 0 -> {vdd} over 0-0.1 us with PD following it (the datasheet's power-up
*       sequence), REF 0.900 V through 1 kohm: C_f starts at 0 V, about 1 V from its preset
*   xb: on its own steady supply, PD low (run) to 4 us with VOUT at 3.25 V, 1.5% under regulation,
*       so the amplifier winds GATE and nx to its floor (the pass fully on, the farthest pass-on
*       state that run gives), then PD high from 4 us
* C_f's voltage is INM - nx. Prints
*   preset_ramp_mv  xa's C_f 1 us after VDD has arrived (1.1 us) less the same at 20 us (settled)
*   preset_run_mv   xb's C_f 1 us after PD rose (5 us) less the same at 20 us
*   (positive: nx short of its preset, the pass-on side that overshoots at the wake-up)
*   boost_us        the preset boost's one-shot (EN) in xb: PD's rise to EN's fall
*   vcf_set_v       xa's C_f at 20 us, the settled preset
.include ../spice/kp_core.spice
.include ../spice/kp_pass.spice
.include ../spice/kp_boost.spice

* xa: the supply ramp
vsup vsrc 0 pwl(0 0 0.1u {vdd})
rsup vsrc vdd 1
vrefa refa_s 0 0.9
rrefa refa_s refa 1k
bpda pda 0 v = v(vsrc)
xa vdd 0 pda pda 0 refa 0 0 gatea ova nprea kp_core
xba vdd 0 pda nprea kp_boost
xpa vdd 0 pda pda gatea raila kp_pass

* xb: from run
vsupb vddb 0 {vdd}
vrefb refb_s 0 0.9
rrefb refb_s refb 1k
vpdb pdbs 0 pwl(0 0 4u 0 4.001u {vdd})
rpdb pdbs pdb 100
vvoutb voutb 0 3.25
xb vddb 0 pdb pdb 0 refb refb voutb gateb ovb npreb kp_core
xbb vddb 0 pdb npreb kp_boost
xpb vddb 0 pdb pdb gateb railb kp_pass

.save v(xa.xea_inm) v(xa.xea_nx) v(xb.xea_inm) v(xb.xea_nx) v(xbb.en) v(pdb) v(vddb)
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 2n 20u 0 5n
let vcfa = v(xa.xea_inm) - v(xa.xea_nx)
let vcfb = v(xb.xea_inm) - v(xb.xea_nx)
meas tran a1 find vcfa at=1.1u
meas tran a2 find vcfa at=20u
meas tran b1 find vcfb at=5u
meas tran b2 find vcfb at=20u
meas tran vddbm find v(vddb) at=1u
let half = vddbm/2
meas tran t_pd when v(pdb)=half rise=1
meas tran t_en when v(xbb.en)=half fall=1 from=4u
let preset_ramp_mv = 1e3*(a1 - a2)
let preset_run_mv = 1e3*(b1 - b2)
let boost_us = (t_en - t_pd)*1e6
let vcf_set_v = a2
echo "preset_ramp_mv = $&preset_ramp_mv"
echo "preset_run_mv = $&preset_run_mv"
echo "boost_us = $&boost_us"
echo "vcf_set_v = $&vcf_set_v"
.endc
.end
