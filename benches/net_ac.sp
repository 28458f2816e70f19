* net_ac: feedback path AC
* VOUT -> kp_div -> FB -> kp_ea (op-amp in its type-II network) -> OUT (design review R7): kp_core
* itself (extracted, as drawn), REF 0.9 V through 1 kohm and kp_ss's switches (SSDONE high, as in
* regulation), OUT loading a kp_pass (RAIL held at 1.2 V). A bench servo holds VOUT at the loop's
* operating point through a 1 Gohm / 1 F low-pass, so at AC the loop is broken at VOUT and the AC
* source drives VOUT alone. Prints:
*   div_ph_1mhz_deg   phase lag of FB/VOUT at 1 MHz (0 deg at DC): at most 3
*   div_gain_err_pct  |FB/VOUT| at 1 MHz against 3/11
*   net_flat_db       |OUT/VOUT| at 1 MHz, in dB: ideally (3/11)(R_f/R_in)
*   net_ph_300k_deg   phase of OUT/VOUT at 300 kHz (a crossover of the loop budget); the ideal
*                     network (3/11) Z_f/(R_in' + Z_th) gives -4.2 deg there (-13.9 from the
*                     zero of R_f C_f at 74 kHz, +9.7 from the Z_th doublet)
*   net_bw_mhz        where |OUT/VOUT| falls 3 dB below its 1 MHz value: the amplifier's
*                     closed-loop bandwidth in the network (loop budget: at least 5 f_c)
.include ../spice/kp_core.spice
.include ../spice/kp_ss.spice
.include ../spice/kp_pass.spice

* supply, REF, the core blocks
vsup vdd 0 {vdd}
vpd pd 0 0
vss_done ssdone 0 {vdd}
vref refs 0 0.9
rref refs ref 1k
xss vdd 0 pd ssdone ref refss kp_ss
xcore vdd 0 pd pd ssdone ref refss vout out ov npre kp_core
xpass vdd 0 pd pd out rail kp_pass
vrail rail 0 1.2

* VOUT servo: OUT up -> VOUT down, as the pass device and pump do
rlp out outl 1g
clp outl 0 1
evs vsv 0 vol = '3.3 - 4*(v(outl) - 1.25)'
vac vsv vout dc 0 ac 1

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
op
print v(vout) v(xcore.fb) v(out) v(refss)
ac dec 50 1k 100meg
let hdiv = v(xcore.fb)/v(vout)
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
