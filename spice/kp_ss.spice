* kp_ss: soft start of the reference.
* Ports: VDD VSS PD SSDONE REF REFSS
*   REF    0.9 V from a buffered reference (through its source impedance); no DC current drawn.
*   REFSS  to the error amplifier's input network (R_in, with C_f behind it).
*   PD     high = off: input switch open (no current from REF), C_ss discharged.
*   SSDONE high = ramp done: S_ss shorts R_ss.
* R_ss*C_ss = 40 kohm * 9.8 pF = 0.39 us. The amplifier's network on REFSS (Z_m and R_in, about
* 440 kohm into the virtual ground at INM) draws little of the ramp's charge: loaded by kp_core,
* ss_tran prints the ramp's 63% time as 0.41 us at tt.
.subckt kp_ss VDD VSS PD SSDONE REF REFSS

* local inverters on VDD: PDB, SSDONEB (minimum devices; only gates to drive)
XMI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P SSDONEB SSDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N SSDONEB SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input transmission gate, open in PD. lvt pair: at 0.9 V and VDD 1.62 V, slow_cold, both
* devices have only 0.2-0.3 V of overdrive, so they are wide: the two gates in series are about 1 kohm there (ss_tran ron_kohm).
XMSN REF PDB NA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP REF PD NA VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R_ss: 4 separate res_high_po units, w = 0.69 um, l = 20 um, about 10 kohm each (325 ohm/sq
* body plus head): 40 kohm
XR1 NA NR1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR4 NR3 REFSS VSS sky130_fd_pr__res_high_po w=0.69 l=20

* S_ss: bypass transmission gate across R_ss, closed when SSDONE is high; same sizes as the input
* gate (the two are in series with REF after the ramp: under 1 kohm against R_in)
XMBN NA SSDONE REFSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBP NA SSDONEB REFSS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* C_ss: 4 separate cap_mim_m3_1 of 35 x 35 um, 2.45 pF each: 9.8 pF
XC1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC3 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC4 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* C_ss discharge in PD: nfet_01v8 (not lvt: it leaks against REFSS in run), a few kohm on 10 pF
XMD REFSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CNA NA VSS 5f
CREFSS REFSS VSS 5f
.ends kp_ss
