* dulrms settling after steps of input level
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u freq=1meg
.param low=0.03 high=0.3
.param tup=100u tdown=160u tstop=280u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
* The level steps at zero crossings of the sine, with a 1 ns edge.
VENV env 0 pwl(0 {low} {tup} {low} {tup + 1n} {high} {tdown} {high} {tdown + 1n} {low})
BSIG src 0 v = {vdd/2} + sqrt(2) * v(env) * sin(2 * pi * {freq} * time)
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

VPU pu 0 {tup}
VPD pd 0 {tdown}
VPF pf 0 {freq}

* 50 points a period at 1 MHz, for CI's CPU time. Settling, overshoot and undershoot
* are read against the run's own settled levels, so the step's error is common to them
.tran 20n {tstop}

.control
save v(out) v(pu) v(pd) v(pf)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let tup = v(pu)
let tdown = v(pd)
let freq = v(pf)
wrdata step.dat out tup tdown freq
.endc
.end
