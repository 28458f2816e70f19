* seq_tran: kp_seq transient
* kp_seq as its kit cells' transistors, CKPUMP loaded by kp_clkdrv (1.2 V rail, 20 pF on each
* output), SSDONE by kp_ss on its own supply, PDI by four kit inv_1 inputs on their own supply,
* so the logic's current reads alone; OV and LOST tied low (bench seq_ov drives them). PD high for the
* first 1.012 us with CLK running, low until 14.545 us, then high to the end (15.5 us). Prints
* (times from VDD/2 crossings, VDD read at the pin):
*   ckpump_start_ns      PD falling to the first CKPUMP rising edge
*   ckpump_first_pw_ns   width of that first CKPUMP pulse; ckpump_pw_ns the width of the first
*                        pulse after 10 us; ckpump_first_pw_ratio = first/later (1 = full width,
*                        a clipped pulse would be a gating glitch)
*   ssdone_us            PD falling to SSDONE rising
*   ssdone_cycles        clk_n rising edges from PD falling to SSDONE rising, the one that sets
*                        SSDONE included (2 + 2^K by the RTL); ssdone_clkq_ns is the rest, the
*                        SSDONE flop's clock to output (small and positive: a rising edge)
*   ckpump_high_v, ckpump_low_v   CKPUMP levels while running (10-12 us)
*   pd_ckpump_pp_v, pd_ckpump_max_v   CKPUMP over the PD window 0.2-0.95 us, CLK running
*   pd_clkn_pp_v         the NOR output clk_n over that window
*   pd_state_pp_max_v    largest peak-to-peak of any flop output (sync1, run, ovs, cnt[7:0],
*                        SSDONE) and of PDI and HOLD
*                        over that window. CLK reaches only the NOR: with clk_n and every flop
*                        output static, every other net of the block, a function of them and
*                        of PD, is static too
*   pd_ssdone_max_v      SSDONE's highest level in that window
*   done_state_pp_max_v  the same flop outputs, 13.95-14.45 us: the counter stopped after SSDONE
*   pd2_ssdone_fall_ns, pd2_ckpump_fall_ns   PD rising at 14.545 us (CKPUMP high then) to SSDONE
*                        and CKPUMP falling
*   pd2_ckpump_pp_v, pd2_clkn_pp_v, pd2_state_pp_max_v   as above over 14.7-15.5 us, in PD again
*   pdi_fall_ns          PD falling to PDI falling (the release, two clk_n edges later)
*   pdi_fall_clk_ns      the clk_n edge that raises run to PDI falling (clk_n at VDD/2)
*   pd_pdi_min_v         PDI's lowest level in the PD window (held high)
*   run_pdi_max_v        PDI's highest level 2-14 us (held low while running)
*   pd2_pdi_rise_ns      PD rising at 14.545 us to PDI rising
*   pd_hold_min_v, run_hold_max_v, hold_fall_clk_ns, pd2_hold_rise_ns   HOLD as PDI (OV low:
*                        HOLD = PDI): held high in PD, low 2-14 us, the release edge to its
*                        fall, PD rising to its rise
*   ipd_logic_na         average VDD current, 0.5-0.9 us (PD high, CLK running: 8 clock periods)
*   ipd2_logic_na        the same over 14.7-15.5 us (16 periods), after a run
*   irun_logic_ua        average VDD current, 5-10 us (counting, CKPUMP running)
.include ../spice/kp_seq.spice
.include ../spice/kp_clkdrv.spice
.include ../spice/kp_ss.spice

.param tck=50n

* supply: {vdd} through 1 ohm and 2 nH
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n

* CLK 20 MHz, high 11-35 ns of each period; PD falls at 1.012 us with CLK high, so clk_n first
* rises at the next CLK fall (1.035 us); PD rises at 14.545 us, 9 ns after a CLK fall, with
* CKPUMP high. Both through 100 ohm, 1 ns edges
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 24n {tck})
Rclk clks clk 100
Vpd pds 0 pwl(0 {vdd} 1.012u {vdd} 1.013u 0 14.545u 0 14.546u {vdd})
Rpd pds pd 100

Xdut vdd 0 clk pd 0 0 ckpump ssdone pdi hold kp_seq

* PDI's load: four kit inv_1 inputs (the analog blocks' power-down gates), on their own supply
Vpdi vdd3 0 {vdd}
Xpl1 pdi 0 0 vdd3 vdd3 npl1 sky130_fd_sc_hd__inv_1
Xpl2 pdi 0 0 vdd3 vdd3 npl2 sky130_fd_sc_hd__inv_1
Xpl3 pdi 0 0 vdd3 vdd3 npl3 sky130_fd_sc_hd__inv_1
Xpl4 pdi 0 0 vdd3 vdd3 npl4 sky130_fd_sc_hd__inv_1
* HOLD's load: the header's gate (pass_pd hold_cgate_ff, tt) and kp_ea's HOLDB inverter
Chold hold 0 160f
Xhl1 hold 0 0 vdd3 vdd3 nhl1 sky130_fd_sc_hd__inv_1

* CKPUMP's load: kp_clkdrv on a 1.2 V rail (the pump rail's middle), 20 pF on each output
Vrail rail 0 1.2
Xck rail 0 ckpump p1 p1b p2 p2b kp_clkdrv
Cp1 p1 0 20p
Cp1b p1b 0 20p
Cp2 p2 0 20p
Cp2b p2b 0 20p

* SSDONE's load: kp_ss on its own supply, REF 0.9 V through 1 kohm, REFSS into 50 kohm and
* 50 pF
Vss2 vdd2 0 {vdd}
Vref refs 0 0.9
Rref refs ref 1k
Xss vdd2 0 pd ssdone ref refss kp_ss
Rload refss nl 50k
Cload nl 0 50p

.save v(vdd) v(clk) v(pd) v(ckpump) v(ssdone) v(pdi) v(hold) i(vsup)
.save v(xdut.clk_n) v(xdut.sync1) v(xdut.run) v(xdut.ovs)
.save v(xdut.cnt_0) v(xdut.cnt_1) v(xdut.cnt_2) v(xdut.cnt_3)
.save v(xdut.cnt_4) v(xdut.cnt_5) v(xdut.cnt_6) v(xdut.cnt_7)

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* analysis inside .control: a .tran line beside the block would run twice
tran 1n 15.5u
* logic threshold: half the supply at the macro's VDD pin
let vddm = -1
meas tran vddm avg v(vdd) from=0.2u to=0.95u
let half = vddm/2
let tck = 50n
* a failed meas keeps its previous value, so each starts at a sentinel and a figure prints only
* if every measurement it uses succeeded
let t_pdf = -1
meas tran t_pdf when v(pd)=$&half fall=1
let t_pdr = -1
meas tran t_pdr when v(pd)=$&half rise=1 td=2u
let t_e1 = -1
meas tran t_e1 when v(xdut.clk_n)=$&half rise=1 td=1.0u
let t_ckr = -1
meas tran t_ckr when v(ckpump)=$&half rise=1 td=1.0u
let t_ckf = -1
meas tran t_ckf when v(ckpump)=$&half fall=1 td=1.0u
let t_ckr2 = -1
meas tran t_ckr2 when v(ckpump)=$&half rise=1 td=10u
let t_ckf2 = -1
meas tran t_ckf2 when v(ckpump)=$&half fall=1 td=10.04u
let t_ss = -1
meas tran t_ss when v(ssdone)=$&half rise=1 td=1.0u
let t_ssf = -1
meas tran t_ssf when v(ssdone)=$&half fall=1 td=2u
let t_ckf3 = -1
meas tran t_ckf3 when v(ckpump)=$&half fall=1 td=14.54u
let t_pdi = -1
meas tran t_pdi when v(pdi)=$&half fall=1 td=1.0u
let t_e2 = -1
meas tran t_e2 when v(xdut.clk_n)=$&half rise=2 td=1.0u
let t_pdir = -1
meas tran t_pdir when v(pdi)=$&half rise=1 td=14.5u
let pd_pdi = -1
meas tran pd_pdi min v(pdi) from=0.2u to=0.95u
let pd_hold = -1
meas tran pd_hold min v(hold) from=0.2u to=0.95u
let run_hold = -1
meas tran run_hold max v(hold) from=2u to=14u
let t_hof = -1
meas tran t_hof when v(hold)=$&half fall=1 td=1.0u
let t_hor = -1
meas tran t_hor when v(hold)=$&half rise=1 td=14.5u
let run_pdi = -1
meas tran run_pdi max v(pdi) from=2u to=14u
let ck_hi = -1
meas tran ck_hi max v(ckpump) from=10u to=12u
let ck_lo = -1
meas tran ck_lo min v(ckpump) from=10u to=12u
let pd_ck = -1
meas tran pd_ck pp v(ckpump) from=0.2u to=0.95u
let pd_ckmax = -1
meas tran pd_ckmax max v(ckpump) from=0.2u to=0.95u
let pd_clkn = -1
meas tran pd_clkn pp v(xdut.clk_n) from=0.2u to=0.95u
let pd_ss = -1
meas tran pd_ss max v(ssdone) from=0.2u to=0.95u
let pd2_ck = -1
meas tran pd2_ck pp v(ckpump) from=14.7u to=15.5u
let pd2_clkn = -1
meas tran pd2_clkn pp v(xdut.clk_n) from=14.7u to=15.5u
let i_pd = 1
meas tran i_pd avg i(vsup) from=0.5u to=0.9u
let i_pd2 = 1
meas tran i_pd2 avg i(vsup) from=14.7u to=15.5u
let i_run = 1
meas tran i_run avg i(vsup) from=5u to=10u

* largest flop-output peak-to-peak in each window; a failed meas leaves the sentinel 1e3, which
* is not printed
let pd_st = 0
let dn_st = 0
let pd2_st = 0
foreach n xdut.sync1 xdut.run xdut.ovs pdi hold xdut.cnt_0 xdut.cnt_1 xdut.cnt_2 xdut.cnt_3 xdut.cnt_4 xdut.cnt_5 xdut.cnt_6 xdut.cnt_7 ssdone
  let pp1 = 1e3
  meas tran pp1 pp v($n) from=0.2u to=0.95u
  let pd_st = max(pd_st, pp1)
  let pp2 = 1e3
  meas tran pp2 pp v($n) from=13.95u to=14.45u
  let dn_st = max(dn_st, pp2)
  let pp3 = 1e3
  meas tran pp3 pp v($n) from=14.7u to=15.5u
  let pd2_st = max(pd2_st, pp3)
end

if t_pdf > 0
  if t_ckr > 0
    let ckpump_start_ns = (t_ckr - t_pdf)*1e9
    echo "ckpump_start_ns = $&ckpump_start_ns"
  end
  if t_ss > 0
    let ssdone_us = (t_ss - t_pdf)*1e6
    echo "ssdone_us = $&ssdone_us"
  end
end
if t_e1 > 0
  if t_ss > t_e1
    let ssdone_cycles = 1 + floor((t_ss - t_e1)/tck + 0.5)
    let ssdone_clkq_ns = (t_ss - t_e1 - (ssdone_cycles - 1)*tck)*1e9
    echo "ssdone_cycles = $&ssdone_cycles"
    echo "ssdone_clkq_ns = $&ssdone_clkq_ns"
  end
end
if t_pdf > 0
  if t_pdi > t_pdf
    let pdi_fall_ns = (t_pdi - t_pdf)*1e9
    echo "pdi_fall_ns = $&pdi_fall_ns"
  end
end
if t_e2 > 0
  if t_pdi > t_e2
    let pdi_fall_clk_ns = (t_pdi - t_e2)*1e9
    echo "pdi_fall_clk_ns = $&pdi_fall_clk_ns"
  end
end
if pd_pdi > -1
  echo "pd_pdi_min_v = $&pd_pdi"
end
if pd_hold > -1
  echo "pd_hold_min_v = $&pd_hold"
end
if run_hold > -1
  echo "run_hold_max_v = $&run_hold"
end
if t_e2 > 0
  if t_hof > t_e2
    let hold_fall_clk_ns = (t_hof - t_e2)*1e9
    echo "hold_fall_clk_ns = $&hold_fall_clk_ns"
  end
end
if t_pdr > 0
  if t_hor > t_pdr
    let pd2_hold_rise_ns = (t_hor - t_pdr)*1e9
    echo "pd2_hold_rise_ns = $&pd2_hold_rise_ns"
  end
end
if run_pdi > -1
  echo "run_pdi_max_v = $&run_pdi"
end
if t_pdr > 0
  if t_pdir > t_pdr
    let pd2_pdi_rise_ns = (t_pdir - t_pdr)*1e9
    echo "pd2_pdi_rise_ns = $&pd2_pdi_rise_ns"
  end
end
if t_ckr > 0
  if t_ckf > t_ckr
    let ckpump_first_pw_ns = (t_ckf - t_ckr)*1e9
    echo "ckpump_first_pw_ns = $&ckpump_first_pw_ns"
    if t_ckr2 > 0
      if t_ckf2 > t_ckr2
        let ckpump_pw_ns = (t_ckf2 - t_ckr2)*1e9
        let ckpump_first_pw_ratio = ckpump_first_pw_ns/ckpump_pw_ns
        echo "ckpump_pw_ns = $&ckpump_pw_ns"
        echo "ckpump_first_pw_ratio = $&ckpump_first_pw_ratio"
      end
    end
  end
end
if t_pdr > 0
  if t_ssf > t_pdr
    let pd2_ssdone_fall_ns = (t_ssf - t_pdr)*1e9
    echo "pd2_ssdone_fall_ns = $&pd2_ssdone_fall_ns"
  end
  if t_ckf3 > t_pdr
    let pd2_ckpump_fall_ns = (t_ckf3 - t_pdr)*1e9
    echo "pd2_ckpump_fall_ns = $&pd2_ckpump_fall_ns"
  end
end
if ck_hi > 0
  echo "ckpump_high_v = $&ck_hi"
end
if ck_lo > -1
  echo "ckpump_low_v = $&ck_lo"
end
if pd_ck > -1
  echo "pd_ckpump_pp_v = $&pd_ck"
end
if pd_ckmax > -1
  echo "pd_ckpump_max_v = $&pd_ckmax"
end
if pd_clkn > -1
  echo "pd_clkn_pp_v = $&pd_clkn"
end
if pd_st < 1e3
  echo "pd_state_pp_max_v = $&pd_st"
end
if pd_ss > -1
  echo "pd_ssdone_max_v = $&pd_ss"
end
if dn_st < 1e3
  echo "done_state_pp_max_v = $&dn_st"
end
if pd2_ck > -1
  echo "pd2_ckpump_pp_v = $&pd2_ck"
end
if pd2_clkn > -1
  echo "pd2_clkn_pp_v = $&pd2_clkn"
end
if pd2_st < 1e3
  echo "pd2_state_pp_max_v = $&pd2_st"
end
if i_pd < 1
  let ipd_logic_na = -i_pd*1e9
  echo "ipd_logic_na = $&ipd_logic_na"
end
if i_pd2 < 1
  let ipd2_logic_na = -i_pd2*1e9
  echo "ipd2_logic_na = $&ipd2_logic_na"
end
if i_run < 1
  let irun_logic_ua = -i_run*1e6
  echo "irun_logic_ua = $&irun_logic_ua"
end
.endc
.end
