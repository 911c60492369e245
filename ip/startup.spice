* minimum-bias start-up trickle and clamp
.subckt startup VDD VSS IAVF NBIAS SENSE

* TRICKLE
* Twenty 0.3/20 devices in series, gated like the IREF diode, sink about 1.4 nA.
* Forty 0.3/10 devices gave the same current, but ngspice then found no operating point at ss and -40 C.
XMS1 IAVF NBIAS S1 VSS sg13_hv_nmos w=0.3u l=20u
XMS2 S1 NBIAS S2 VSS sg13_hv_nmos w=0.3u l=20u
XMS3 S2 NBIAS S3 VSS sg13_hv_nmos w=0.3u l=20u
XMS4 S3 NBIAS S4 VSS sg13_hv_nmos w=0.3u l=20u
XMS5 S4 NBIAS S5 VSS sg13_hv_nmos w=0.3u l=20u
XMS6 S5 NBIAS S6 VSS sg13_hv_nmos w=0.3u l=20u
XMS7 S6 NBIAS S7 VSS sg13_hv_nmos w=0.3u l=20u
XMS8 S7 NBIAS S8 VSS sg13_hv_nmos w=0.3u l=20u
XMS9 S8 NBIAS S9 VSS sg13_hv_nmos w=0.3u l=20u
XMS10 S9 NBIAS S10 VSS sg13_hv_nmos w=0.3u l=20u
XMS11 S10 NBIAS S11 VSS sg13_hv_nmos w=0.3u l=20u
XMS12 S11 NBIAS S12 VSS sg13_hv_nmos w=0.3u l=20u
XMS13 S12 NBIAS S13 VSS sg13_hv_nmos w=0.3u l=20u
XMS14 S13 NBIAS S14 VSS sg13_hv_nmos w=0.3u l=20u
XMS15 S14 NBIAS S15 VSS sg13_hv_nmos w=0.3u l=20u
XMS16 S15 NBIAS S16 VSS sg13_hv_nmos w=0.3u l=20u
XMS17 S16 NBIAS S17 VSS sg13_hv_nmos w=0.3u l=20u
XMS18 S17 NBIAS S18 VSS sg13_hv_nmos w=0.3u l=20u
XMS19 S18 NBIAS S19 VSS sg13_hv_nmos w=0.3u l=20u
XMS20 S19 NBIAS VSS VSS sg13_hv_nmos w=0.3u l=20u

* MINIMUM-CURRENT CLAMP
* With the trickle alone the loop started some 65 us after the supply ramp at ss and -40 C.
* MK sinks from IAVF until the mirrors' diode current, copied by MKS, exceeds Ipd (near 50 nA),
* then KG rises to VDD and MK turns off. SENSE is IAVF at the top level, split for the loop bench.
XMKS KG SENSE VDD VDD sg13_hv_pmos w=4u l=10u      ; same W/L as the mirrors' diode XMPD
XMKD1 KG NBIAS K1 VSS sg13_hv_nmos w=1.25u l=10u   ; five in series, W/L 0.025 against the IREF diode's 5: Ipd near 50 nA
XMKD2 K1 NBIAS K2 VSS sg13_hv_nmos w=1.25u l=10u
XMKD3 K2 NBIAS K3 VSS sg13_hv_nmos w=1.25u l=10u
XMKD4 K3 NBIAS K4 VSS sg13_hv_nmos w=1.25u l=10u
XMKD5 K4 NBIAS VSS VSS sg13_hv_nmos w=1.25u l=10u
XMK VSS KG IAVF VDD sg13_hv_pmos w=1u l=10u        ; pulls IAVF off VDD within a 10 us supply ramp at ss and -40 C
XCK KG VSS cap_cmim w=26u l=26u                    ; 1 pF holds KG low through the supply ramp and puts the clamp loop's crossover near 40 kHz
.ends startup
