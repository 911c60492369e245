* dulrms conversion
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u vrms=0.1 freq=1meg
.options method=gear reltol=1e-4

* RUN LENGTH
* The loop settles slowest at 30 mV, where the averager's gm is lowest.
.param tstop={vrms < 0.05 ? 150u : 80u}
.param tmeas={tstop - 20u}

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

* STEP
* 100 points a period at 1 MHz, for CI's CPU time; at tt the conversion reads
* 0.02 dB (30 mV) and 0.01 dB (100 mV) lower than with 200 points a period
* 50 points a period from 2 MHz up
.param tstep={min(10n, 1 / (50 * freq))}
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
