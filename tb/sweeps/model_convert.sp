* dulrms model, conversion of a sine at any level and frequency
.param vdd=3.3 iref=10u vrms=0.1 freq=1meg
.param tstop=80u tmeas=60u tstep=5n
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
VSIG src 0 dc {vdd/2} sin({vdd/2} {vrms*sqrt(2)} {freq})
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

* CONSTANTS FOR THE SCRIPT
VPV pv 0 {vrms}
VPF pf 0 {freq}
VPT pt 0 {tmeas}

.tran {tstep} {tstop}

.control
save v(out) i(vsup) v(pv) v(pf) v(pt)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
wrdata convert.dat out idd vrms freq tmeas
.endc
.end
