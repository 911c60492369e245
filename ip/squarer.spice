* class AB translinear squarer, pair on the rails, rest-replica cancellation
.subckt squarer VDD VSS X DRV IBN IBP SUM PREST NCAS PCAS

* REFERENCE DIODES
* same size as the pair, so the pair rests at exactly Ib
XMNR IBN IBN VSS VSS sg13_hv_nmos w=4u l=10u
XMPR IBP IBP VDD VDD sg13_hv_pmos w=20u l=10u ng=2      ; W/L 2 against the n side's 0.4 matches the current factors

* SIGNAL PAIR
XMNS X GN VSS VSS sg13_hv_nmos w=4u l=10u
XMPS X GP VDD VDD sg13_hv_pmos w=20u l=10u ng=2

* GATE COUPLING
* about 2.5 times each gate node's own load, so both dividers give near 0.7
* XCCN is two halves, since the kit's largest MIM device is 75 um square.
XCCNA DRV GN cap_cmim w=53.7u l=53.7u                   ; 8.64 pF with XCCNB, 8 % above the 8.0 pF of equal dividers, so the n device takes the p device's share of the drive
XCCNB DRV GN cap_cmim w=53.7u l=53.7u
XCCP DRV GP cap_cmim w=54.8u l=54.8u                    ; 4.5 pF

* SIGNAL GATE RESTORE
* R-C-R tee, so the signal current of the second resistor ends in the middle capacitor.
* The n tee is the p tee scaled in impedance by the ratio of the two gate nodes (12.2 against
* 6.4 pF), so both gates settle in 7.9 us after a change of Ib. Unequal restores put a fifth of
* every change of Ib into X as In - Ip.
XRN1 IBN MN VSS rppd w=0.5u l=516u                      ; 262 kOhm
XCMN MN VSS cap_cmim w=61.7u l=61.7u                    ; 5.7 pF
XRN2 MN GN VSS rppd w=0.5u l=516u
XRP1 IBP MP VSS rppd w=0.5u l=985u                      ; 500 kOhm
XCMP VDD MP cap_cmim w=44.7u l=44.7u                    ; 3 pF
XRP2 MP GP VSS rppd w=0.5u l=985u

* REST GATES
* Each is a copy of its signal gate node: the same tee, and a capacitor equal to the
* coupling capacitor plus the signal device's gate, so the DC term and its cancellation lag together.
* Their capacitors return to DRVL, a copy of DRV low-passed by 330 kOhm against XCLP and the rest
* gates' own capacitors (a pole between 6 and 19 us), so that DRV's slow drift
* after power-up moves both gates alike while the 1 MHz signal stays off the rest gates.
XRLP DRV DRVL VSS rppd w=0.5u l=650u                    ; 330 kOhm
XCLP DRVL VSS cap_cmim w=44.7u l=44.7u                  ; 3 pF
XRN3 IBN MN3 VSS rppd w=0.5u l=516u
XCMN3 MN3 VSS cap_cmim w=61.7u l=61.7u
XRN4 MN3 GN3 VSS rppd w=0.5u l=516u
XCGN3A GN3 DRVL cap_cmim w=54.1u l=54.1u                ; 8.64 pF plus MNS's gate with XCGN3B
XCGN3B GN3 DRVL cap_cmim w=54.1u l=54.1u
XRP3 IBP MP3 VSS rppd w=0.5u l=985u
XCMP3 VDD MP3 cap_cmim w=44.7u l=44.7u
XRP4 MP3 GP3 VSS rppd w=0.5u l=985u
XCGP3 DRVL GP3 cap_cmim w=58.4u l=58.4u                  ; 4.5 pF plus MPS's gate

* N REPLICA AND REST REPLICA
* Five series units make W/L 0.4 over 1000 um2. The kit draws near 0.3 % of current mismatch for
* each at 490 um2 and the 100 mV bias, twice the A_Vt estimate, so the area was doubled.
XMNS2A RN2 GN N2A VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS2B N2A GN N2B VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS2C N2B GN N2C VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS2D N2C GN N2D VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS2E N2D GN VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS3A RN3 GN3 N3A VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS3B N3A GN3 N3B VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS3C N3B GN3 N3C VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS3D N3C GN3 N3D VSS sg13_hv_nmos w=20u l=10u ng=2
XMNS3E N3D GN3 VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XMNC2 SN NCAS RN2 VSS sg13_hv_nmos w=10u l=1u
XMNC3 SUM NCAS RN3 VSS sg13_hv_nmos w=10u l=1u

* P REPLICA AND REST REPLICA
* two series units, W/L 2 over 392 um2
XMPS2A RP2 GP P2A VDD sg13_hv_pmos w=28u l=7u ng=4
XMPS2B P2A GP VDD VDD sg13_hv_pmos w=28u l=7u ng=4
XMPS3A RP3 GP3 P3A VDD sg13_hv_pmos w=28u l=7u ng=4
XMPS3B P3A GP3 VDD VDD sg13_hv_pmos w=28u l=7u ng=4
XMPC2 SUM PCAS RP2 VDD sg13_hv_pmos w=20u l=1u ng=2
XMPC3 PREST PCAS RP3 VDD sg13_hv_pmos w=20u l=1u ng=2

* SUM MIRROR
* Carries the n replica's fundamental, which cancels the p replica's in SUM. Two series units
* make W/L 2 over 392 um2: gm/I of 5.4 /V against 7.3 at W/L 4, for less spread. The pole falls
* to near 1.2 MHz at the 100 mV bias, and the root mirror's filter takes what leaks at 500 kHz.
XMPM1A SN SN PM1 VDD sg13_hv_pmos w=28u l=7u ng=4
XMPM1B PM1 SN VDD VDD sg13_hv_pmos w=28u l=7u ng=4
XMPM2A SMC SN PM2 VDD sg13_hv_pmos w=28u l=7u ng=4
XMPM2B PM2 SN VDD VDD sg13_hv_pmos w=28u l=7u ng=4
XMPMC SUM PCAS SMC VDD sg13_hv_pmos w=20u l=1u ng=2

.ends squarer
