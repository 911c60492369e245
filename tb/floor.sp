* dulrms output floor with the input at VCM
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.param tramp=10u tstop=120u tmeas=100u
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCES
VSUP vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd iref pwl(0 0 {tramp} {iref})
RCMA vdd cms 100k
RCMB cms 0 100k
RCM cms vcm 1k

* INPUT HELD AT VCM
RS cms in 1k

XDUT vdd 0 in vcm iref out dulrms
COUT out 0 2p

VPT pt 0 {tmeas}

* No signal: the step is held to 50 ns at most and shortens where the
* power-up needs it; at tt the floor read the same as with 10 and 20 ns (0.0874 uV)
.tran 50n {tstop}

.control
save v(out) v(pt)
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let tmeas = v(pt)
wrdata floor.dat out tmeas
.endc
.end
