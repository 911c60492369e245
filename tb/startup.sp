* dulrms start-up from a supply ramp at 30 mV rms
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u vrms=0.03 freq=1meg
.param tramp=10u tstop={tramp + 100u} tmeas={tstop - 5u}
* the input's DC against VCM, present from the start; runs with it are made outside CI
.param offset=0
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
* VCM and the signal's DC follow the supply, as a divider on the receiver's rail would.
VSUP vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd iref pwl(0 0 {tramp} {iref})
RCMA vdd cms 100k
RCMB cms 0 100k
RCM cms vcm 1k

* INPUT
VSIG sig 0 sin({offset} {vrms*sqrt(2)} {freq})
ESRC src sig cms 0 1
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

VPV pv 0 {vrms}
VPF pf 0 {freq}
VPT pt 0 {tmeas}
VPR pr 0 {tramp}

* 100 points a period at 1 MHz, as in the convert bench
.tran 10n {tstop}

.control
save v(out) i(vsup) v(pv) v(pf) v(pt) v(pr)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let tramp = v(pr)
wrdata startup.dat out idd vrms freq tmeas tramp
.endc
.end
