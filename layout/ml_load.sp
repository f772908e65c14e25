* ml_load.sp        Match-line load of the drawn replica row
* ==============================================================================

* The replica row is the load of a word whose 16 bits all store a care bit.
* A bench current ramps its line from ground, and the load is I/(dV/dt)
* between 0.25 and 0.45 V, around the trip level of the replica comparator.
* The line starts from .ic because alone it floats up to 0.3 V on the gate
* leakage of the MDX devices, which are held on.

.param iml = 20u

Vdd vdd 0 {vdd}
xrow vdd 0 ml replica_row
Iml 0 ml pwl(0 0 10p {iml})
.ic v(ml)=0

.control
set num_threads=1
tran 1p 2n
meas tran t_low  when v(ml)=0.25 rise=1
meas tran t_high when v(ml)=0.45 rise=1
let ml_load_ff = 20e-6 * (t_high - t_low) / 0.2 * 1e15
echo "ml_load_ff = $&ml_load_ff"
.endc

.end
