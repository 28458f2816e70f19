* The cells of bench smoke_tmp
* kp_ss
.subckt kp_ss VDD VSS PD SSDONE REF REFSS
.ends kp_ss
