* dulrms start-up from a supply ramp at 30 mV rms
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u vrms=0.03 freq=1meg
* The reading 100 us after the ramp, and the settled reading at 150 to 160 us, from one run
.param tramp=10u tmeas={tramp + 95u} tread={tramp + 100u} tlate={tramp + 150u} tstop={tramp + 160u}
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
VPD pd 0 {tread}
VPL pl 0 {tlate}
VPR pr 0 {tramp}

* 50 points a period at 1 MHz; against 10 ns the readings at ff_hot move by 0.006 dB
.tran 20n {tstop}

.control
save v(out) v(pv) v(pf) v(pt) v(pd) v(pl) v(pr)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
let tread = v(pd)
let tlate = v(pl)
let tramp = v(pr)
wrdata startup.dat out vrms freq tmeas tread tlate tramp
.endc
.end
