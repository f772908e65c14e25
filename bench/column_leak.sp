column standby leakage bench of tcam16x16
* ==============================================================================
* column_leak.sp    One write driver and its column of 16 cells in standby
* ==============================================================================
* The standby current of one bit column (16 cells and their write driver)
* against the data that its 16 words store. The driver's data flops hold
* DIN = DCARE = 1, the last data taken, and its enable is off as in standby
* (BIAS_EN and WLEN low). Case kN: the first N words store 0 (X = 0, Y = 1,
* opposite to the held data in both halves), the rest store 1 (X = 1, Y = 0,
* equal to it); dont_care stores X = Y = 0 in every word. The leakage bench
* holds one data set over the whole macro; this bench shows how the current
* of one column moves with the data. No row holds its figures.

.include build/xschem/tcam_cell.spice
.include build/xschem/wr_driver.spice

.param k=16 dc=0

* ------------------------------------------------------------------------------
* Supplies, each with its meter, and the held inputs
* ------------------------------------------------------------------------------
vvdd    VDD_SRC 0 {vdd}
vpin_vdd    VDD_SRC VDD    0
vpin_vdddrv VDD_SRC VDDDRV 0
vhold   HOLD 0 {vdd}
rdin    HOLD DIN   500
rdcare  HOLD DCARE 500
rclk    CLK  VSS   100
ren     EN   VSS   500
renb    HOLD ENB   500
vss     VSS  0 0

* word line, search lines and match line at their standby level
rwl     WL  VSS 500
rsl     SL  VSS 500
rslb    SLB VSS 500
rml     ML  VSS 500

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
xdrv CLK DIN DCARE EN ENB BLX BLXB BLY BLYB VDDDRV VSS wr_driver
xc0  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc1  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc2  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc3  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc4  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc5  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc6  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc7  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc8  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc9  ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc10 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc11 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc12 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc13 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc14 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell
xc15 ML SL SLB WL BLX BLXB BLY BLYB VDD VSS tcam_cell

* cells by .ic at the corner's supply; the flops hold DIN = DCARE = 1 with
* CLK low: master open to its input, Q high
.ic v(xc0.x)={vdd*(0 >= k)} v(xc0.xb)={vdd*(0 < k)} v(xc0.y)={vdd*(0 < k)*(1-dc)} v(xc0.yb)={vdd*(1-(0 < k)*(1-dc))}
.ic v(xc1.x)={vdd*(1 >= k)} v(xc1.xb)={vdd*(1 < k)} v(xc1.y)={vdd*(1 < k)*(1-dc)} v(xc1.yb)={vdd*(1-(1 < k)*(1-dc))}
.ic v(xc2.x)={vdd*(2 >= k)} v(xc2.xb)={vdd*(2 < k)} v(xc2.y)={vdd*(2 < k)*(1-dc)} v(xc2.yb)={vdd*(1-(2 < k)*(1-dc))}
.ic v(xc3.x)={vdd*(3 >= k)} v(xc3.xb)={vdd*(3 < k)} v(xc3.y)={vdd*(3 < k)*(1-dc)} v(xc3.yb)={vdd*(1-(3 < k)*(1-dc))}
.ic v(xc4.x)={vdd*(4 >= k)} v(xc4.xb)={vdd*(4 < k)} v(xc4.y)={vdd*(4 < k)*(1-dc)} v(xc4.yb)={vdd*(1-(4 < k)*(1-dc))}
.ic v(xc5.x)={vdd*(5 >= k)} v(xc5.xb)={vdd*(5 < k)} v(xc5.y)={vdd*(5 < k)*(1-dc)} v(xc5.yb)={vdd*(1-(5 < k)*(1-dc))}
.ic v(xc6.x)={vdd*(6 >= k)} v(xc6.xb)={vdd*(6 < k)} v(xc6.y)={vdd*(6 < k)*(1-dc)} v(xc6.yb)={vdd*(1-(6 < k)*(1-dc))}
.ic v(xc7.x)={vdd*(7 >= k)} v(xc7.xb)={vdd*(7 < k)} v(xc7.y)={vdd*(7 < k)*(1-dc)} v(xc7.yb)={vdd*(1-(7 < k)*(1-dc))}
.ic v(xc8.x)={vdd*(8 >= k)} v(xc8.xb)={vdd*(8 < k)} v(xc8.y)={vdd*(8 < k)*(1-dc)} v(xc8.yb)={vdd*(1-(8 < k)*(1-dc))}
.ic v(xc9.x)={vdd*(9 >= k)} v(xc9.xb)={vdd*(9 < k)} v(xc9.y)={vdd*(9 < k)*(1-dc)} v(xc9.yb)={vdd*(1-(9 < k)*(1-dc))}
.ic v(xc10.x)={vdd*(10 >= k)} v(xc10.xb)={vdd*(10 < k)} v(xc10.y)={vdd*(10 < k)*(1-dc)} v(xc10.yb)={vdd*(1-(10 < k)*(1-dc))}
.ic v(xc11.x)={vdd*(11 >= k)} v(xc11.xb)={vdd*(11 < k)} v(xc11.y)={vdd*(11 < k)*(1-dc)} v(xc11.yb)={vdd*(1-(11 < k)*(1-dc))}
.ic v(xc12.x)={vdd*(12 >= k)} v(xc12.xb)={vdd*(12 < k)} v(xc12.y)={vdd*(12 < k)*(1-dc)} v(xc12.yb)={vdd*(1-(12 < k)*(1-dc))}
.ic v(xc13.x)={vdd*(13 >= k)} v(xc13.xb)={vdd*(13 < k)} v(xc13.y)={vdd*(13 < k)*(1-dc)} v(xc13.yb)={vdd*(1-(13 < k)*(1-dc))}
.ic v(xc14.x)={vdd*(14 >= k)} v(xc14.xb)={vdd*(14 < k)} v(xc14.y)={vdd*(14 < k)*(1-dc)} v(xc14.yb)={vdd*(1-(14 < k)*(1-dc))}
.ic v(xc15.x)={vdd*(15 >= k)} v(xc15.xb)={vdd*(15 < k)} v(xc15.y)={vdd*(15 < k)*(1-dc)} v(xc15.yb)={vdd*(1-(15 < k)*(1-dc))}
.ic v(xdrv.xdin.m1)={vdd} v(xdrv.xdin.m2)=0 v(xdrv.xdin.mfb)={vdd} v(xdrv.xdin.s1)=0 v(xdrv.xdin.s2)={vdd} v(xdrv.xdin.sfb)=0
.ic v(xdrv.xcare.m1)={vdd} v(xdrv.xcare.m2)=0 v(xdrv.xcare.mfb)={vdd} v(xdrv.xcare.s1)=0 v(xdrv.xcare.s2)={vdd} v(xdrv.xcare.sfb)=0

.control
set num_threads=1
save i(vpin_vdd) i(vpin_vdddrv) v(blx) v(blxb) v(bly) v(blyb)
* Each case runs in a plot of its own, so the worst is kept in a variable.
* The operating point holds the cells and flops by .ic and solves the
* floating bit lines at DC, so the window after it is settled. Case kN has
* N words opposite to the held data; the last, written -1 in the
* list, stores don't care.
set worst = 0
foreach words 16 0 4 8 12 -1
  if $words lt 0
    alterparam k=16
    alterparam dc=1
  else
    alterparam k=$words
    alterparam dc=0
  end
  reset
  tran 0.1n 2n
  meas tran i_cells avg i(vpin_vdd)    from=1n to=2n
  meas tran i_drv   avg i(vpin_vdddrv) from=1n to=2n
  let column = (i_cells + i_drv)*1e9
  if $words lt 0
    set name = dont_care_na
  else
    set name = k{$words}_na
  end
  echo "$name = $&column"
  if column gt $worst
    set worst = $&column
  end
end
echo "column_worst_na = $worst"
.endc
.end
