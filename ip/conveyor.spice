* class AB second-generation current conveyor with its bias generator
.subckt conveyor VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS

* INPUT RESISTOR
* 20 units of 1 kOhm, matched to the 21 units of Rout in rootmirror
XRI1 IN R1 VSS rppd w=1u l=3.62u
XRI2 R1 R2 VSS rppd w=1u l=3.62u
XRI3 R2 R3 VSS rppd w=1u l=3.62u
XRI4 R3 R4 VSS rppd w=1u l=3.62u
XRI5 R4 R5 VSS rppd w=1u l=3.62u
XRI6 R5 R6 VSS rppd w=1u l=3.62u
XRI7 R6 R7 VSS rppd w=1u l=3.62u
XRI8 R7 R8 VSS rppd w=1u l=3.62u
XRI9 R8 R9 VSS rppd w=1u l=3.62u
XRI10 R9 R10 VSS rppd w=1u l=3.62u
XRI11 R10 R11 VSS rppd w=1u l=3.62u
XRI12 R11 R12 VSS rppd w=1u l=3.62u
XRI13 R12 R13 VSS rppd w=1u l=3.62u
XRI14 R13 R14 VSS rppd w=1u l=3.62u
XRI15 R14 R15 VSS rppd w=1u l=3.62u
XRI16 R15 R16 VSS rppd w=1u l=3.62u
XRI17 R16 R17 VSS rppd w=1u l=3.62u
XRI18 R17 R18 VSS rppd w=1u l=3.62u
XRI19 R18 R19 VSS rppd w=1u l=3.62u
XRI20 R19 X VSS rppd w=1u l=3.62u

* BIAS
XMB0 IREF IREF VSS VSS sg13_hv_nmos w=10u l=2u        ; unit of every bias current, 10 uA
XRB IREF NBIAS VSS rppd w=1u l=3.62u                  ; keeps the trickle gates off the reference node
XMB1 PBIAS IREF VSS VSS sg13_hv_nmos w=2.5u l=2u      ; 2.5 uA
XMB2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=5u l=2u
XMB3 NCAS PBIAS VDD VDD sg13_hv_pmos w=5u l=2u
XMB4 NCAS NCAS NC2 VSS sg13_hv_nmos w=4u l=10u        ; two Vgs hold the replica drains near 1.4 V
XMB5 NC2 NC2 VSS VSS sg13_hv_nmos w=4u l=10u
XMB6 PCAS PBIAS VDD VDD sg13_hv_pmos w=5u l=2u
XMB7 PCAS PCAS VSS VSS sg13_hv_nmos w=4u l=10u        ; one Vgs, near 0.97 V, holds the p replica drains near 2.0 V

* OTA
* An n-input pair is used because a p pair at VCM has no headroom at ss and -40 C.
XMT TAIL IREF VSS VSS sg13_hv_nmos w=50u l=2u ng=5    ; 50 uA tail
XM1 OA X TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=4      ; gm near 480 uS into the coupled gates, short for a light X node
XM2 DRV VCM TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=4
XM3 OA OA VDD VDD sg13_hv_pmos w=24u l=2u ng=4        ; short, so the mirror pole stays far above 25 MHz
XM4 DRV OA VDD VDD sg13_hv_pmos w=24u l=2u ng=4

* COMPENSATION
* Cz adds to the coupled gate load (near 3.6 pF) that makes DRV an integrator at 1 MHz.
* With that load, Rz gives only 5 to 7 deg between 10 and 20 MHz, and the margin at the
* 300 mV bias is set by the 50 uA tail.
XCZ DZ VSS cap_cmim w=28.3u l=28.3u                   ; 1.2 pF
XRZ DRV DZ VSS rppd w=1u l=18u                        ; 5 kOhm

* DRV LEVEL SERVO
* The coupling capacitors break the OTA's DC loop. A slow transconductor compares DRV, low-passed,
* with VLEV and sinks the difference from X, so that through Rs + Rin and the OTA's DC gain DRV is
* held near VLEV with a loop gain near 9. The current is put into X rather than DRV because at 1 MHz
* it stands there in quadrature with the pair's feedback and barely moves the conveyor's loop gain.
XRF DRV DRVF VSS rhigh w=0.5u l=1080u                  ; 3.2 MOhm, with 10 pF a pole near 5 kHz
* The filter capacitor is split between the rails in VLEV's ratio, so that DRVF starts near VLEV
* as the supply ramps. Returned to VDD alone, it held the servo at full current for 70 us after power-up.
XCFP VDD DRVF cap_cmim w=54.4u l=54.4u                 ; 4.4 pF, 4/9 of 10 pF
XCFN DRVF VSS cap_cmim w=60.9u l=60.9u                 ; 5.6 pF
XMST ST IREF VSS VSS sg13_hv_nmos w=2u l=2u            ; 2 uA, so the servo can move X by 40 mV
XMS1 SD VLEV ST VSS sg13_hv_nmos w=4u l=4u
XMS2 X DRVF ST VSS sg13_hv_nmos w=4u l=4u              ; W/L 1 gives near 13 uS at 1 uA
XMS3 SD SD VDD VDD sg13_hv_pmos w=4u l=4u
XMS4 X SD VDD VDD sg13_hv_pmos w=4u l=4u

* DRV LEVEL
* VLEV = 5/9 VDD sits between the OTA's output limits (TAIL plus a saturation voltage, and
* VDD less XM4's), lowered because DRV swings further up than down at the crest.
XRV1 VDD V1 VSS rhigh w=0.5u l=124u                    ; units of 367 kOhm, 1 uA at 3.3 V
XRV2 V1 V2 VSS rhigh w=0.5u l=124u
XRV3 V2 V3 VSS rhigh w=0.5u l=124u
XRV4 V3 VLEV VSS rhigh w=0.5u l=124u
XRV5 VLEV V5 VSS rhigh w=0.5u l=124u
XRV6 V5 V6 VSS rhigh w=0.5u l=124u
XRV7 V6 V7 VSS rhigh w=0.5u l=124u
XRV8 V7 V8 VSS rhigh w=0.5u l=124u
XRV9 V8 VSS VSS rhigh w=0.5u l=124u

* OTA LOAD
* sets the OTA's DC gain near 37, which the compensation and the servo's loop gain assume
XRL DRV OA VSS rppd w=0.5u l=1970u                    ; 1 MOhm

* WIRE LOADS
CWX X VSS 20f
CWD DRV VSS 20f
.ends conveyor
