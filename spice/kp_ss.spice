* kp_ss: reference soft start
* Ports: VDD VSS PD SSDONE REF REFSS. REF (0.9 V through its source impedance, no DC current
* drawn) charges C_ss through R_ss into REFSS, the amplifier's input network; SSDONE high closes
* S_ss across R_ss. PD high opens the input gate and discharges C_ss. R_ss C_ss = 40 kohm x
* 9.8 pF = 0.39 us; loaded by kp_core, ss_tran prints the ramp's 63% time as 0.41 us at tt.
.subckt kp_ss VDD VSS PD SSDONE REF REFSS

* local inverters: PDB, SSDONEB (minimum; gates only)
XMI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P SSDONEB SSDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N SSDONEB SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input gate, open in PD: lvt and wide, as at 0.9 V, slow_cold (VDD 1.62 V) both devices have
* only 0.2-0.3 V of overdrive; the two gates in series ~1 kohm there (ss_tran ron_kohm)
XMSN REF PDB NA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP REF PD NA VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R_ss: 4 res_high_po units 0.69 x 20 um, ~10 kohm each (body plus head): 40 kohm
XR1 NA NR1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR4 NR3 REFSS VSS sky130_fd_pr__res_high_po w=0.69 l=20

* S_ss, closed at SSDONE: sized as the input gate (the two in series after the ramp, under
* 1 kohm against R_in)
XMBN NA SSDONE REFSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBP NA SSDONEB REFSS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* C_ss: 4 MIM 35 x 35 um, 2.45 pF each: 9.8 pF
XC1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC3 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC4 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* C_ss discharge in PD: a few kohm on 10 pF; regular V_T, as an lvt would leak from REFSS in run
XMD REFSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
CNA NA VSS 5f
CREFSS REFSS VSS 5f
.ends kp_ss
