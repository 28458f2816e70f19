.subckt tff VDD VSS CK EN RN Q QB
x_1_ EN s_0 VSS VSS VDD VDD n_0_ sky130_fd_sc_hd__xor2_1
x_2_ CK n_0_ RN VSS VSS VDD VDD s_0 sky130_fd_sc_hd__dfrtp_1
x_3_ s_0 VDD VSS VSS VDD VDD odd_name sky130_fd_sc_hd__nand2_1
x_4_ odd_name VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1
x_5_ VSS VSS VDD VDD x_5__HI_nc QB sky130_fd_sc_hd__conb_1
.ends tff
