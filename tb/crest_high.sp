* dulrms conversion of a multitone with a crest factor of 3.2 from a supply ramp
.include ../ip/dulrms.spice
.include stimulus/crest_3p2.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
* read 80 to 100 us after the ramp, and settled at 270 to 290 us
.param tramp=10u tearly={tramp + 80u} tlate={tramp + 270u} tstop={tramp + 290u}
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd iref pwl(0 0 {tramp} {iref})
RCMA vdd cms 100k
RCMB cms 0 100k
RCM cms vcm 1k

* INPUT
* The 300 mV rms wave rides on the divider's mid-point, so its DC follows VCM through the ramp.
XSIG src cms crest_3p2
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

* CONSTANTS FOR THE SCRIPT
VPP pp 0 {crest_period}
VPE pe 0 {tearly}
VPL pl 0 {tlate}

* The wave's points are 10 ns apart, 50 a period of its highest tone
.tran 10n {tstop}

.control
save v(out) v(src) v(cms) v(vdd) v(xdut.drv) v(pp) v(pe) v(pl)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let src = v(src)
let vcm = v(cms)
let vdd = v(vdd)
let drv = v(xdut.drv)
let period = v(pp)
let tearly = v(pe)
let tlate = v(pl)
wrdata crest_high.dat out src vcm vdd drv period tearly tlate
.endc
.end
