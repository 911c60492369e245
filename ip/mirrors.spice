* feedback and DC-cancellation mirrors, one unit array of Iav/2
.subckt mirrors VDD VSS IAVF IBN IBP ICAN NCAS PCAS

* P SIDE
* unit W/L 0.2 for Vov near 0.4 V at 100 mV rms
XMPD IAVF IAVF VDD VDD sg13_hv_pmos w=4u l=10u ng=2
XMPN PNC IAVF VDD VDD sg13_hv_pmos w=18u l=10u ng=9
XMPNC IBN PCAS PNC VDD sg13_hv_pmos w=10u l=1u
XMPT PTC IAVF VDD VDD sg13_hv_pmos w=4u l=10u ng=2
XMPTC ND PCAS PTC VDD sg13_hv_pmos w=4u l=1u

* N SIDE
* unit W/L 0.05 for the same Vov as the p units
XMND ND ND VSS VSS sg13_hv_nmos w=1u l=10u ng=2
XMNP NPC ND VSS VSS sg13_hv_nmos w=4.5u l=10u ng=9
XMNPC IBP NCAS NPC VSS sg13_hv_nmos w=10u l=1u

* CANCELLATION
* gates lagged by the restore time constant, so the DC term and its cancellation move together
XRL ND NL VSS rppd w=0.5u l=1970u
XCL NL VSS cap_cmim w=60u l=60u
XMNC NCC NL VSS VSS sg13_hv_nmos w=9u l=10u ng=18
XMNCC ICAN NCAS NCC VSS sg13_hv_nmos w=10u l=1u ng=2

* WIRE LOADS
CWF IAVF VSS 20f
CWN IBN VSS 20f
CWP IBP VSS 20f
CWC ICAN VSS 20f
.ends mirrors
