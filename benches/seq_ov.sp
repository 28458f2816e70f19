* seq_ov: kp_seq's pulse skipping (OV) and its lost-clock reset (LOST)
* kp_seq as its kit cells' transistors, loaded as in seq_tran (CKPUMP by kp_clkdrv on a 1.2 V
* rail with 20 pF on each output, PDI by four kit inv_1 inputs; SSDONE by 80 fF; HOLD by 160 fF,
* the header's gate (pass_pd hold_cgate_ff, tt), and one inv_1 input, kp_ea's). CLK 20 MHz (high
* 11-35 ns of each period), PD, OV and LOST through 100 ohm with 1 ns edges. PD falls at
* 0.112 us; OV high 0.413-0.913 us; LOST high 1.013-1.264 us with the clock running (LOST falls
* 3.5 ns after a CLK rise, as the clock-loss timer releases on a level change). End 1.45 us.
* Prints (times at VDD/2):
*   ov_skipped          CKPUMP pulses missing between the last one before OV acts and the first
*                       after (the RTL: OV taken at the clk_n edge of 0.435 us skips the ten
*                       pulses of 0.485 ... 0.935 us)
*   ov_ckpump_max_v     CKPUMP's highest level 0.5-0.9 us, inside the skip
*   ov_pw_min_ns        the narrower of the pulses just before and just after the skip (a full
*                       pulse is about 25 ns: a clipped one would be a runt)
*   lost_pdi_ns         LOST rising to PDI rising
*   lost_ssdone_max_v   SSDONE's highest level 1.02-1.26 us (cleared; it was low already, K = 8)
*   lost_ckpump_max_v   CKPUMP's highest level 1.02-1.26 us (no pulse while LOST is high)
*   lost_release_ns     LOST falling to PDI falling (two clk_n edges: about 71 ns here)
*   ov_hold_rise_ns     CLK falling at 0.435 us (the edge that takes OV) to HOLD rising
*   ov_hold_fall_ns     CLK falling at 0.935 us (the edge that takes OV low) to HOLD falling
*   ov_hold_periods     HOLD's high time in clock periods (ten: as many as the pulses skipped)
*   ov_hold_lead_ns     HOLD rising ahead of the first skipped pulse's slot (t_ov0 + one period)
*   ov_hold_back_ns     HOLD falling ahead of the first pulse let through (both about a period
*                       less the delay: HOLD moves one period before the skip does, either end)
*   run_hold_max_v      HOLD's highest level 0.2-0.4 us (running, OV low)
*   lost_hold_ns        LOST rising to HOLD rising (OV low then: HOLD follows PDI)
.include ../spice/kp_seq.spice
.include ../spice/kp_clkdrv.spice

.param tck=50n
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n

Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 24n {tck})
Rclk clks clk 100
Vpd pds 0 pwl(0 {vdd} 0.112u {vdd} 0.113u 0)
Rpd pds pd 100
Vov ovs 0 pwl(0 0 0.413u 0 0.414u {vdd} 0.913u {vdd} 0.914u 0)
Rov ovs ov 100
Vlost losts 0 pwl(0 0 1.013u 0 1.014u {vdd} 1.264u {vdd} 1.265u 0)
Rlost losts lost 100

Xdut vdd 0 clk pd ov lost ckpump ssdone pdi hold kp_seq

Vrail rail 0 1.2
Xck rail 0 ckpump p1 p1b p2 p2b kp_clkdrv
Cp1 p1 0 20p
Cp1b p1b 0 20p
Cp2 p2 0 20p
Cp2b p2b 0 20p
Css ssdone 0 80f
Vpdi vdd3 0 {vdd}
Xpl1 pdi 0 0 vdd3 vdd3 npl1 sky130_fd_sc_hd__inv_1
Xpl2 pdi 0 0 vdd3 vdd3 npl2 sky130_fd_sc_hd__inv_1
Xpl3 pdi 0 0 vdd3 vdd3 npl3 sky130_fd_sc_hd__inv_1
Xpl4 pdi 0 0 vdd3 vdd3 npl4 sky130_fd_sc_hd__inv_1
* HOLD's load: the header's gate and kp_ea's HOLDB inverter
Chold hold 0 160f
Xhl1 hold 0 0 vdd3 vdd3 nhl1 sky130_fd_sc_hd__inv_1

.save v(vdd) v(clk) v(pd) v(ov) v(lost) v(ckpump) v(ssdone) v(pdi) v(hold)

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* analysis inside .control: a .tran line beside the block would run twice
tran 0.1n 1.45u
let tck = 50n
let vddm = -1
meas tran vddm avg v(vdd) from=0.02u to=0.1u
let half = vddm/2
* a failed meas keeps its previous value: each starts at a sentinel
let t_ov0 = -1
meas tran t_ov0 when v(ckpump)=$&half rise=1 td=0.42u
let t_ov0f = -1
meas tran t_ov0f when v(ckpump)=$&half fall=1 td=0.42u
let t_ov1 = -1
meas tran t_ov1 when v(ckpump)=$&half rise=1 td=0.46u
let t_ov1f = -1
* the fall of the pulse that ends the skip: the first after its rise
meas tran t_ov1f when v(ckpump)=$&half fall=1 td=$&t_ov1
let ovmax = -1
meas tran ovmax max v(ckpump) from=0.5u to=0.9u
let t_lr = -1
meas tran t_lr when v(lost)=$&half rise=1
let t_lpdi = -1
meas tran t_lpdi when v(pdi)=$&half rise=1 td=1.0u
let t_lf = -1
meas tran t_lf when v(lost)=$&half fall=1
let t_lpdif = -1
meas tran t_lpdif when v(pdi)=$&half fall=1 td=1.27u
let lss = -1
meas tran lss max v(ssdone) from=1.02u to=1.26u
let lck = -1
meas tran lck max v(ckpump) from=1.02u to=1.26u
let t_c0 = -1
meas tran t_c0 when v(clk)=$&half fall=1 td=0.43u
let t_c1 = -1
meas tran t_c1 when v(clk)=$&half fall=1 td=0.93u
let t_hr = -1
meas tran t_hr when v(hold)=$&half rise=1 td=0.42u
let t_hf = -1
meas tran t_hf when v(hold)=$&half fall=1 td=0.5u
let hrun = -1
meas tran hrun max v(hold) from=0.2u to=0.4u
let t_lhr = -1
meas tran t_lhr when v(hold)=$&half rise=1 td=1.0u

if t_ov0 > 0
  if t_ov1 > t_ov0
    let ov_skipped = floor((t_ov1 - t_ov0)/tck + 0.5) - 1
    echo "ov_skipped = $&ov_skipped"
    if t_ov0f > t_ov0
      if t_ov1f > t_ov1
        let ov_pw_min_ns = min(t_ov0f - t_ov0, t_ov1f - t_ov1)*1e9
        echo "ov_pw_min_ns = $&ov_pw_min_ns"
      end
    end
  end
end
if ovmax > -1
  echo "ov_ckpump_max_v = $&ovmax"
end
if t_lr > 0
  if t_lpdi > t_lr
    let lost_pdi_ns = (t_lpdi - t_lr)*1e9
    echo "lost_pdi_ns = $&lost_pdi_ns"
  end
end
if t_lf > 0
  if t_lpdif > t_lf
    let lost_release_ns = (t_lpdif - t_lf)*1e9
    echo "lost_release_ns = $&lost_release_ns"
  end
end
if lss > -1
  echo "lost_ssdone_max_v = $&lss"
end
if lck > -1
  echo "lost_ckpump_max_v = $&lck"
end
if t_c0 > 0
  if t_hr > t_c0
    let ov_hold_rise_ns = (t_hr - t_c0)*1e9
    echo "ov_hold_rise_ns = $&ov_hold_rise_ns"
  end
end
if t_c1 > 0
  if t_hf > t_c1
    let ov_hold_fall_ns = (t_hf - t_c1)*1e9
    echo "ov_hold_fall_ns = $&ov_hold_fall_ns"
  end
end
if t_hr > 0
  if t_hf > t_hr
    let ov_hold_periods = (t_hf - t_hr)/tck
    echo "ov_hold_periods = $&ov_hold_periods"
  end
  if t_ov0 > 0
    let ov_hold_lead_ns = (t_ov0 + tck - t_hr)*1e9
    echo "ov_hold_lead_ns = $&ov_hold_lead_ns"
  end
end
if t_hf > 0
  if t_ov1 > 0
    let ov_hold_back_ns = (t_ov1 - t_hf)*1e9
    echo "ov_hold_back_ns = $&ov_hold_back_ns"
  end
end
if hrun > -1
  echo "run_hold_max_v = $&hrun"
end
if t_lr > 0
  if t_lhr > t_lr
    let lost_hold_ns = (t_lhr - t_lr)*1e9
    echo "lost_hold_ns = $&lost_hold_ns"
  end
end
.endc
.end
