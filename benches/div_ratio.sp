* div_ratio: divider ratio error
* Drives kp_div's VOUT at 3.300 V from a bench source; FB is left unloaded, as at DC in the circuit
* (R_in' ends at the op-amp's gate, behind C_f'). One mismatch sample a run. Prints ratio_err_pct
* = 100 (FB/VOUT / (3/11) - 1); its sigma over the row's samples is the VOUT model's divider term
* (architecture: Sizing budgets, 0.1%).
.include ../spice/kp_div.spice

vvout vout 0 3.3
xdiv vout fb 0 kp_div

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
op
let ratio_err_pct = 100*(v(fb)/v(vout)/(3/11) - 1)
print ratio_err_pct
.endc
.end
