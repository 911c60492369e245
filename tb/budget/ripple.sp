* dulrms budget: mean error from ripple on the averager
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
RS cms in 1k

* DETECTOR WITH THE LOOP OPEN AT THE AVERAGER
* IAV has the squarer output of a sine, Iav (1 + sin 2wt), which starts at its mean.
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor
XSQ vdd 0 x drv ibn ibp sum prest ncas pcas squarer
XMIR vdd 0 iavf ibn ibp sum prest ncas pcas mirrors
XAVG vdd 0 isq iavf iavo ncas averager
XROOT vdd 0 iavo out pcas rootmirror
XSTART vdd 0 iavf nbias iavf startup
IAV 0 isq dc 1u sin(1u 1u {2*freq})
ESUM sum 0 isq 0 1
COUT out 0 2p

.control
set num_threads=1
save v(out)
let vrms = vector(3)
let vrms[0] = 0.03
let vrms[1] = 0.1
let vrms[2] = 0.3
let shape = vector(6)
let shape[2] = 2e6
let shape[3] = 0
let shape[4] = 0
let shape[5] = 0
let n = 0
foreach level 30m 100m 300m
  let iav = vrms[n] / 126e3
  let const.shape[0] = iav
  let const.shape[1] = iav
  alter iav dc = iav
  alter @iav[sin] = const.shape
  tran 5n 40u

  * The run starts from the operating point without ripple, so v(out) at zero
  * time is the output that the same Iav gives at DC.
  let still = v(out)[0]
  meas tran out_early avg v(out) from=20u to=30u
  meas tran out_mean avg v(out) from=30u to=40u
  meas tran out_max max v(out) from=30u to=40u
  meas tran out_min min v(out) from=30u to=40u
  let p_ripple = 100 * (out_max - out_min) / out_mean
  let p_mean = 100 * (out_mean / still - 1)
  let p_drift = 100 * (out_mean / out_early - 1)
  echo "ripple_pp_pct_$level = $&p_ripple"
  echo "ripple_drift_pct_$level = $&p_drift"
  echo "out_ripple_pct_$level = $&p_mean"
  let n = n + 1
end
.endc
.end
