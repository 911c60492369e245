* dulrms conveyor loop gain at the lowest and highest squarer bias, and the start-up clamp loop at rest
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.options method=gear reltol=1e-4

* BIAS
* ISET holds the averaged current at its value for 30 mV rms (Iav = irms / 6), and
* later for 300 mV rms, so the squarer's Ib is 4.5 times that at the operating point.
.param iav=0.238u
ISET vdd sum {iav}

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k
VSIG src 0 {vdd/2}
RS src in 1k

* DETECTOR WITH THE LOOP CUT AT X
* VRET holds the pair's drains at X's DC level and takes the returned current.
XCONV vdd 0 in vcm x drv iref ncas pcas nbias conveyor
XCORE vdd 0 xs drv iavf sum ncas pcas core
XAVG vdd 0 sum iavf iavo ncas averager
XROOT vdd 0 iavo out pcas rootmirror
XSTART vdd 0 iavf nbias sense startup
COUT out 0 2p
VRET xs 0 dc {vdd/2} ac 0
IINJ 0 x dc 0 ac 1

* START-UP CLAMP CUT AT ITS SENSE GATE
VK sense iavf dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
* X sits at Y in a valid operating point, since no DC flows into X here. A failed operating
* point becomes a transient one without an error and can leave X some 20 mV off (ss at -40 C
* with bcs passives), so each run writes X - Y for the script to check.

* LOWEST BIAS
op
let offset = v(x) - v(xconv.y)
wrdata op_lo.dat offset
ac dec 40 100k 1g
let ret = i(vret)
let inj = 1 + 0 * i(vret)
wrdata loop_lo.dat ret inj

* HIGHEST BIAS
alterparam iav=2.38u
reset
op
let offset = v(x) - v(xconv.y)
wrdata op_hi.dat offset
ac dec 40 100k 1g
let ret = i(vret)
let inj = 1 + 0 * i(vret)
wrdata loop_hi.dat ret inj

* START-UP CLAMP, NO INPUT
alterparam iav=0
reset
op
let offset = v(x) - v(xconv.y)
wrdata op_clamp.dat offset
alter @iinj[acmag] = 0
alter @vk[acmag] = 1
ac dec 40 10 100meg
let ret = v(iavf)
let inj = v(sense)
wrdata loop_clamp.dat ret inj
.endc
.end
