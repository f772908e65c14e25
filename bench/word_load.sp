word match-line load bench of tcam16x16
* ==============================================================================
* word_load.sp      Match-line load of the drawn word with its sense amplifier
* ==============================================================================

* Every bit of the word is written as a care bit (X = 1, Y = 0), so each bit
* holds one data device on against the line, the largest load a search sees.
* With the search lines low, the match-line source off and the reset released,
* a 20 uA bench current ramps the line, and the load is I/(dV/dt) between 0.15
* and 0.35 V, where a matching line crosses VREF. The preamplifier tail is
* biased so that its input shows the gate load it has during a search.

.param rs=1k

* ------------------------------------------------------------------------------
* Supplies and the word
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vml   vddml 0 {vdd}

xword vddml vdd 0 ml wl
+ s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0
+ s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0 s0
+ d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1
+ d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+ d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+ d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1
+ ref eval mlrst ole mclr vbp vbc vbs match cmp word

* ------------------------------------------------------------------------------
* Inputs through a source resistance
* ------------------------------------------------------------------------------
* search lines low, bit lines for X = 1 and Y = 0
Vs0   s0i   0 0
Rs0   s0i   s0 {rs}
Vd1   d1i   0 {vdd}
Rd1   d1i   d1 {rs}
Vd0   d0i   0 0
Rd0   d0i   d0 {rs}

* write the word, then hold the line at ground until the ramp starts
Vwl   wli   0 pwl(0 0 0.1n 0 0.15n {vdd} 2.1n {vdd} 2.15n 0)
Rwl   wli   wl {rs}
Vrst  rsti  0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
Rrst  rsti  mlrst {rs}

* match-line source off, steered to its sink, latch cleared
Veval evali 0 0
Reval evali eval {rs}
Vvbp  vbpi  0 {vdd}
Rvbp  vbpi  vbp {rs}
Vvbc  vbci  0 0
Rvbc  vbci  vbc {rs}
Vole  olei  0 0
Role  olei  ole {rs}
Vclr  clri  0 {vdd}
Rclr  clri  mclr {rs}

* preamplifier tail on, reference at the level of VREF
Vvbs  vbsi  0 {vdd - 0.6}
Rvbs  vbsi  vbs 10k
Vref  refi  0 0.22
Rref  refi  ref {rs}

* latch outputs loaded as in the array
Cmatch match 0 15f
Ccmp   cmp   0 2f

* ramp
Iml   0 ml pwl(0 0 2.6n 0 2.61n 20u)

* known load, measured the same way
Cknown known 0 50f
Iknown 0 known pwl(0 0 2.6n 0 2.61n 20u)
.ic v(known)=0

.control
set num_threads=1
tran 2p 5n
meas tran t_low  when v(ml)=0.15 rise=1 from=2.6n
meas tran t_high when v(ml)=0.35 rise=1 from=2.6n
meas tran k_low  when v(known)=0.15 rise=1
meas tran k_high when v(known)=0.35 rise=1
meas tran ml_start find v(ml) at=2.6n
let c_ml_ff  = 20e-6 * (t_high - t_low) / 0.2 * 1e15
let known_ff = 20e-6 * (k_high - k_low) / 0.2 * 1e15

* The figure is printed only if the 50 fF load reads within 1 % and the
* line started within 0.1 V of ground (the reset edge kicks it slightly below).
if abs(known_ff - 50) < 0.5 & abs(ml_start) < 0.1
  echo "c_ml_ff = $&c_ml_ff"
else
  echo "known load read as $&known_ff fF, line started at $&ml_start V"
end
.endc

.end
