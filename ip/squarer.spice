* class AB translinear squarer, pair on the rails
.subckt squarer VDD VSS X DRV IBN IBP SUM NCAS PCAS

* REFERENCE DIODES
* n and p current factors matched, so the law is symmetric
XMNR IBN IBN VSS VSS sg13_hv_nmos w=4u l=10u
XMPR IBP IBP VDD VDD sg13_hv_pmos w=10u l=5u

* SIGNAL PAIR
XMNS X GN VSS VSS sg13_hv_nmos w=4u l=10u
XMPS X GP VDD VDD sg13_hv_pmos w=10u l=5u

* GATE COUPLING
* matched to the gate loads so both dividers give the same ratio
XCCN DRV GN cap_cmim w=25.8u l=25.8u
XCCP DRV GP cap_cmim w=25.8u l=25.8u

* GATE RESTORE
* R-C-R tee: the signal current of R2 ends in CM, not in the diode
XRN1 IBN MN VSS rppd w=0.5u l=1970u
XCMN MN VSS cap_cmim w=57.7u l=57.7u
XRN2 MN GN VSS rppd w=0.5u l=1970u
XRP1 IBP MP VSS rppd w=0.5u l=1970u
XCMP VDD MP cap_cmim w=57.7u l=57.7u
XRP2 MP GP VSS rppd w=0.5u l=1970u

* REPLICAS
* cascodes hold the replica drains near the reference diodes' own Vds
XMNS2 RN GN VSS VSS sg13_hv_nmos w=4u l=10u
XMNC SN NCAS RN VSS sg13_hv_nmos w=10u l=1u
XMPS2 RP GP VDD VDD sg13_hv_pmos w=10u l=5u
XMPC SUM PCAS RP VDD sg13_hv_pmos w=10u l=1u

* SUM MIRROR
* sized for the n replica's crest current, 3.7 Ib at 300 mV rms
XMPM1 SN SN VDD VDD sg13_hv_pmos w=20u l=5u ng=2
XMPM2 SMC SN VDD VDD sg13_hv_pmos w=20u l=5u ng=2
XMPMC SUM PCAS SMC VDD sg13_hv_pmos w=10u l=1u

* WIRE LOADS
CWX X VSS 20f
CWD DRV VSS 20f
CWS SUM VSS 20f
.ends squarer
