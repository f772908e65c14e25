* ==============================================================================
* reference.inc     Bench supplies and the compliance-limited IREF sink
* ==============================================================================
vvdd    VDD    0 {vdd}
vvddml  VDDML  0 {vdd_ml}
vvdddrv VDDDRV 0 {vdd_drv}
vvss    VSS    0 0

* The reference is an NMOS mirror, so an open IREF leg pulls the pin to
* ground instead of driving it negative. It has a supply of its own, so that
* the 10 uA it draws to set up the mirror stays out of the macro's VDD pin.
vvref   VREF_SUPPLY 0 {vdd}
iref_in VREF_SUPPLY NREF {iref_on*10u}
xmref   NREF   NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsink  IREF   NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rnref   NREF   VSS  100meg
.param iref_on=1
