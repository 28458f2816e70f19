kp_seq transient: power-down with the clock running, release, pump-clock start and SSDONE
* kp_seq as its kit-cell gate netlist (transistors). PD high for the first 1 us with CLK
* running, then low for 15 us. Figures:
*   ckpump_start_ns      PD falling (VDD/2) to the first CKPUMP rising edge (VDD/2)
*   ckpump_first_pw_ns   width of that first CKPUMP pulse (a clipped pulse would be a gating glitch)
*   ssdone_us            PD falling to SSDONE rising; ssdone_cycles is the same in clock periods
*   ckpump_high_v        CKPUMP high level while running (maximum over 10-12 us); ckpump_low_v
*   pd_ckpump_pp_v       peak-to-peak of CKPUMP over the PD window 0.2-0.95 us, with CLK running
*   pd_clkn_pp_v         the same for the NOR output clk_n, pd_cnt0_pp_v for flop cnt[0]
*   pd_ssdone_max_v      SSDONE's highest level in that window
*   done_cnt0_pp_v       flop cnt[0] peak-to-peak over 14-16 us: the counter stopped after SSDONE
*   ipd_logic_na         average VDD current, 0.5-0.9 us (PD high, CLK running)
*   irun_logic_ua        average VDD current, 5-10 us (counting, CKPUMP running)
.include ../spice/kp_seq.spice

* Supply: source, 1 ohm and 2 nH (bench convention).
Vsup vsrc 0 {vdd}
Rsup vsrc vl 1
Lsup vl vdd 2n

* CLK, 20 MHz square, and PD, each through 100 ohm with 1 ns edges. PD falls at 1.012 us,
* while CLK is high (clk_n then rises at the next CLK fall, 1.035 us).
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clks clk 100
Vpd pds 0 pwl(0 {vdd} 1.012u {vdd} 1.013u 0)
Rpd pds pd 100

Xdut vdd 0 clk pd ckpump ssdone kp_seq

* Loads: CKPUMP into the pump clock driver's input inverter (~10 fF); SSDONE into the gates of
* two transmission-gate switches (~20 fF).
Cck ckpump 0 10f
Css ssdone 0 20f

.save v(vdd) v(clk) v(pd) v(ckpump) v(ssdone) v(xdut.clk_n) v(xdut.cnt_0) i(vsup)
.tran 0.2n 16u

.control
run
* Logic threshold: half the supply at the macro's VDD pin.
let vddm = -1
meas tran vddm avg v(vdd) from=0.2u to=0.95u
let half = vddm/2
* Each figure is printed only if every measurement that it uses succeeded: a failed meas keeps
* the value that it had before, so each starts at a sentinel.
let t_pdf = -1
meas tran t_pdf when v(pd)=$&half fall=1
let t_ckr = -1
meas tran t_ckr when v(ckpump)=$&half rise=1 td=1.0u
let t_ckf = -1
meas tran t_ckf when v(ckpump)=$&half fall=1 td=1.0u
let t_ss = -1
meas tran t_ss when v(ssdone)=$&half rise=1 td=1.0u
let ck_hi = -1
meas tran ck_hi max v(ckpump) from=10u to=12u
let ck_lo = -1
meas tran ck_lo min v(ckpump) from=10u to=12u
let pd_ck = -1
meas tran pd_ck pp v(ckpump) from=0.2u to=0.95u
let pd_clkn = -1
meas tran pd_clkn pp v(xdut.clk_n) from=0.2u to=0.95u
let pd_cnt0 = -1
meas tran pd_cnt0 pp v(xdut.cnt_0) from=0.2u to=0.95u
let pd_ss = -1
meas tran pd_ss max v(ssdone) from=0.2u to=0.95u
let dn_cnt0 = -1
meas tran dn_cnt0 pp v(xdut.cnt_0) from=14u to=16u
let i_pd = 1
meas tran i_pd avg i(vsup) from=0.5u to=0.9u
let i_run = 1
meas tran i_run avg i(vsup) from=5u to=10u

if t_pdf > 0
  if t_ckr > 0
    let ckpump_start_ns = (t_ckr - t_pdf)*1e9
    echo "ckpump_start_ns = $&ckpump_start_ns"
  end
  if t_ss > 0
    let ssdone_us = (t_ss - t_pdf)*1e6
    let ssdone_cycles = (t_ss - t_pdf)/50n
    echo "ssdone_us = $&ssdone_us"
    echo "ssdone_cycles = $&ssdone_cycles"
  end
end
if t_ckr > 0
  if t_ckf > t_ckr
    let ckpump_first_pw_ns = (t_ckf - t_ckr)*1e9
    echo "ckpump_first_pw_ns = $&ckpump_first_pw_ns"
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
if pd_clkn > -1
  echo "pd_clkn_pp_v = $&pd_clkn"
end
if pd_cnt0 > -1
  echo "pd_cnt0_pp_v = $&pd_cnt0"
end
if pd_ss > -1
  echo "pd_ssdone_max_v = $&pd_ss"
end
if dn_cnt0 > -1
  echo "done_cnt0_pp_v = $&dn_cnt0"
end
if i_pd < 1
  let ipd_logic_na = -i_pd*1e9
  echo "ipd_logic_na = $&ipd_logic_na"
end
if i_run < 1
  let irun_logic_ua = -i_run*1e6
  echo "irun_logic_ua = $&irun_logic_ua"
end
.endc
.end
