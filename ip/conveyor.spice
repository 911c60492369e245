* class AB second-generation current conveyor with its bias generator
.subckt conveyor VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS

* INPUT RESISTOR
* 20 units of 1 kOhm, matched to the 21 units of Rout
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
* IREF diode; every bias current is a ratio of it
XMB0 IREF IREF VSS VSS sg13_hv_nmos w=10u l=2u
XRB IREF NBIAS VSS rppd w=1u l=3.62u
XMB1 PBIAS IREF VSS VSS sg13_hv_nmos w=2.5u l=2u
XMB2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=5u l=2u
XMB3 NCAS PBIAS VDD VDD sg13_hv_pmos w=5u l=2u
XMB4 NCAS NCAS NC2 VSS sg13_hv_nmos w=4u l=10u
XMB5 NC2 NC2 VSS VSS sg13_hv_nmos w=4u l=10u
XMB6 PCAS IREF VSS VSS sg13_hv_nmos w=2.5u l=2u
XMB7 PCAS PCAS PC2 VDD sg13_hv_pmos w=4u l=10u
XMB8 PC2 PC2 VDD VDD sg13_hv_pmos w=4u l=10u

* OTA
* n-input pair: a p pair at VCM has no headroom at ss and -40 C
XMT TAIL IREF VSS VSS sg13_hv_nmos w=50u l=2u ng=5
XM1 OA X TAIL VSS sg13_hv_nmos w=40u l=2u ng=4
XM2 DRV VCM TAIL VSS sg13_hv_nmos w=40u l=2u ng=4
XM3 OA OA VDD VDD sg13_hv_pmos w=12u l=2u ng=2
XM4 DRV OA VDD VDD sg13_hv_pmos w=12u l=2u ng=2

* COMPENSATION
XRZ DRV DZ VSS rppd w=1u l=11u
XCZ DZ VSS cap_cmim w=25u l=25u

* DRV DC PATH
* the coupling capacitors break the OTA's DC loop, so this load sets DRV
XRL DRV OA VSS rppd w=0.5u l=1970u

* WIRE LOADS
CWX X VSS 20f
CWD DRV VSS 20f
.ends conveyor
