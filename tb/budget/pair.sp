* dulrms budget: the pair's DC imbalance and DRV's level at five levels, pair driven by the conveyor
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 iref=10u
.param vrms=0.01 ib=0.36u freq=1meg
.options method=gear reltol=1e-4 rshunt=1e12 gminsteps=0

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT AND CONVEYOR
VSIG src 0 dc {vdd/2} sin({vdd/2} {vrms*sqrt(2)} {freq})
RS src in 1k
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor

* SQUARER
* Ib is the loop's bias for the level (0.75 irms), from ideal sources, so the pair is seen alone.
XSQ vdd 0 x drv ibn ibp sq prest ncas pcas squarer
IBN vdd ibn {ib}
IBP ibp 0 {ib}

* LOAD
VSUM sq sum 0
VPREST prest 0 1.2
XAVG vdd 0 sum iavf iavo ncas averager
VAF vdd iavf 0
VAO vdd iavo 0

.tran 10n 300u

.control
set num_threads=1
save v(x) v(xconv.y) v(drv)

* The level at 0 mV keeps the 10 mV bias.
foreach level 0 10 30 100 300
  alterparam vrms = {$level / 1000}
  if $level > 10
    alterparam ib = {0.75 * $level / 1000 / 21k}
  else
    alterparam ib = 0.36u
  end
  reset
  run
  let offset = v(x) - v(xconv.y)
  meas tran offset_early avg offset from=130u to=150u
  meas tran offset_late avg offset from=280u to=300u
  meas tran drv_early avg v(drv) from=130u to=150u
  meas tran drv_late avg v(drv) from=280u to=300u
  let xy_early = 1000 * offset_early
  let xy_late = 1000 * offset_late
  echo "x_y_mv_130u_$level = $&xy_early"
  echo "x_y_mv_280u_$level = $&xy_late"
  echo "drv_v_130u_$level = $&drv_early"
  echo "drv_v_280u_$level = $&drv_late"
end
.endc
.end
