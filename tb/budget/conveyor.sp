* dulrms budget: conveyor current gain at 1 MHz
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u freq=1meg
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
VSIG src 0 dc {vdd/2} sin({vdd/2} 0.1 {freq})
RS src in 1k

* CONVEYOR AND SQUARER AT THE IB OF EACH LEVEL
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor
XSQ vdd 0 x drv ibn ibp sum prest ncas pcas squarer
IBN vdd ibn 1u
IBP ibp 0 1u

* IDEAL CANCELLATION
EPREST pk 0 isq 0 1
VPREST prest pk 0
FK sum 0 VPREST 1

* SUM HELD AT THE AVERAGER GATE
XAVG vdd 0 isq iavf iavo ncas averager
IAV 0 isq 1u
VAF vdd iavf 0
VAO vdd iavo 0
ESUM sum 0 isq 0 1

.control
set num_threads=1
save v(x) i(esum) @n.xsq.xmns.nsg13_hv_nmos[ids] @n.xsq.xmps.nsg13_hv_pmos[ids]
let vrms = vector(3)
let vrms[0] = 0.03
let vrms[1] = 0.1
let vrms[2] = 0.3
let source = vector(3)
let source[0] = 1.65
let source[2] = 1e6
let n = 0
foreach level 30m 100m 300m
  let iav = vrms[n] / 126e3
  let ib = 4.5 * iav
  alter iav dc = iav
  alter ibn dc = ib
  alter ibp dc = ib
  let const.source[1] = sqrt(2) * vrms[n]
  alter @vsig[sin] = const.source
  tran 2n 20u

  * CURRENT GAIN
  * The squarer squares its pair's channel current, which differs from the current
  * in Rin by what charges X.
  * Rs + Rin is taken as 21 kOhm, as resistors.sp confirms.
  let pair = @n.xsq.xmns.nsg13_hv_nmos[ids] - @n.xsq.xmps.nsg13_hv_pmos[ids]
  meas tran pair_rms rms pair from=15u to=20u
  meas tran pair_mean avg pair from=15u to=20u
  let swing = v(x) - v(x)[0]
  meas tran x_rms rms swing from=15u to=20u
  meas tran x_mean avg swing from=15u to=20u
  meas tran sum_mean avg i(esum) from=15u to=20u
  let out_conveyor = 21e3 * sqrt(pair_rms^2 - pair_mean^2) / vrms[n] - 1
  let residual = sqrt(x_rms^2 - x_mean^2) / vrms[n]

  * LAW WITH THE REAL DRIVE
  let rest = i(esum)[0]
  let law = (sum_mean - rest) / ((pair_rms^2 - pair_mean^2) / (8 * ib))
  let p_conveyor = 100 * out_conveyor
  let p_residual = 100 * residual
  let p_law = 100 * (sqrt(law) - 1)
  echo "x_residual_pct_$level = $&p_residual"
  echo "out_conveyor_pct_$level = $&p_conveyor"
  echo "out_squarer_driven_pct_$level = $&p_law"
  let n = n + 1
end
.endc
.end
