* pair_offset: input pair offset
* The two nfet_01v8_lvt 30/3 of kp_oa's first stage alone (design review R8), as in kp_oa (same W,
* L, junction areas, one instance each), each diode-connected at 3 uA, sources and bodies at VSS.
* Prints vos_mv, the V_GS difference, and vgs_v. One mismatch sample a run; over the row's 200
* samples (sigma of a sigma 5%; 40 would scatter 11%) its sigma is the pair's offset sigma, which
* the kit's 5.456 mV.um/sqrt(W L) a device puts at 7.72 mV/sqrt(90) = 0.81 mV.
vsup vdd 0 {vdd}
i1 vdd g1 3u
i2 vdd g2 3u
xm1 g1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2 g2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
op
let vos_mv = (v(g1) - v(g2))*1e3
let vgs_v = v(g1)
print vos_mv vgs_v
.endc
.end
