* dulrms budget: the pair's imbalance after a step of Ib, with X and DRV held
.include ../../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 iref=10u
.options method=gear reltol=1e-4 rshunt=1e12 gminsteps=0

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCM vcm 0 {vdd/2}
XBIAS vdd 0 vcm vcm bx bdrv iref ncas pcas nbias conveyor

* SQUARER
* X is held at VCM, so VX carries the pair's imbalance In - Ip, and DRV is held where the
* conveyor leaves it at rest. Ib steps from its value at 30 mV rms to its value at 300 mV.
VX x vcm 0
VDRV drv 0 {0.69 * vdd}
XSQ vdd 0 x drv ibn ibp sum prest ncas pcas squarer
IBN vdd ibm pwl(0 1.07u 20u 1.07u 20.1u 10.7u)
VIB ibm ibn 0
FIBP ibp 0 VIB 1

* LOAD
VSUM sum 0 1.2
VPREST prest 0 1.2

.tran 20n 120u

.control
set num_threads=1
save i(vx) v(xsq.gn) v(xsq.gp) v(ibn) v(ibp)
run

* Peak imbalance against the step of Ib, and what the two gates still lack 10 us after it
let imbalance = i(vx)
meas tran rest avg imbalance from=15u to=20u
meas tran low min imbalance from=20u to=100u
meas tran high max imbalance from=20u to=100u
let peak = max(abs(low - rest), abs(high - rest))
let peak_pct = 100 * peak / 9.63u
let gn_lag = v(xsq.gn) - v(ibn)
let gp_lag = v(xsq.gp) - v(ibp)
meas tran gn_lag_mv find gn_lag at=30u
meas tran gp_lag_mv find gp_lag at=30u
let gn_mv = 1000 * gn_lag_mv
let gp_mv = 1000 * gp_lag_mv
echo "step_imbalance_pct = $&peak_pct"
echo "step_gn_lag_mv = $&gn_mv"
echo "step_gp_lag_mv = $&gp_mv"
.endc
.end
