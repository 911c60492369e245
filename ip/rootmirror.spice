* square-root output mirror, K = 6, into Rout
.subckt rootmirror VDD VSS IAVO OUT PCAS

* MIRROR
* 7 equal units of two series 4/10 devices, 1 in and 6 out
XMRDA IAVO IAVO RDA VDD sg13_hv_pmos w=4u l=10u
XMRDB RDA IAVO VDD VDD sg13_hv_pmos w=4u l=10u
XMROA ROC IAVO ROA VDD sg13_hv_pmos w=24u l=10u ng=6
XMROB ROA IAVO VDD VDD sg13_hv_pmos w=24u l=10u ng=6
XMROC OUT PCAS ROC VDD sg13_hv_pmos w=10u l=1u

* OUTPUT FILTER
* Puts a second pole, 2 to 3 us at 100 mV rms, after the loop. It takes the 500 kHz
* fundamental that the sum mirror lets through without slowing the loop itself. At 5 pF the
* ripple at 300 mV rms and ss with bcs passives read 10.2 %. At 8 pF the start-up at ss_cold
* began only 90 us after the ramp, because the pole follows Iav and is slow while Iav is small.
XCRF VDD IAVO cap_cmim w=63.2u l=63.2u                ; 6 pF

* OUTPUT RESISTOR
* 21 units of 1 kOhm with K = 6 set Vout = Vrms in the ideal loop. A 22nd unit takes back
* the conveyor's loss at 1 MHz (5 to 10 % at 30 mV, 1 to 3 % at 300 mV), so the error
* band is centred on zero.
XRO1 OUT O1 VSS rppd w=1u l=3.62u
XRO2 O1 O2 VSS rppd w=1u l=3.62u
XRO3 O2 O3 VSS rppd w=1u l=3.62u
XRO4 O3 O4 VSS rppd w=1u l=3.62u
XRO5 O4 O5 VSS rppd w=1u l=3.62u
XRO6 O5 O6 VSS rppd w=1u l=3.62u
XRO7 O6 O7 VSS rppd w=1u l=3.62u
XRO8 O7 O8 VSS rppd w=1u l=3.62u
XRO9 O8 O9 VSS rppd w=1u l=3.62u
XRO10 O9 O10 VSS rppd w=1u l=3.62u
XRO11 O10 O11 VSS rppd w=1u l=3.62u
XRO12 O11 O12 VSS rppd w=1u l=3.62u
XRO13 O12 O13 VSS rppd w=1u l=3.62u
XRO14 O13 O14 VSS rppd w=1u l=3.62u
XRO15 O14 O15 VSS rppd w=1u l=3.62u
XRO16 O15 O16 VSS rppd w=1u l=3.62u
XRO17 O16 O17 VSS rppd w=1u l=3.62u
XRO18 O17 O18 VSS rppd w=1u l=3.62u
XRO19 O18 O19 VSS rppd w=1u l=3.62u
XRO20 O19 O20 VSS rppd w=1u l=3.62u
XRO21 O20 O21 VSS rppd w=1u l=3.62u
XRO22 O21 VSS VSS rppd w=1u l=3.62u

* WIRE LOADS
CWO IAVO VSS 20f
.ends rootmirror
