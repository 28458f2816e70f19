* pump_reverse: pump reverse charge and ripple
* One copy: RAIL from a bench source at 1.2 V, CK 20 MHz 0/VDD through 100 ohm, 1 ns edges, PD low,
* VOUT loaded by 100 pF and a 53 uA sink that collapses below 0.2 V; VOUT and MID start from .ic
* near their steady state (rout_guess from VDD: 5k at 1.8 and 1.98 V, 12k at 1.62 V). Window
* 3.0-4.0 us (20 periods); at 4.0 us CK stops low, PD rises and RAIL ramps to 0 in 50 ns (as
* kp_pass's pull-down would). Prints:
*   vout_v, irail_ua         VOUT and rail current over the window
*   vout_drift_mv            mean VOUT of 3.5-4.0 us less that of 3.0-3.5 us
*   q_out_pc, q_fwd_n1_pc, q_rev_pc   charge a period: net to VOUT through the output PMOS,
*                            forward through stage 1's NMOS, reverse through all eight switches
*   reverse_pct              100 q_rev / q_out; rev_n1/p1/n2/p2_pct split by stage and type
*   ripple_mv                largest VOUT peak-to-peak of the last four periods
*   edge_ns                  slowest 10-90 % edge of P1 and P1B
*   cross_rise_v, cross_fall_v   P1 where P1 and P1B cross, on P1's rising and falling edges
*   pd_pull_us, xmpd_leak_na     PD to VOUT < 0.1 V; the pull-down's off current at 3.95 us
*   mid_pull_us, xmpm_leak_na    the same for MID's pull-down (PD to MID < 0.1 V)
* Switch currents are the devices' @m...[id], which ngspice gives as a magnitude whichever way
* the channel conducts; the direction is taken from drain and source voltages. Forward is
* input -> cap for the NMOS, cap -> output for the PMOS.
.include ../spice/kp_clkdrv.spice
.include ../spice/kp_pump.spice
.param rout_guess={vdd < 1.7 ? 12k : 5k}
vckr ckr 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
bck cks 0 v = v(ckr)*(time < 3.99u ? 1 : 0)
rck cks ck 100
vpds pds 0 pwl(0 0 4u 0 4.001u {vdd})
rpd pds pd 100
vrail rail 0 pwl(0 1.2 4u 1.2 4.05u 0)
xdrv rail 0 ck p1 p1b p2 p2b kp_clkdrv
xdut rail 0 pd p1 p1b p2 p2b vout kp_pump
cl vout 0 100p
bl vout 0 i = 53u*min(max(v(vout)/0.2, 0), 1)
.ic v(vout)={3.6-53u*rout_guess} v(xdut.mid)={2.4-53u*rout_guess/2}
.save v(vout) v(p1) v(p1b) v(p2) v(p2b) v(xdut.mid) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2)
+ v(rail) i(vrail) @m.xdut.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xmpm.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmn2b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* analysis inside .control: a .tran line beside the block would run twice
tran 0.1n 5u 0 0.2n
let in1a = @m.xdut.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id]
let in1b = @m.xdut.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
let ip1a = @m.xdut.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let ip1b = @m.xdut.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let in2a = @m.xdut.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[id]
let in2b = @m.xdut.xmn2b.msky130_fd_pr__nfet_g5v0d10v5[id]
let ip2a = @m.xdut.xmp2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let ip2b = @m.xdut.xmp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
* reverse parts: NMOS with its cap node above the stage input, PMOS with the stage output
* above its cap node; forward parts of stage 1's NMOS and of the output PMOS for the totals
let rn1 = in1a*(v(xdut.a1) gt v(rail)) + in1b*(v(xdut.b1) gt v(rail))
let rp1 = ip1a*(v(xdut.mid) gt v(xdut.a1)) + ip1b*(v(xdut.mid) gt v(xdut.b1))
let rn2 = in2a*(v(xdut.a2) gt v(xdut.mid)) + in2b*(v(xdut.b2) gt v(xdut.mid))
let rp2 = ip2a*(v(vout) gt v(xdut.a2)) + ip2b*(v(vout) gt v(xdut.b2))
let fwn1 = in1a*(v(rail) gt v(xdut.a1)) + in1b*(v(rail) gt v(xdut.b1))
let iout = ip2a*(v(xdut.a2) gt v(vout)) + ip2b*(v(xdut.b2) gt v(vout)) - rp2
meas tran q_rn1 integ rn1 from=3u to=4u
meas tran q_rp1 integ rp1 from=3u to=4u
meas tran q_rn2 integ rn2 from=3u to=4u
meas tran q_rp2 integ rp2 from=3u to=4u
meas tran q_fn1 integ fwn1 from=3u to=4u
meas tran q_out integ iout from=3u to=4u
meas tran vout_avg avg v(vout) from=3u to=4u
meas tran irail_avg avg i(vrail) from=3u to=4u
let np = 20
let qo = q_out/np*1e12
let qrev = (q_rn1 + q_rp1 + q_rn2 + q_rp2)/np*1e12
let rpct = 100*qrev/qo
let rn1pct = 100*q_rn1/q_out
let rp1pct = 100*q_rp1/q_out
let rn2pct = 100*q_rn2/q_out
let rp2pct = 100*q_rp2/q_out
let qf1 = q_fn1/np*1e12
let iru = -irail_avg*1e6
meas tran va avg v(vout) from=3.0u to=3.5u
meas tran vb avg v(vout) from=3.5u to=4.0u
let drift = (vb - va)*1000
echo vout_v = $&vout_avg
echo vout_drift_mv = $&drift
echo irail_ua = $&iru
echo q_out_pc = $&qo
echo q_fwd_n1_pc = $&qf1
echo q_rev_pc = $&qrev
echo rev_n1_pct = $&rn1pct
echo rev_p1_pct = $&rp1pct
echo rev_n2_pct = $&rn2pct
echo rev_p2_pct = $&rp2pct
echo reverse_pct = $&rpct
meas tran pp1 pp v(vout) from=3.80u to=3.85u
meas tran pp2 pp v(vout) from=3.85u to=3.90u
meas tran pp3 pp v(vout) from=3.90u to=3.95u
meas tran pp4 pp v(vout) from=3.95u to=4.00u
let rip = pp1
if pp2 > rip
  let rip = pp2
end
if pp3 > rip
  let rip = pp3
end
if pp4 > rip
  let rip = pp4
end
let ripmv = rip*1000
echo ripple_mv = $&ripmv
* edges of P1 and P1B, 10-90 % of RAIL, within one period after 3.9 us
meas tran tr1 trig v(p1) val=0.12 rise=1 td=3.9u targ v(p1) val=1.08 rise=1 td=3.9u
meas tran tf1 trig v(p1) val=1.08 fall=1 td=3.9u targ v(p1) val=0.12 fall=1 td=3.9u
meas tran tr1b trig v(p1b) val=0.12 rise=1 td=3.9u targ v(p1b) val=1.08 rise=1 td=3.9u
meas tran tf1b trig v(p1b) val=1.08 fall=1 td=3.9u targ v(p1b) val=0.12 fall=1 td=3.9u
let e = tr1
if tf1 > e
  let e = tf1
end
if tr1b > e
  let e = tr1b
end
if tf1b > e
  let e = tf1b
end
let ens = e*1e9
echo edge_ns = $&ens
* P1 and P1B crossing, both edges (architecture: near RAIL/2)
meas tran tx1 when v(p1)=v(p1b) rise=1 td=3.9u
meas tran tx2 when v(p1)=v(p1b) fall=1 td=3.9u
meas tran vx1 find v(p1) at=tx1
meas tran vx2 find v(p1) at=tx2
echo cross_rise_v = $&vx1
echo cross_fall_v = $&vx2
meas tran ileak find @m.xdut.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id] at=3.95u
meas tran t01 when v(vout)=0.1 fall=1 td=4u
let tpd = (t01 - 4u)*1e6
let il = ileak*1e9
echo pd_pull_us = $&tpd
echo xmpd_leak_na = $&il
let ileakm = -1
meas tran ileakm find @m.xdut.xmpm.msky130_fd_pr__nfet_g5v0d10v5[id] at=3.95u
let t01m = -1
meas tran t01m when v(xdut.mid)=0.1 fall=1 td=4u
if t01m > 4u
  let tpdm = (t01m - 4u)*1e6
  echo mid_pull_us = $&tpdm
end
if ileakm > -1
  let ilm = ileakm*1e9
  echo xmpm_leak_na = $&ilm
end
.endc
.end
