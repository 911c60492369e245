* dulrms conversion with the input's DC off VCM
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u vrms=0.1 freq=1meg
.param offset=0
.param tstop=80u tmeas={tstop - 20u}
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
VSIG src 0 dc {vdd/2 + offset} sin({vdd/2 + offset} {vrms*sqrt(2)} {freq})
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

* CONSTANTS FOR THE SCRIPT
VPV pv 0 {vrms}
VPF pf 0 {freq}
VPT pt 0 {tmeas}
VPO po 0 {offset}

* 50 points a period at 1 MHz, for CI's CPU time. The rows take differences of runs
* at the same step, whose own error is common to them
.tran 20n {tstop}

.control
save v(out) i(vsup) v(pv) v(pf) v(pt) v(po)
set wr_singlescale
set wr_vecnames

* CENTRED
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let offset = v(po)
wrdata offset_0.dat out idd vrms freq tmeas offset

* 10 MV BELOW AND ABOVE
alterparam offset=-10m
reset
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let offset = v(po)
wrdata offset_m10.dat out idd vrms freq tmeas offset

alterparam offset=10m
reset
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let offset = v(po)
wrdata offset_p10.dat out idd vrms freq tmeas offset

* 50 MV BELOW AND ABOVE
alterparam offset=-50m
reset
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let offset = v(po)
wrdata offset_m50.dat out idd vrms freq tmeas offset

alterparam offset=50m
reset
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let offset = v(po)
wrdata offset_p50.dat out idd vrms freq tmeas offset
.endc
.end
