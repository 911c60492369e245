* dulrms model, conversion of a periodic piecewise-linear wave
.include wave.inc
.param vdd=3.3 iref=10u
.param tstop=100u tmeas=80u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
XSIG src cms wave
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

VPP pp 0 {wave_period}
VPT pt 0 {tmeas}

.tran 5n {tstop}

.control
save v(out) v(src) v(cms) v(pp) v(pt)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let src = v(src)
let vcm = v(cms)
let period = v(pp)
let tmeas = v(pt)
wrdata wave.dat out src vcm period tmeas
.endc
.end
