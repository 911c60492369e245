* dulrms conversion at 1 MHz and 5 MHz
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u vrms=0.1 freq=1meg
.param tstop={vrms < 0.05 ? 150u : 80u}
.param tmeas={tstop - 20u}
* 10 ns at 1 MHz as in the convert bench, and 25 points a period at 5 MHz, for CI's CPU time;
* against 50 points the flatness at tt moved by -0.06, +0.01 and +0.09 dB at 30, 100 and 300 mV
.param tstep={min(10n, 1 / (25 * freq))}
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

VPV pv 0 {vrms}
VPF pf 0 {freq}
VPT pt 0 {tmeas}

.tran {tstep} {tstop}

.control
save v(out) i(vsup) v(pv) v(pf) v(pt)
set wr_singlescale
set wr_vecnames

* 1 MHZ
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
wrdata wide_1.dat out idd vrms freq tmeas

* 5 MHZ
alterparam freq=5meg
reset
run
let out = v(out)
let idd = -i(vsup)
let vrms = v(pv)
let freq = v(pf)
let tmeas = v(pt)
wrdata wide_5.dat out idd vrms freq tmeas
.endc
.end
