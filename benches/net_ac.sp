* net_ac: the feedback path at AC, VOUT -> kp_div -> FB -> kp_ea (op-amp in its type-II network) -> OUT
* (design review R7).  The core blocks as in kp_core, with REF = 0.9 V through its 1 kohm bench source
* and kp_ss's switches (REFSS), and OUT loading the real pass device (kp_pass, RAIL held at 1.2 V).
* DC: a bench servo sets VOUT so that the loop holds at its operating point: VOUT follows OUT through a
* 1 Gohm / 1 F low-pass (open above 1e-9 Hz), so that at AC the loop is broken at VOUT and the AC
* source drives VOUT alone.  kp_ss has SSDONE high (its bypass closed), as in regulation.
* Figures:
*   div_ph_1mhz_deg   phase of FB/VOUT at 1 MHz (lag positive), against its 0 deg at DC: at most 3
*   div_gain_err_pct  |FB/VOUT| at 1 MHz against 3/11
*   net_flat_db       |OUT/VOUT| at 1 MHz, in dB: ideally (3/11)(R_f/R_in)
*   net_ph_300k_deg   phase of OUT/VOUT at 300 kHz (a crossover of the loop budget); the ideal network
*                     (3/11) Z_f/(R_in' + Z_th), with the nominal elements, gives +2.6 deg there
*                     (-7.0 from the zero of R_f C_f, +9.7 from the Z_th doublet)
*   net_bw_mhz        where |OUT/VOUT| falls 3 dB below its value at 1 MHz: the amplifier's
*                     closed-loop bandwidth in the network (loop budget: at least 5 f_c)
.include ../spice/kp_bias.spice
.include ../spice/kp_ea.spice
.include ../spice/kp_div.spice
.include ../spice/kp_ss.spice
.include ../spice/kp_pass.spice

vsup vdd 0 {vdd}
vpd pd 0 0
vss_done ssdone 0 {vdd}
vref refs 0 0.9
rref refs ref 1k
xss vdd 0 pd ssdone ref refss kp_ss
xb vdd 0 pd nbias kp_bias
xea vdd 0 nbias pd ref fb refss out kp_ea
xdiv vout fb 0 kp_div
xpass vdd 0 pd out rail kp_pass
vrail rail 0 1.2

* DC servo of VOUT (bench only): OUT up -> VOUT down, as the pump and pass device do
rlp out outl 1g
clp outl 0 1
evs vsv 0 vol = '3.3 - 4*(v(outl) - 1.25)'
vac vsv vout dc 0 ac 1

.control
op
print v(vout) v(fb) v(out) v(refss) v(xea.inm) v(xea.inp)
ac dec 50 1k 100meg
let hdiv = v(fb)/v(vout)
let hnet = v(out)/v(vout)
let div_db = db(hdiv)
let div_ph = 180/pi*cph(hdiv)
let net_db = db(hnet)
let net_ph = 180/pi*cph(hnet)
meas ac ph1m find div_ph at=1e6
meas ac g1m find div_db at=1e6
meas ac n1m find net_db at=1e6
meas ac nph300 find net_ph at=3e5
let div_ph_1mhz_deg = -ph1m
let div_gain_err_pct = (10^(g1m/20)/(3/11) - 1)*100
let net_flat_db = n1m
let nbw = n1m - 3
meas ac bw_hz when net_db=$&nbw fall=1 from=1e6
let net_bw_mhz = bw_hz/1e6
let net_ph_300k_deg = nph300
echo "div_ph_1mhz_deg = $&div_ph_1mhz_deg"
echo "div_gain_err_pct = $&div_gain_err_pct"
echo "net_flat_db = $&net_flat_db"
echo "net_bw_mhz = $&net_bw_mhz"
echo "net_ph_300k_deg = $&net_ph_300k_deg"
.endc
.end
