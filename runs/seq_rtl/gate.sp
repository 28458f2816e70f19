* seq_rtl_gate: the sequencer in the whole-circuit drop-in's setting, kp_seq as its kit cells' transistors
* One of a pair of decks (gate.sp, rtl.sp), equal but for the sequencer's line and title: the
* RTL drop-in kp_seq_rtl against the gate netlist's transistors kp_seq; `make seq-rtl-compare`
* runs both at tt (runs/seq_rtl.toml). VDD through 1 ohm and 2 nH; CLK 20 MHz (high 11-35 ns of each period), PD,
* OV and LOST through 100 ohm with 1 ns edges. CKPUMP drives kp_clkdrv (1.2 V rail, 20 pF on each
* output), SSDONE kp_ss, PDI four kit inv_1 inputs. Timeline: PD high to 1.012 us; OV high
* 14.513-15.013 us (after SSDONE); LOST high 15.513-15.764 us (with the clock running: a reset);
* end 16.5 us. Prints (times at VDD/2):
*   ssdone_us          PD falling to SSDONE rising (2 + 2^8 clk_n edges)
*   ck_rise_ns         CLK's fall at 10.035 us to CKPUMP's rise; ck_fall_ns CLK's rise at
*                      10.061 us to CKPUMP's fall; ck_pw_ns the pulse's width
*   ck_tr_ns, ck_tf_ns CKPUMP's 20-80% rise and fall times there
*   ss_clk_ns          the clk_n edge that sets SSDONE (CLK falling) to SSDONE rising
*   pdi_clk_ns         the clk_n edge that raises run to PDI falling
*   ov_skipped         CKPUMP pulses missing between the last before OV's effect and the first
*                      after (10 by the RTL: OV seen at 14.535 us skips 14.585 ... 15.035)
*   ov_ckpump_max_v    CKPUMP's highest level 14.6-15.0 us, inside the skip
*   lost_pdi_ns        LOST rising to PDI rising; lost_ssdone_ns LOST rising to SSDONE falling
*   lost_release_ns    LOST falling to PDI falling (two clk_n edges: about 2 periods)
.include ../../spice/kp_clkdrv.spice
.include ../../spice/kp_ss.spice
.include ../../spice/kp_seq.spice

.param tck=50n
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n

Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 24n {tck})
Rclk clks clk 100
Vpd pds 0 pwl(0 {vdd} 1.012u {vdd} 1.013u 0)
Rpd pds pd 100
Vov ovs 0 pwl(0 0 14.513u 0 14.514u {vdd} 15.013u {vdd} 15.014u 0)
Rov ovs ov 100
Vlost losts 0 pwl(0 0 15.513u 0 15.514u {vdd} 15.764u {vdd} 15.765u 0)
Rlost losts lost 100

Xdut vdd 0 clk pd ov lost ckpump ssdone pdi hold kp_seq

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

.save v(vdd) v(clk) v(pd) v(ov) v(lost) v(ckpump) v(ssdone) v(pdi)

.control
tran 1n 16.5u
rusage totaltime
let tck = 50n
let vddm = -1
meas tran vddm avg v(vdd) from=0.2u to=0.9u
let half = vddm/2
let lo = 0.2*vddm
let hi = 0.8*vddm
let t_pdf = -1
meas tran t_pdf when v(pd)=$&half fall=1
let t_ss = -1
meas tran t_ss when v(ssdone)=$&half rise=1 td=1.0u
let t_cf = -1
meas tran t_cf when v(clk)=$&half fall=1 td=10.0u
let t_cr = -1
meas tran t_cr when v(clk)=$&half rise=1 td=10.04u
let t_kr = -1
meas tran t_kr when v(ckpump)=$&half rise=1 td=10.0u
let t_kf = -1
meas tran t_kf when v(ckpump)=$&half fall=1 td=10.04u
let t_k20 = -1
meas tran t_k20 when v(ckpump)=$&lo rise=1 td=10.0u
let t_k80 = -1
meas tran t_k80 when v(ckpump)=$&hi rise=1 td=10.0u
let t_k80f = -1
meas tran t_k80f when v(ckpump)=$&hi fall=1 td=10.04u
let t_k20f = -1
meas tran t_k20f when v(ckpump)=$&lo fall=1 td=10.04u
let t_ssc = -1
meas tran t_ssc when v(clk)=$&half fall=1 td=13.85u
let t_pdi = -1
meas tran t_pdi when v(pdi)=$&half fall=1 td=1.0u
let t_pdic = -1
meas tran t_pdic when v(clk)=$&half fall=2 td=1.0u
let t_ov0 = -1
meas tran t_ov0 when v(ckpump)=$&half rise=1 td=14.52u
let t_ov1 = -1
meas tran t_ov1 when v(ckpump)=$&half rise=1 td=14.56u
let ovmax = -1
meas tran ovmax max v(ckpump) from=14.6u to=15.0u
let t_lr = -1
meas tran t_lr when v(lost)=$&half rise=1
let t_lpdi = -1
meas tran t_lpdi when v(pdi)=$&half rise=1 td=15.5u
let t_lss = -1
meas tran t_lss when v(ssdone)=$&half fall=1 td=15.5u
let t_lf = -1
meas tran t_lf when v(lost)=$&half fall=1
let t_lpdif = -1
meas tran t_lpdif when v(pdi)=$&half fall=1 td=15.77u

if t_ss > t_pdf
  let ssdone_us = (t_ss - t_pdf)*1e6
  echo "ssdone_us = $&ssdone_us"
end
if t_kr > t_cf
  let ck_rise_ns = (t_kr - t_cf)*1e9
  echo "ck_rise_ns = $&ck_rise_ns"
end
if t_kf > t_cr
  let ck_fall_ns = (t_kf - t_cr)*1e9
  let ck_pw_ns = (t_kf - t_kr)*1e9
  echo "ck_fall_ns = $&ck_fall_ns"
  echo "ck_pw_ns = $&ck_pw_ns"
end
if t_k80 > t_k20
  let ck_tr_ns = (t_k80 - t_k20)*1e9
  echo "ck_tr_ns = $&ck_tr_ns"
end
if t_k20f > t_k80f
  let ck_tf_ns = (t_k20f - t_k80f)*1e9
  echo "ck_tf_ns = $&ck_tf_ns"
end
if t_ss > t_ssc
  let ss_clk_ns = (t_ss - t_ssc)*1e9
  echo "ss_clk_ns = $&ss_clk_ns"
end
if t_pdi > t_pdic
  let pdi_clk_ns = (t_pdi - t_pdic)*1e9
  echo "pdi_clk_ns = $&pdi_clk_ns"
end
if t_ov1 > t_ov0
  let ov_skipped = floor((t_ov1 - t_ov0)/tck + 0.5) - 1
  echo "ov_skipped = $&ov_skipped"
end
if ovmax > -1
  echo "ov_ckpump_max_v = $&ovmax"
end
if t_lpdi > t_lr
  let lost_pdi_ns = (t_lpdi - t_lr)*1e9
  echo "lost_pdi_ns = $&lost_pdi_ns"
end
if t_lss > t_lr
  let lost_ssdone_ns = (t_lss - t_lr)*1e9
  echo "lost_ssdone_ns = $&lost_ssdone_ns"
end
if t_lpdif > t_lf
  let lost_release_ns = (t_lpdif - t_lf)*1e9
  echo "lost_release_ns = $&lost_release_ns"
end
.endc
.end
