* dulrms conversion of a multitone with a crest factor of 2.8
.include ../ip/dulrms.spice
.include stimulus/crest_2p8.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.param tstop=100u tmeas=80u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
* The 300 mV rms wave rides on the VCM source, so its DC is exactly mid-rail.
XSIG src cms crest_2p8
RS src in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

* CONSTANTS FOR THE SCRIPT
VPP pp 0 {crest_period}
VPT pt 0 {tmeas}

* The wave's points are 10 ns apart, 50 a period of its highest tone
.tran 10n {tstop}

.control
save v(out) v(src) v(cms) v(xdut.drv) v(pp) v(pt)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let src = v(src)
let vcm = v(cms)
let drv = v(xdut.drv)
let period = v(pp)
let tmeas = v(pt)
wrdata crest.dat out src vcm drv period tmeas
.endc
.end
