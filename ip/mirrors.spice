* feedback and DC-cancellation mirrors
.subckt mirrors VDD VSS IAVF IBN IBP SUM PREST NCAS PCAS

* FEEDBACK, P SIDE
* Ib = 9/2 Iav into the n reference diode; units of W/L 0.2
XMPD IAVF IAVF VDD VDD sg13_hv_pmos w=4u l=10u ng=2
XMPN PNC IAVF VDD VDD sg13_hv_pmos w=18u l=10u ng=9
XMPNC IBN PCAS PNC VDD sg13_hv_pmos w=10u l=1u
XMPT PTC IAVF VDD VDD sg13_hv_pmos w=4u l=10u ng=2
XMPTC ND PCAS PTC VDD sg13_hv_pmos w=4u l=1u

* FEEDBACK, N SIDE
* Ib = 9/2 Iav out of the p reference diode
XMND ND ND VSS VSS sg13_hv_nmos w=2u l=10u ng=2
XMNP NPC ND VSS VSS sg13_hv_nmos w=9u l=10u ng=9
XMNPC IBP NCAS NPC VSS sg13_hv_nmos w=10u l=1u

* CANCELLATION
* Takes the p rest replica's Ib out of SUM. It carries DC only, so it is long and runs at
* 0.5 V of overdrive: five series units, W/L 0.36 over 720 um2.
XMK1A PREST PREST K1A VSS sg13_hv_nmos w=16u l=9u ng=2
XMK1B K1A PREST K1B VSS sg13_hv_nmos w=16u l=9u ng=2
XMK1C K1B PREST K1C VSS sg13_hv_nmos w=16u l=9u ng=2
XMK1D K1C PREST K1D VSS sg13_hv_nmos w=16u l=9u ng=2
XMK1E K1D PREST VSS VSS sg13_hv_nmos w=16u l=9u ng=2
XMK2A KC PREST K2A VSS sg13_hv_nmos w=16u l=9u ng=2
XMK2B K2A PREST K2B VSS sg13_hv_nmos w=16u l=9u ng=2
XMK2C K2B PREST K2C VSS sg13_hv_nmos w=16u l=9u ng=2
XMK2D K2C PREST K2D VSS sg13_hv_nmos w=16u l=9u ng=2
XMK2E K2D PREST VSS VSS sg13_hv_nmos w=16u l=9u ng=2
XMKC SUM NCAS KC VSS sg13_hv_nmos w=10u l=1u

.ends mirrors
