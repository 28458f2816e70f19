* top_pd: power-down and second wake-up
* kragen_pump as in bench `top` (same bench conventions), but with the sequencer as its RTL in
* Icarus (kragen_pump_rtl, d_cosim), for CI's time: its rows are about the analog power-down and
* wake-up; the sequencer's transistors are shown at block level by `seq_tran` (its count, its reset
* by PD) and `seq_ov` (pulse skipping, the reset by LOST), and in the whole circuit by `top`'s
* count. The RTL's bridges give kp_seq's delays (spice/kp_seq_rtl.spice). After the first
* wake-up PD rises from regulation for 1 us, the shortest power-down the datasheet allows (design
* review B1), with the load removed so PD alone must pull VOUT to ground; then PD falls with the
* load back, and the
* second wake-up starts from what that power-down left (the preset only partly done).
* Timeline (the post script takes the same times):
*   0 - 1 us         PD high
*   1 us             PD falls: first wake-up; SSDONE at 13.9 us; regulation read over 12.5-14.5 us
*   14.5 - 15.5 us   PD high, 50 uA load removed (over 10 ns)
*   15.5 us          PD falls, load back: second wake-up, judged against the regulated VOUT before
*                    14.5 us
*   29 us            end (the second SSDONE rises at 28.4 us)
* Prints ssdone_us and ssdone2_us (PD falling to SSDONE rising after each release; 12.876 us
* with this clock's phase, as in `top`), vcf_reg_v (C_f's INM - nx just before PD rises),
* vcf2_release_v and vcfp2_release_v (C_f's and C_f''s voltages at the second release).
.include ../spice/kragen_pump.spice
.include ../spice/kp_seq_rtl.spice

* supply and REF
vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges (high 1-25 ns of each period), a repeating PWL whose corners are
* breakpoints: two on each edge and seven 0.2 ns apart over the 1.4 ns after it, while clk_n and
* the sequencer's flops switch. They hold the step to 0.2 ns there, so a flop's clock-to-output
* and the next flop's data never share a step.
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
* PD: high to 1 us, and 14.5-15.5 us
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 14.5u 0 14.501u {vdd} 15.5u {vdd} 15.501u 0)
rpd pds pd 100

* the circuit
xdut vdd 0 ref clk pd vout kragen_pump_rtl

* the load: 100 pF, and 50 uA collapsing below 0.2 V, removed over 14.5-15.5 us
cload vout 0 100p
vlen len 0 pwl(0 1 14.5u 1 14.51u 0 15.5u 0 15.51u 1)
bload vout 0 i = 50u * v(len) * tanh(v(vout)/0.05)

* the drawn core's inner nets by their names in its extracted netlist (xea_nx is kp_ea's nx)
.save v(vout) i(vsup) v(vdd) v(pd) v(xdut.rail) v(xdut.gate) v(xdut.ssdone)
+ v(xdut.xcore.xea_nx) v(xdut.xcore.xea_ny) v(xdut.xcore.xea_inm) v(xdut.xcore.xea_inp)
* largest step 2 ns (the clock's breakpoints set it at the edges); records on a 1 ns grid
* chgtol 0.1 pC, as in `wake`, whose no-load case at fast_hot set it (failures log, "CI's CPU:
* the charge tolerance")
.option chgtol=1e-13
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 29u 0 2n
meas tran vddm avg v(vdd) from=0.2u to=0.9u
let half = vddm/2
meas tran t_pdf when v(pd)=half fall=1
meas tran t_pdf2 when v(pd)=half fall=2
meas tran t_ssd when v(xdut.ssdone)=half rise=1
meas tran t_ssd2 when v(xdut.ssdone)=half rise=2
let ssdone_us = (t_ssd - t_pdf)*1e6
let ssdone2_us = (t_ssd2 - t_pdf2)*1e6
meas tran inm_reg find v(xdut.xcore.xea_inm) at=14.4u
meas tran nx_reg find v(xdut.xcore.xea_nx) at=14.4u
meas tran inm_rel find v(xdut.xcore.xea_inm) at=15.5u
meas tran nx_rel find v(xdut.xcore.xea_nx) at=15.5u
meas tran inp_rel find v(xdut.xcore.xea_inp) at=15.5u
meas tran ny_rel find v(xdut.xcore.xea_ny) at=15.5u
let vcf_reg_v = inm_reg - nx_reg
let vcf2_release_v = inm_rel - nx_rel
let vcfp2_release_v = inp_rel - ny_rel
echo "ssdone_us = $&ssdone_us"
echo "ssdone2_us = $&ssdone2_us"
echo "vcf_reg_v = $&vcf_reg_v"
echo "vcf2_release_v = $&vcf2_release_v"
echo "vcfp2_release_v = $&vcfp2_release_v"
linearize
wrdata top_pd_nodes.dat v(xdut.rail) v(xdut.gate) v(xdut.ssdone) v(xdut.xcore.xea_inm)
+ v(xdut.xcore.xea_nx) v(xdut.xcore.xea_inp) v(xdut.xcore.xea_ny)
wrdata top.dat v(vout) i(vsup)
.endc
.end
