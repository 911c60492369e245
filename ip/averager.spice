* current-mirror averaging filter
.subckt averager VDD VSS ISQ IAVF IAVO NCAS

* FILTER
* Eight series units, W/L 0.09 over 560 um2: 0.5 V of overdrive at 100 mV rms for matching,
* and tau = C_AV / gm near 6 us there. The three stacks' gates put 4.7 pF on ISQ at 100 mV rms,
* so XCAV is cut to keep 21 pF on the node.
XMA1 ISQ ISQ MA1 VSS sg13_hv_nmos w=7u l=10u
XMA2 MA1 ISQ MA2 VSS sg13_hv_nmos w=7u l=10u
XMA3 MA2 ISQ MA3 VSS sg13_hv_nmos w=7u l=10u
XMA4 MA3 ISQ MA4 VSS sg13_hv_nmos w=7u l=10u
XMA5 MA4 ISQ MA5 VSS sg13_hv_nmos w=7u l=10u
XMA6 MA5 ISQ MA6 VSS sg13_hv_nmos w=7u l=10u
XMA7 MA6 ISQ MA7 VSS sg13_hv_nmos w=7u l=10u
XMA8 MA7 ISQ VSS VSS sg13_hv_nmos w=7u l=10u
XCAV ISQ VSS cap_cmim w=104.3u l=104.3u               ; 16.3 pF

* FEEDBACK OUTPUT
XMAF1 AFC ISQ MF1 VSS sg13_hv_nmos w=7u l=10u
XMAF2 MF1 ISQ MF2 VSS sg13_hv_nmos w=7u l=10u
XMAF3 MF2 ISQ MF3 VSS sg13_hv_nmos w=7u l=10u
XMAF4 MF3 ISQ MF4 VSS sg13_hv_nmos w=7u l=10u
XMAF5 MF4 ISQ MF5 VSS sg13_hv_nmos w=7u l=10u
XMAF6 MF5 ISQ MF6 VSS sg13_hv_nmos w=7u l=10u
XMAF7 MF6 ISQ MF7 VSS sg13_hv_nmos w=7u l=10u
XMAF8 MF7 ISQ VSS VSS sg13_hv_nmos w=7u l=10u
XMAFC2 IAVF NCAS AFC VSS sg13_hv_nmos w=4u l=1u

* ROOT OUTPUT
XMAO1 AOC ISQ MO1 VSS sg13_hv_nmos w=7u l=10u
XMAO2 MO1 ISQ MO2 VSS sg13_hv_nmos w=7u l=10u
XMAO3 MO2 ISQ MO3 VSS sg13_hv_nmos w=7u l=10u
XMAO4 MO3 ISQ MO4 VSS sg13_hv_nmos w=7u l=10u
XMAO5 MO4 ISQ MO5 VSS sg13_hv_nmos w=7u l=10u
XMAO6 MO5 ISQ MO6 VSS sg13_hv_nmos w=7u l=10u
XMAO7 MO6 ISQ MO7 VSS sg13_hv_nmos w=7u l=10u
XMAO8 MO7 ISQ VSS VSS sg13_hv_nmos w=7u l=10u
XMAOC2 IAVO NCAS AOC VSS sg13_hv_nmos w=4u l=1u

* WIRE LOADS
CWF IAVF VSS 20f
CWO IAVO VSS 20f
.ends averager
