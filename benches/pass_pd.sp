* pass_pd: kp_pass in power-down and in run
* kp_pass from {vdd} through 1 ohm and 2 nH, one ammeter a copy. X1: PD high, GATE at VDD; X2: PD
* low, RAIL held at 1.2 V, then 1.3 V, gate swept; X3: PD rises at 3.2 us with RAIL near VDD and no
* load. Prints ipass_pd_na (X1's leakage), ipass_noheader_na (a pass pfet with no header, gate at
* VDD), trail_pd_ns (X3: PD to RAIL < 50 mV), gmp_ms and vgate_300ua_v at 0.3 mA, vgate_500ua_v and
* vheader_mv at 0.5 mA, and at RAIL 1.3 V vgate_500ua_rail13_v and dvgate_rail13_mv. PD drives
* HOLD in X1-X3 (HOLD = PD | skip). X4: PD low, GATE at VDD - 0.6 V (0.5 mA at tt), RAIL held at
* 1.2 V, HOLD from a kit nand2_1 (kp_seq's u_hold) whose input B toggles at 1.5 and 2.5 us: prints
* hold_cgate_ff (charge into HOLD over its rise / VDD), hold_rise_ns and hold_fall_ns (10-90% at
* HOLD), ipass_hold_na (X4's RAIL current, HOLD high, 2.2-2.4 us) and ipass_run_ua (HOLD low,
* 1.2-1.4 us).
.include ../spice/kp_pass.spice

* supply
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 2n

* X1: PD high, GATE at VDD, RAIL on its own pull-down
vm1 vdd vdd1 0
vpd1 pd1s 0 {vdd}
rpd1 pd1s pd1 100
vg1 g1s 0 {vdd}
rg1 g1s g1 100
x1 vdd1 0 pd1 pd1 g1 rail1 kp_pass

* no header: lvt pfet of the pass's kind, m = 28, as the pass device, gate at VDD, drain at 0 V
vm0 vdd vdd0 0
vd0 d0 0 0
xmp0 d0 vdd0 vdd0 vdd0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58

* X2: PD low, RAIL held at 1.2 V, gate swept (DC)
vm2 vdd vdd2 0
vpd2 pd2 0 0
vg2 g2s 0 {vdd}
rg2 g2s g2 100
vr2 rail2 0 1.2
x2 vdd2 0 pd2 pd2 g2 rail2 kp_pass

* X3: PD rises at 3.2 us, RAIL near VDD, no load; GATE to VDD with it
vm3 vdd vdd3 0
vpd3 pd3s 0 pulse(0 {vdd} 3.2u 1n 1n 10u 20u)
rpd3 pd3s pd3 100
vg3 g3s 0 pulse(0.9 {vdd} 3.2u 1n 1n 10u 20u)
rg3 g3s g3 100
x3 vdd3 0 pd3 pd3 g3 rail3 kp_pass

* X4: HOLD from a nand2_1 on its own supply (its current read apart), A high, B toggled
vm4 vdd vdd4 0
vpd4 pd4 0 0
vg4 g4 0 {vdd-0.6}
vr4 rail4 0 1.2
vsc4 vdds4 0 {vdd}
vb4s b4s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 2.5u 0 2.501u {vdd})
rb4 b4s b4 100
xnd4 vdds4 b4 0 0 vdds4 vdds4 hold4 sky130_fd_sc_hd__nand2_1
x4 vdd4 0 pd4 hold4 g4 rail4 kp_pass

.save i(vm1) i(vm0) i(vr2) v(vdd2) v(x2.ns) v(g2) v(pd3) v(rail3) v(rail1) v(hold4) v(vdd4) i(vr4) i(vsc4)

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 5u
meas tran ipass_pd avg i(vm1) from=2u to=3u
meas tran ipass_nh avg i(vm0) from=2u to=3u
meas tran trail trig v(pd3) val=0.8 rise=1 targ v(rail3) val=0.05 fall=1
let ipass_pd_na = ipass_pd*1e9
let ipass_noheader_na = ipass_nh*1e9
let trail_pd_ns = trail*1e9
echo "ipass_pd_na = $&ipass_pd_na"
echo "ipass_noheader_na = $&ipass_noheader_na"
echo "trail_pd_ns = $&trail_pd_ns"
* X4: HOLD's edges and the header's charge from the nand2_1's supply
let vx4 = -1
meas tran vx4 avg v(vdd4) from=1u to=1.4u
let h10 = 0.1*vx4
let h90 = 0.9*vx4
let thr1 = -1
let thr9 = -1
meas tran thr1 when v(hold4)=$&h10 rise=1 td=1.4u
meas tran thr9 when v(hold4)=$&h90 rise=1 td=1.4u
let thf9 = -1
let thf1 = -1
meas tran thf9 when v(hold4)=$&h90 fall=1 td=2.4u
meas tran thf1 when v(hold4)=$&h10 fall=1 td=2.4u
let qh = 0
meas tran qh integ i(vsc4) from=1.49u to=1.6u
let ihold = 0
meas tran ihold avg i(vr4) from=2.2u to=2.4u
let irun = 0
meas tran irun avg i(vr4) from=1.2u to=1.4u
if vx4 > 0
  if thr1 > 1.4u
    if thr9 > thr1
      let hold_rise_ns = (thr9 - thr1)*1e9
      echo "hold_rise_ns = $&hold_rise_ns"
    end
  end
  if thf9 > 2.4u
    if thf1 > thf9
      let hold_fall_ns = (thf1 - thf9)*1e9
      echo "hold_fall_ns = $&hold_fall_ns"
    end
  end
  let hold_cgate_ff = -qh/vx4*1e15
  echo "hold_cgate_ff = $&hold_cgate_ff"
  let ipass_hold_na = ihold*1e9
  let ipass_run_ua = irun*1e6
  echo "ipass_hold_na = $&ipass_hold_na"
  echo "ipass_run_ua = $&ipass_run_ua"
end
dc vg2 0 2 1m
let ip = i(vr2)
let vhd = v(vdd2) - v(x2.ns)
meas dc vg300 find v(g2) when ip=3e-4
meas dc vg500 find v(g2) when ip=5e-4
meas dc vhdr find vhd when ip=5e-4
echo "vgate_300ua_v = $&vg300"
let dip = deriv(ip)
meas dc di find dip at=$&vg300
let gmp_ms = -di*1e3
let vheader_mv = vhdr*1e3
echo "gmp_ms = $&gmp_ms"
echo "vheader_mv = $&vheader_mv"
echo "vgate_500ua_v = $&vg500"
* again at RAIL 1.3 V, the top of the dropout budget: a saturated pass needs a few mV more
set vg500s = $&vg500
alter vr2 dc = 1.3
dc vg2 0 2 1m
let ip = i(vr2)
meas dc vg500r13 find v(g2) when ip=5e-4
let dvg_rail13_mv = ($vg500s - vg500r13)*1e3
echo "vgate_500ua_rail13_v = $&vg500r13"
echo "dvgate_rail13_mv = $&dvg_rail13_mv"
.endc
.end
