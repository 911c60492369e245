* dulrms squarer block: law at DC and at 1 MHz
.include ../ip/dulrms.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 iref=10u
.options method=gear reltol=1e-4

* LEVEL
* ib is the loop's bias at 30, 100 and 300 mV rms (1.07u, 3.57u, 10.7u), set per run below.
* The input current's amplitude is 1.9 ib, the crest of that rms level, with i = v / 21k.
.param ib=3.57u freq=1meg
.param vpk={1.9 * ib * 21k}

* RUN LENGTH
* The gate restore (near 7 us) sits inside the conveyor's DC loop, which stretches the decay of
* the gates' DC offset to about 70 us. At 30 mV that still moves the law by 0.4 % points at 30 us,
* so that run measures from 80 us; the others from 30 us. Each window holds 20 periods.
.param tmeas=30u tstop=50u

* SUPPLY AND REFERENCES
VSUP vdd 0 {vdd}
IREF vdd iref {iref}
VCMS cms 0 {vdd/2}
RCM cms vcm 1k

* INPUT
VSIG src 0 dc {vdd/2} sin({vdd/2} {vpk} {freq})
RS src in 1k
XCONV vdd 0 in vcm xc drv iref ncas pcas nbias conveyor

* SQUARER
* VX reads i, the current the conveyor feeds into the pair.
VX xc x 0
XSQ vdd 0 x drv ibn ibp sq prest ncas pcas squarer

* BIAS
* IBN feeds ib into the n reference diode; FIBP copies the current in VIB out of the p diode,
* so that one source sweeps both in the DC analysis.
IBN vdd ibm {ib}
VIB ibm ibn 0
FIBP ibp 0 VIB 1

* LOAD
* The next stage: SUM into the averager, its outputs held at vdd. VSUM reads what SUM carries
* (the replicas less the n rest replica), and VPREST holds the p rest replica's output at the
* cancellation mirror's diode voltage and reads its current. Isum is rebuilt from the two below.
VSUM sq sum 0
VPREST prest 0 1.2
XAVG vdd 0 sum iavf iavo ncas averager
VAF vdd iavf 0
VAO vdd iavo 0

* CONSTANTS FOR THE SCRIPT
VPF pf 0 {freq}
VPT pt 0 {tmeas}

* The 2 ns step holds the law to 0.01 % points; steps left to the error control move it by 0.2.
.tran 2n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx) i(vsum) i(vprest) i(vib) v(pf) v(pt)

* The constant plot holds the imaginary unit as i, and let would assign to that, not to a
* vector of the current plot. Remove it so that i names the input current.
setplot const
unlet i

* QUIESCENT DC TERM
* The input sits at VCM. The coupling capacitors are open at DC, so the pair rests at the
* reference bias whatever the input, and Isum / (2 ib) - 1 is the squarer's DC-term error.
* The 10 nA steps land on all three levels.
dc ibn 1.07u 10.7u 0.01u
let ib = i(vib)
let isum = i(vsum) - i(vprest) + 2 * i(vib)
wrdata sq_dc.dat ib isum

* LAW AT 1 MHZ
* One run per level, each from its own operating point.
alterparam ib=1.07u
alterparam tmeas=80u
alterparam tstop=100u
reset
run
let i = i(vx)
let isum = i(vsum) - i(vprest) + 2 * i(vib)
let ib = i(vib)
let freq = v(pf)
let tmeas = v(pt)
wrdata sq_tran_lo.dat i isum ib freq tmeas

alterparam ib=3.57u
alterparam tmeas=30u
alterparam tstop=50u
reset
run
let i = i(vx)
let isum = i(vsum) - i(vprest) + 2 * i(vib)
let ib = i(vib)
let freq = v(pf)
let tmeas = v(pt)
wrdata sq_tran_mid.dat i isum ib freq tmeas

alterparam ib=10.7u
reset
run
let i = i(vx)
let isum = i(vsum) - i(vprest) + 2 * i(vib)
let ib = i(vib)
let freq = v(pf)
let tmeas = v(pt)
wrdata sq_tran_hi.dat i isum ib freq tmeas

* FUNDAMENTAL IN SUM AT 500 KHZ
* The replicas' fundamentals (i/2 each) cancel in SUM only while the sum mirror keeps up,
* so this run reads what the averager gets at the ripple row's frequency, at the 100 mV bias.
alterparam ib=3.57u
alterparam freq=500k
alterparam tmeas=30u
alterparam tstop=70u
reset
run
let i = i(vx)
let isum = i(vsum) - i(vprest) + 2 * i(vib)
let ib = i(vib)
let freq = v(pf)
let tmeas = v(pt)
wrdata sq_tran_500k.dat i isum ib freq tmeas
.endc
.end
