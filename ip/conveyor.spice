* class AB second-generation current conveyor with its bias generator
.subckt conveyor VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS

* INPUT RESISTOR
* 20 units of 1 kOhm, matched to the units of Rout in rootmirror. Each is 2 um wide, four
* times the area of a 1 um unit, which halves the spread of Rout against Rin.
XRI1 IN R1 VSS rppd w=2u l=7.47u
XRI2 R1 R2 VSS rppd w=2u l=7.47u
XRI3 R2 R3 VSS rppd w=2u l=7.47u
XRI4 R3 R4 VSS rppd w=2u l=7.47u
XRI5 R4 R5 VSS rppd w=2u l=7.47u
XRI6 R5 R6 VSS rppd w=2u l=7.47u
XRI7 R6 R7 VSS rppd w=2u l=7.47u
XRI8 R7 R8 VSS rppd w=2u l=7.47u
XRI9 R8 R9 VSS rppd w=2u l=7.47u
XRI10 R9 R10 VSS rppd w=2u l=7.47u
XRI11 R10 R11 VSS rppd w=2u l=7.47u
XRI12 R11 R12 VSS rppd w=2u l=7.47u
XRI13 R12 R13 VSS rppd w=2u l=7.47u
XRI14 R13 R14 VSS rppd w=2u l=7.47u
XRI15 R14 R15 VSS rppd w=2u l=7.47u
XRI16 R15 R16 VSS rppd w=2u l=7.47u
XRI17 R16 R17 VSS rppd w=2u l=7.47u
XRI18 R17 R18 VSS rppd w=2u l=7.47u
XRI19 R18 R19 VSS rppd w=2u l=7.47u
XRI20 R19 X VSS rppd w=2u l=7.47u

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

* TAIL CURRENT
* The OTA's pair and the squarer's pair both run near weak inversion, where gm falls as 1/T,
* so a tail from IREF left the loop gain at 1 MHz 35 % lower at ff_hot than at ss_cold.
* XRQ holds n Vt ln 4 between the gates of XMQ1 and of the four times wider XMQ2, so the
* current rises with absolute temperature: 59, 46 and 73 uA at tt, ss_cold and ff_hot.
XMB8 PTA PBIAS VDD VDD sg13_hv_pmos w=5u l=2u         ; 2.5 uA
XMQ1 PTA PTA VSS VSS sg13_hv_nmos w=40u l=2u ng=4     ; weak inversion at 2.5 uA
XMQ2 PTD PTA PTS VSS sg13_hv_nmos w=160u l=2u ng=16
XRQ PTS VSS VSS rppd w=1u l=60u                       ; 15.6 kOhm, near 3 uA
XMQ3 PTD PTD VDD VDD sg13_hv_pmos w=5u l=2u
XMQ4 PTN PTD VDD VDD sg13_hv_pmos w=5u l=2u
XMQ5 PTN PTN VSS VSS sg13_hv_nmos w=2.5u l=2u

* OTA
* An n-input pair is used because a p pair at VCM has no headroom at ss and -40 C.
XMT TAIL PTN VSS VSS sg13_hv_nmos w=50u l=2u ng=5     ; 20 times XMQ5
XM1 OA X TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=4      ; gm near 480 uS into the coupled gates, short for a light X node
XM2 DRV Y TAIL VSS sg13_hv_nmos w=40u l=0.5u ng=4

* OTA REFERENCE
* X carries the input's DC, since the pair takes none. Y follows the input pin's DC below about
* 6 kHz and VCM above it, so the OTA sees only the pair's own offset and DRV keeps its level
* whatever DC the input carries.
XRY IN Y VSS rhigh w=0.5u l=1543u                     ; 5 MOhm, 0.4 % of the current in Rin, 0.002 dB through Rs
XCY Y VCM cap_cmim w=57.7u l=57.7u                    ; 5 pF, 25 us with RY, 0.02 dB at 100 kHz
XM3 OA OA VDD VDD sg13_hv_pmos w=24u l=2u ng=4        ; short, so the mirror pole stays far above 25 MHz
XM4 DRV OA VDD VDD sg13_hv_pmos w=24u l=2u ng=4

* COMPENSATION
* Cz adds to the coupled gate load (near 3.6 pF) that makes DRV an integrator at 1 MHz.
* With that load, Rz gives only 5 to 7 deg between 10 and 20 MHz, and the margin at the
* 300 mV bias is set by the 50 uA tail.
XCZ DZ VSS cap_cmim w=28.3u l=28.3u                   ; 1.2 pF
XRZ DRV DZ VSS rppd w=1u l=18u                        ; 5 kOhm

* DRV DC PATH
* The coupling capacitors break the OTA's DC loop, so this resistor sets DRV near OA.
XRL DRV OA VSS rppd w=0.5u l=1970u                    ; 1 MOhm, well above Cz's reactance at 1 MHz

* WIRE LOADS
CWX X VSS 20f
CWD DRV VSS 20f
.ends conveyor
