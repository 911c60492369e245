* dulrms model fit: conveyor and drawn core at three fixed squarer biases
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4

* LEVELS
* ifb is the current that the averager would pull from the mirrors' diode at 30, 100 and
* 300 mV rms, vpk the source's amplitude there. The fit sets both from its block runs.
.param ifb1=0.24u ifb2=0.79u ifb3=2.4u
.param vpk1=42.4m vpk2=141m vpk3=424m
.param freq=1meg tmeas=30u tstep=5u

* FRONT END
* Conveyor, core and averager as in the detector, with the loop cut at IAVF: a fixed
* current sets Ib. VX reads the current that the conveyor passes into the pair, VSUM what the
* core delivers to the averager.
.subckt front vdd vcm iref params: ifb=1u vpk=0.1
VSIG src 0 dc {vdd/2} ac 1 sin({vdd/2} {vpk} {freq})
RS src in 1k
XCONV vdd 0 in vcm xc drv iref ncas pcas nbias conveyor
VX xc x 0
XCORE vdd 0 x drv iavf sq ncas pcas core
IFB iavf 0 dc {ifb} ac 0
VSUM sq sum 0
XAVG vdd 0 sum iaf iao ncas averager
VAF iaf 0 {vdd - 0.9}
VAO iao 0 {vdd - 0.9}
.ends front

VSUP vdd 0 {vdd}
VCMS vcm 0 {vdd/2}
IREF1 vdd iref1 {iref}
IREF2 vdd iref2 {iref}
IREF3 vdd iref3 {iref}
XL1 vdd vcm iref1 front ifb={ifb1} vpk={vpk1}
XL2 vdd vcm iref2 front ifb={ifb2} vpk={vpk2}
XL3 vdd vcm iref3 front ifb={ifb3} vpk={vpk3}

* STEP OF IB
* The core alone, with X held at VCM and DRV at a conveyor's rest level, so that VXS reads the
* pair's imbalance In - Ip while Ib steps from its value at 30 mV rms to its value at 300 mV.
IREFS vdd irefs {iref}
XCONVS vdd 0 vcm vcm xcs drvcs irefs ncass pcass nbiass conveyor
EDRS drvs 0 drvcs 0 1
VXS vcm xs 0
XCORES vdd 0 xs drvs iavfs sums ncass pcass core
IFBS iavfs 0 pwl(0 {ifb1} {tstep} {ifb1} {tstep + 0.1u} {ifb3})
VSUMS sums 0 1.2

VPF pf 0 {freq}
VPT pt 0 {tmeas}
VPS ps 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
save i(v.xl1.vx) i(v.xl2.vx) i(v.xl3.vx) i(v.xl1.vsum) i(v.xl2.vsum) i(v.xl3.vsum) i(vsup) v(pf) v(pt)
save i(vxs) v(ps)
save v(xl1.drv) v(xl2.drv) v(xl3.drv) v(xl1.xc) v(xl2.xc) v(xl3.xc)
save v(xl1.xconv.y) v(xl2.xconv.y) v(xl3.xconv.y)
save v(xl1.xcore.xsq_gn) v(xl2.xcore.xsq_gn) v(xl3.xcore.xsq_gn)
save v(xl1.xcore.xsq_gn3) v(xl2.xcore.xsq_gn3) v(xl3.xcore.xsq_gn3)
save v(xl1.xcore.xsq_gp) v(xl2.xcore.xsq_gp) v(xl3.xcore.xsq_gp)
save v(xl1.xcore.xsq_gp3) v(xl2.xcore.xsq_gp3) v(xl3.xcore.xsq_gp3)
save v(xl2.xcore.ibn) v(xl2.xcore.ibp)

* REST
op
let isum1 = i(v.xl1.vsum)
let isum2 = i(v.xl2.vsum)
let isum3 = i(v.xl3.vsum)
let idd = -i(vsup)
wrdata law_op.dat isum1 isum2 isum3 idd

* SMALL SIGNAL
* 1 V of AC at each source; X, DRV and the gates are the extracted core's labelled nets.
* The OTA's gain is taken against its own input, X less its reference Y, which carries some of
* the source's AC below a few hundred kHz.
ac dec 20 10k 20meg
let h1 = i(v.xl1.vx)
let h2 = i(v.xl2.vx)
let h3 = i(v.xl3.vx)
let a1 = v(xl1.drv) / (v(xl1.xc) - v(xl1.xconv.y))
let a2 = v(xl2.drv) / (v(xl2.xc) - v(xl2.xconv.y))
let a3 = v(xl3.drv) / (v(xl3.xc) - v(xl3.xconv.y))
let g1 = i(v.xl1.vx) / v(xl1.drv)
let g2 = i(v.xl2.vx) / v(xl2.drv)
let g3 = i(v.xl3.vx) / v(xl3.drv)
let hn1 = v(xl1.xcore.xsq_gn3) / v(xl1.xcore.xsq_gn)
let hn2 = v(xl2.xcore.xsq_gn3) / v(xl2.xcore.xsq_gn)
let hn3 = v(xl3.xcore.xsq_gn3) / v(xl3.xcore.xsq_gn)
let hp1 = v(xl1.xcore.xsq_gp3) / v(xl1.xcore.xsq_gp)
let hp2 = v(xl2.xcore.xsq_gp3) / v(xl2.xcore.xsq_gp)
let hp3 = v(xl3.xcore.xsq_gp3) / v(xl3.xcore.xsq_gp)
wrdata law_ac.dat h1 h2 h3 a1 a2 a3 g1 g2 g3 hn1 hn2 hn3 hp1 hp2 hp3

* GATE RESTORE
* The middle level's bias alone moves: the signal gates follow the reference diodes through
* their tees, and that lag sets the squarer's bias after a change of level.
alter @v.xl1.vsig[acmag] = 0
alter @v.xl2.vsig[acmag] = 0
alter @v.xl3.vsig[acmag] = 0
alter @i.xl2.ifb[acmag] = 1e-9
ac dec 20 1k 10meg
let rn = v(xl2.xcore.xsq_gn) / v(xl2.xcore.ibn)
let rp = v(xl2.xcore.xsq_gp) / v(xl2.xcore.ibp)
wrdata law_restore.dat rn rp

* LAW AT 1 MHZ
* The gate restore settles inside the conveyor's DC loop, so the law at the 30 mV bias still
* rises by 0.4 % points from 30 to 50 us. A 10 ns step reads the law of a 5 ns one within 0.002 % points.
tran 10n 40u
let i1 = i(v.xl1.vx)
let i2 = i(v.xl2.vx)
let i3 = i(v.xl3.vx)
let isum1 = i(v.xl1.vsum)
let isum2 = i(v.xl2.vsum)
let isum3 = i(v.xl3.vsum)
let idd = -i(vsup)
let imbalance = i(vxs)
let freq = v(pf)
let tmeas = v(pt)
let tstep = v(ps)
wrdata law_tran.dat i1 i2 i3 isum1 isum2 isum3 idd imbalance freq tmeas tstep
.endc
.end
