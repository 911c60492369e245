* square-root output mirror, K = 6, into Rout
.subckt rootmirror VDD VSS IAVO OUT PCAS

* MIRROR
* 7 equal units of four series 8/10 devices, 1 in and 6 out
XMRD1 IAVO IAVO RD1 VDD sg13_hv_pmos w=8u l=10u
XMRD2 RD1 IAVO RD2 VDD sg13_hv_pmos w=8u l=10u
XMRD3 RD2 IAVO RD3 VDD sg13_hv_pmos w=8u l=10u
XMRD4 RD3 IAVO VDD VDD sg13_hv_pmos w=8u l=10u
XMRO1 ROC IAVO RO1 VDD sg13_hv_pmos w=48u l=10u ng=6
XMRO2 RO1 IAVO RO2 VDD sg13_hv_pmos w=48u l=10u ng=6
XMRO3 RO2 IAVO RO3 VDD sg13_hv_pmos w=48u l=10u ng=6
XMRO4 RO3 IAVO VDD VDD sg13_hv_pmos w=48u l=10u ng=6
XMROC OUT PCAS ROC VDD sg13_hv_pmos w=10u l=1u

* OUTPUT FILTER
* Puts a second pole, 2 to 3 us at 100 mV rms, after the loop. It takes the 500 kHz
* fundamental that the sum mirror lets through without slowing the loop itself. The mirror's
* gates carry 7.1 of the 7.8 pF on IAVO at 100 mV rms and tt, so XCRF only tops them up, and
* the pole follows Iav and the corner more than a plate alone would. More capacitance here
* delays the start-up at ss_cold, because the pole is slow while Iav is small.
XCRF VDD IAVO cap_cmim w=21.2u l=21.2u                ; 0.68 pF

* OUTPUT RESISTOR
* 21 units of 1 kOhm, the units of Rin, with K = 6 set Vout = Vrms in the ideal loop. A 22nd
* unit takes back the conveyor's loss at 1 MHz (5 to 10 % at 30 mV, 1 to 3 % at 300 mV), so the
* error band is centred on zero.
XRO1 OUT O1 VSS rppd w=2u l=7.47u
XRO2 O1 O2 VSS rppd w=2u l=7.47u
XRO3 O2 O3 VSS rppd w=2u l=7.47u
XRO4 O3 O4 VSS rppd w=2u l=7.47u
XRO5 O4 O5 VSS rppd w=2u l=7.47u
XRO6 O5 O6 VSS rppd w=2u l=7.47u
XRO7 O6 O7 VSS rppd w=2u l=7.47u
XRO8 O7 O8 VSS rppd w=2u l=7.47u
XRO9 O8 O9 VSS rppd w=2u l=7.47u
XRO10 O9 O10 VSS rppd w=2u l=7.47u
XRO11 O10 O11 VSS rppd w=2u l=7.47u
XRO12 O11 O12 VSS rppd w=2u l=7.47u
XRO13 O12 O13 VSS rppd w=2u l=7.47u
XRO14 O13 O14 VSS rppd w=2u l=7.47u
XRO15 O14 O15 VSS rppd w=2u l=7.47u
XRO16 O15 O16 VSS rppd w=2u l=7.47u
XRO17 O16 O17 VSS rppd w=2u l=7.47u
XRO18 O17 O18 VSS rppd w=2u l=7.47u
XRO19 O18 O19 VSS rppd w=2u l=7.47u
XRO20 O19 O20 VSS rppd w=2u l=7.47u
XRO21 O20 O21 VSS rppd w=2u l=7.47u
XRO22 O21 VSS VSS rppd w=2u l=7.47u

* WIRE LOADS
CWO IAVO VSS 20f
.ends rootmirror
