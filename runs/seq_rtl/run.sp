* seq_rtl_run: the drop-in's start-state variant kp_seq_rtl_run
* kp_seq_rtl_run with PD low from t = 0 and the clock running: it must start at the end of the
* soft-start count (SSDONE high, PDI low, CKPUMP pulsing from the first clock period), and a PD
* pulse (2.012-2.512 us) must clear it and release it as kp_seq (PDI falling two clk_n edges after
* PD falls, SSDONE 2 + 2^8 edges after). Loads and sources as in gate.sp and rtl.sp. Prints:
*   start_ssdone_min_v   SSDONE's lowest level 0.01-2.0 us (high from the start)
*   start_pdi_max_v      PDI's highest level 0.01-2.0 us (low from the start)
*   start_ckpump_ns      t = 0 to CKPUMP's first rise (the first CLK fall is at 35 ns)
*   start_ckpump_pw_ns   that first pulse's width
*   pd_ssdone_fall_ns    PD rising to SSDONE falling; pd_pdi_rise_ns PD rising to PDI rising
*   pd_pdi_fall_ns       PD falling to PDI falling (the release)
*   pd_ssdone_us         PD falling to SSDONE rising
.include ../../spice/kp_clkdrv.spice
.include ../../spice/kp_ss.spice
.include ../../spice/kp_seq_rtl.spice

Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clks clk 100
Vpd pds 0 pwl(0 0 2.012u 0 2.013u {vdd} 2.512u {vdd} 2.513u 0)
Rpd pds pd 100

Xdut vdd 0 clk pd 0 0 ckpump ssdone pdi hold kp_seq_rtl_run

Vrail rail 0 1.2
Xck rail 0 ckpump p1 p1b p2 p2b kp_clkdrv
Cp1 p1 0 20p
Cp1b p1b 0 20p
Cp2 p2 0 20p
Cp2b p2b 0 20p
Vss2 vdd2 0 {vdd}
Vref refs 0 0.9
Rref refs ref 1k
Xss vdd2 0 pd ssdone ref refss kp_ss
Rload refss nl 50k
Cload nl 0 50p
Vpdi vdd3 0 {vdd}
Xpl1 pdi 0 0 vdd3 vdd3 npl1 sky130_fd_sc_hd__inv_1
Xpl2 pdi 0 0 vdd3 vdd3 npl2 sky130_fd_sc_hd__inv_1
Xpl3 pdi 0 0 vdd3 vdd3 npl3 sky130_fd_sc_hd__inv_1
Xpl4 pdi 0 0 vdd3 vdd3 npl4 sky130_fd_sc_hd__inv_1

.save v(vdd) v(clk) v(pd) v(ckpump) v(ssdone) v(pdi)

.control
tran 1n 16.5u
let vddm = -1
meas tran vddm avg v(vdd) from=0.2u to=1.9u
let half = vddm/2
let ssmin = -1
meas tran ssmin min v(ssdone) from=0.01u to=2.0u
let pdimax = -1
meas tran pdimax max v(pdi) from=0.01u to=2.0u
let t_k = -1
meas tran t_k when v(ckpump)=$&half rise=1
let t_kf = -1
meas tran t_kf when v(ckpump)=$&half fall=1 td=$&t_k
let t_pr = -1
meas tran t_pr when v(pd)=$&half rise=1
let t_pf = -1
meas tran t_pf when v(pd)=$&half fall=1
let t_ssf = -1
meas tran t_ssf when v(ssdone)=$&half fall=1
let t_pdir = -1
meas tran t_pdir when v(pdi)=$&half rise=1
let t_pdif = -1
meas tran t_pdif when v(pdi)=$&half fall=1 td=2.5u
let t_ssr = -1
meas tran t_ssr when v(ssdone)=$&half rise=1 td=2.5u
echo "start_ssdone_min_v = $&ssmin"
echo "start_pdi_max_v = $&pdimax"
if t_k > 0
  let start_ckpump_ns = t_k*1e9
  echo "start_ckpump_ns = $&start_ckpump_ns"
  if t_kf > t_k
    let start_ckpump_pw_ns = (t_kf - t_k)*1e9
    echo "start_ckpump_pw_ns = $&start_ckpump_pw_ns"
  end
end
if t_ssf > t_pr
  let pd_ssdone_fall_ns = (t_ssf - t_pr)*1e9
  echo "pd_ssdone_fall_ns = $&pd_ssdone_fall_ns"
end
if t_pdir > t_pr
  let pd_pdi_rise_ns = (t_pdir - t_pr)*1e9
  echo "pd_pdi_rise_ns = $&pd_pdi_rise_ns"
end
if t_pdif > t_pf
  let pd_pdi_fall_ns = (t_pdif - t_pf)*1e9
  echo "pd_pdi_fall_ns = $&pd_pdi_fall_ns"
end
if t_ssr > t_pf
  let pd_ssdone_us = (t_ssr - t_pf)*1e6
  echo "pd_ssdone_us = $&pd_ssdone_us"
end
.endc
.end
