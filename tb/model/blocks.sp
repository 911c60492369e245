* dulrms model fit: DC and AC runs of the conveyor, mirrors, averager, root mirror and start-up
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4

* LEVEL
* iop is the averaged current at 100 mV rms for the AC runs; the DC sweep moves IMASTER
* instead, and every block's test current copies it.
.param iop=0.8u

* MASTER CURRENT
IMASTER 0 master dc {iop} ac 0
VMASTER master 0 0

* CONVEYOR
* IN and X held at VCM. DRV is free, so its level, the tail and the bias lines are those of
* the detector at rest.
VDDC vddc 0 {vdd}
IREFC vddc irefc {iref}
VCMC vcm 0 {vdd/2}
VINC inc 0 {vdd/2}
VXC xc 0 {vdd/2}
XCONV vddc 0 inc vcm xc drv irefc ncas pcas nbias conveyor

* INPUT RESISTOR
* X held at VCM, IN 100 mV above it: the current gives Rin. A copy of its own, because the
* OTA's reference follows IN's DC and drives this copy's DRV to a rail.
VDDI vddi 0 {vdd}
IREFI vddi irefi {iref}
VINI ini 0 {vdd/2 + 0.1}
VXI xi 0 {vdd/2}
XRIN vddi 0 ini vcm xi drvi irefi ncasi pcasi nbiasi conveyor

* OTA TRANSCONDUCTANCE
* A second conveyor with DRV held at the first one's level, so the AC current in EDRV is the
* OTA's short-circuit output for 1 V at X.
VDDG vddg 0 {vdd}
IREFG vddg irefg {iref}
VXG xg 0 dc {vdd/2} ac 1
XOTA vddg 0 vcm vcm xg drvg irefg ncasg pcasg nbiasg conveyor
EDRV drvg 0 drv 0 1

* DRV'S DC LEVEL
* X swept about its reference with DRV free: DRV against X less Y gives a0.
VDDT vddt 0 {vdd}
IREFT vddt ireft {iref}
VDX dx 0 0
EXT xt vcm dx 0 1
XDCT vddt 0 vcm vcm xt drvt ireft ncast pcast nbiast conveyor

* OTA OUTPUT STAGE
* DRV swept from VSS to VDD in three copies: X at its reference, as at the peaks of DRV's swing,
* and X 0.3 V above and below it, so that the mirror or the n side carries the whole tail until
* the output stage leaves saturation.
VSW sw 0 0.5
VDDB vddb 0 {vdd}
IREFB vddb irefb {iref}
XOTB vddb 0 vcm vcm vcm drvb irefb ncasb pcasb nbiasb conveyor
EDRB drvb 0 sw 0 {vdd}
VDDP vddp 0 {vdd}
IREFP vddp irefp {iref}
VXP xp 0 {vdd/2 + 0.3}
XOTP vddp 0 vcm vcm xp drvp irefp ncasp pcasp nbiasp conveyor
EDRP drvp 0 sw 0 {vdd}
VDDN vddn 0 {vdd}
IREFN vddn irefn {iref}
VXN xn 0 {vdd/2 - 0.3}
XOTN vddn 0 vcm vcm xn drvn irefn ncasn pcasn nbiasn conveyor
EDRN drvn 0 sw 0 {vdd}

* FEEDBACK AND CANCELLATION MIRRORS
* The schematic squarer and mirrors with ammeters on IBN and IBP; the DC is that of the drawn
* core, whose extraction adds capacitance only. SUM is held at the averager's level.
VDDM vddm 0 {vdd}
FIAVF iavfm 0 VMASTER 1
VIBN ibnm ibns 0
VIBP ibps ibpm 0
XSQ vddm 0 xm drvm ibns ibps summ prestm ncas pcas squarer
XMIR vddm 0 iavfm ibnm ibpm summ prestm ncas pcas mirrors
VXM xm 0 {vdd/2}
EDRVM drvm 0 drv 0 1
ESUM summ 0 isqa 0 1

* AVERAGER
* Its outputs are held near the diode levels of the mirrors that they feed.
VDDA vdda 0 {vdd}
FISQ vdda isqa VMASTER 1
VAF iavfa 0 {vdd - 0.9}
VAO iavoa 0 {vdd - 0.9}
XAVG vdda 0 isqa iavfa iavoa ncas averager
IACA 0 isqa dc 0 ac 1

* ROOT MIRROR
* OUT held at 0.1 V, so its current is K Iavo less 0.1 V / Rout.
VDDR vddr 0 {vdd}
FIAVO iavor 0 VMASTER 1
VOUTR outr 0 0.1
XROOT vddr 0 iavor outr pcas rootmirror
IACR 0 iavor dc 0 ac 1

* START-UP
* The trickle and clamp into a copy of the mirrors' diode; an ammeter on the cell's IAVF,
* and a test current that copies IMASTER.
VDDS vdds 0 {vdd}
FIAVS iavfs 0 VMASTER 1
VSTART iavfs iavfk 0
XMIRS vdds 0 iavfs ibns2 ibps2 sums prests ncas pcas mirrors
VIBN2 ibns2 0 0.7
VIBP2 ibps2 0 {vdd - 0.9}
VSUMS sums 0 1.0
VPRESTS prests 0 0.7
XSTART vdds 0 iavfk nbias iavfs startup

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vdd_v = v(vddc)
let rin = -0.1 / i(vini)
let irefv = v(irefc)
let iconv = -i(vddc)
wrdata blocks_op.dat vdd_v rin irefv iconv

* SMALL SIGNAL AT THE 100 MV LEVEL
* 1 A of AC into the averager and root diodes reads their impedance.
ac dec 10 10k 10meg
let gota_re = real(i(edrv))
let gota_im = imag(i(edrv))
let zav_re = real(v(isqa))
let zav_im = imag(v(isqa))
let zrt_re = real(v(iavor))
let zrt_im = imag(v(iavor))
wrdata blocks_ac.dat gota_re gota_im zav_re zav_im zrt_re zrt_im

* DC SWEEP
dc IMASTER 0 6u 10n
let itest = i(vmaster)
let ibn = i(vibn)
let ibp = i(vibp)
let isum = i(esum)
let vav = v(isqa)
let iaf = -i(vaf)
let iao = -i(vao)
let vrt = v(vddr) - v(iavor)
let iout = i(voutr)
let istart = i(vstart)
let icore = -i(vddm)
let iaverager = -i(vdda)
wrdata blocks_dc.dat itest ibn ibp isum vav iaf iao vrt iout istart icore iaverager

* DRV AGAINST X LESS Y
dc VDX -0.2 0.2 0.5m
let dx = v(dx)
let drvt = v(drvt)
wrdata blocks_level.dat dx drvt

* OUTPUT STAGE
* The current that each copy's OTA puts into its held DRV.
dc VSW 0 1 2m
let vout = v(drvb)
let ibal = i(edrb)
let isrc = i(edrp)
let isnk = -i(edrn)
let vref = v(vcm)
wrdata blocks_stage.dat vout ibal isrc isnk vref
.endc
.end
