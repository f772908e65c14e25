match-line load bench of tcam16x16
* ==============================================================================
* ml_load.sp        Match-line load of the drawn replica row
* ==============================================================================

* The replica row is the load of a word whose 16 bits all store a care bit.
* A 20 uA bench current ramps its line from ground, and the load is
* I/(dV/dt) between 0.25 and 0.45 V, around the trip level of the replica
* comparator. The line starts from .ic because alone it floats up to 0.3 V on
* the gate leakage of the MDX devices, which are held on.

Vdd vdd 0 {vdd}
xrow vdd 0 ml replica_row
Iml 0 ml pwl(0 0 10p 20u)
.ic v(ml)=0

* known load, measured the same way
Cknown known 0 50f
Iknown 0 known pwl(0 0 10p 20u)
.ic v(known)=0

.control
set num_threads=1
tran 1p 2n
meas tran t_low  when v(ml)=0.25 rise=1
meas tran t_high when v(ml)=0.45 rise=1
meas tran k_low  when v(known)=0.25 rise=1
meas tran k_high when v(known)=0.45 rise=1
let ml_load_ff = 20e-6 * (t_high - t_low) / 0.2 * 1e15
let known_ff   = 20e-6 * (k_high - k_low) / 0.2 * 1e15

* The figure is printed only if the 50 fF load reads within 1 %.
if abs(known_ff - 50) < 0.5
  echo "ml_load_ff = $&ml_load_ff"
else
  echo "known load read as $&known_ff fF"
end
.endc

.end
