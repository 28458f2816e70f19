* unpowered: a live REF and CLK on an unpowered macro (design review C5), a recorded run
* kragen_pump with every analog block as transistors (the drawn core extracted) and the sequencer
* as its kit cells' transistors; VDD not driven: the user's VDD domain off, held to ground only by
* rvdd (1 Mohm, the leakage of whatever else sits on that supply: an assumption), REF at 0.900 V
* through the bench's 1 kohm, CLK held high ({vdd}, the corner's supply for the user's powered
* logic, through 100 ohm: its worst static level), PD low or high (pd_level 0 or 1 times {vdd}).
* One operating point. Prints vdd_v (what VDD rises to), iref_ua (current that REF delivers),
* iclk_ua (current that CLK delivers) and vout_v. REF reaches p+ diffusions in VDD's n-well
* (kp_ss's bypass switch XMBP, kp_ea's preset switches XMSMP and XMSPP); CLK reaches gates only
* (kp_seq's NOR, kp_ckdet's inverter). Run by `make review-runs`, not in CI.
.include ../spice/kragen_pump.spice

.param pd_level=0
rvdd vdd 0 1meg
vref refs 0 0.9
rref refs ref 1k
vclk clks 0 {vdd}
rclk clks clk 100
vpd pds 0 {pd_level*vdd}
rpd pds pd 100
xdut vdd 0 ref clk pd vout kragen_pump
cload vout 0 100p
rload vout 0 66k

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
op
let vdd_v = v(vdd)
let iref_ua = -i(vref)*1e6
let iclk_ua = -i(vclk)*1e6
let vout_v = v(vout)
print vdd_v iref_ua iclk_ua vout_v
.endc
.end
