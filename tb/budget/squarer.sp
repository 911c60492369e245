* dulrms budget: squarer law at 1 MHz with X held at VCM
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u freq=1meg
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCM vcm 0 {vdd/2}
XBIAS vdd 0 vcm vcm bx bdrv iref ncas pcas nbias conveyor

* SQUARER
* Ib comes from ideal sources and X is held at VCM, so the mirrors and the
* conveyor stay out of this run. The law is taken against the pair's channel
* current, because VX also carries the gate-drain overlap current.
IBN vdd ibn 1u
IBP ibp 0 1u
VX x vcm 0
VDRV drv 0 dc 2.27 sin(2.27 0.05 {freq})
XSQ vdd 0 x drv ibn ibp sum prest ncas pcas squarer

* IDEAL CANCELLATION
* PREST sits at the averager gate, within 30 mV of where the real mirror's diode holds it,
* and FK takes the p rest replica's current out of SUM.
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
save i(esum) @n.xsq.xmns.nsg13_hv_nmos[ids] @n.xsq.xmps.nsg13_hv_pmos[ids]

* CAPACITORS AS DRAWN
set caps = ( xccna xccnb xccp xcmn xcmp xcmn3 xcmp3 xcgn3a xcgn3b xcgp3 xclp )
foreach cap $caps
  let width_{$cap} = @c.xsq.{$cap}.c1[w]
  let length_{$cap} = @c.xsq.{$cap}.c1[l]
end

let vrms = vector(3)
let vrms[0] = 0.03
let vrms[1] = 0.1
let vrms[2] = 0.3
let drive = vector(3)
let drive[0] = 2.27
let drive[2] = 1e6
let scale = vector(2)
let scale[0] = 1
let scale[1] = 10
let result = vector(2)
let n = 0
foreach level 30m 100m 300m
  let iav = vrms[n] / 126e3
  let ib = 4.5 * iav
  let target = vrms[n] / 21e3
  alter iav dc = iav
  alter ibn dc = ib
  alter ibp dc = ib

  * COUPLING AS DRAWN, THEN STIFF
  * The second pass scales every capacitor of the squarer by 100, so the signal gates follow
  * DRV, no signal reaches the reference diodes, and DRVL keeps the 1 MHz off the rest gates.
  let k = 0
  while k < 2
    foreach cap $caps
      alter @c.xsq.{$cap}.c1[w] = width_{$cap} * scale[k]
      alter @c.xsq.{$cap}.c1[l] = length_{$cap} * scale[k]
    end

    * DRIVE SET FROM A FIRST RUN
    * The pair is close to linear in the gate swing, so one rescale lands within 1 %.
    let const.drive[1] = 0.05
    alter @vdrv[sin] = const.drive
    tran 2n 10u
    let pair = @n.xsq.xmns.nsg13_hv_nmos[ids] - @n.xsq.xmps.nsg13_hv_pmos[ids]
    meas tran rms_first rms pair from=5u to=10u
    let const.drive[1] = 0.05 * target / rms_first
    alter @vdrv[sin] = const.drive
    tran 2n 20u
    let pair = @n.xsq.xmns.nsg13_hv_nmos[ids] - @n.xsq.xmps.nsg13_hv_pmos[ids]
    meas tran sum_mean avg i(esum) from=15u to=20u
    meas tran pair_rms rms pair from=15u to=20u
    meas tran pair_mean avg pair from=15u to=20u

    * Iav follows the square root of the squared term
    let rest = i(esum)[0]
    let law = (sum_mean - rest) / ((pair_rms^2 - pair_mean^2) / (8 * ib))
    let const.result[k] = sqrt(law) - 1
    let k = k + 1
  end
  let p_law = 100 * const.result[1]
  let p_restore = 100 * (const.result[0] - const.result[1])
  let p_squarer = 100 * const.result[0]
  let p_drive = 100 * (pair_rms / target - 1)
  echo "drive_error_pct_$level = $&p_drive"
  echo "out_square_law_pct_$level = $&p_law"
  echo "out_gate_restore_pct_$level = $&p_restore"
  echo "out_squarer_pct_$level = $&p_squarer"
  let n = n + 1
end
.endc
.end
