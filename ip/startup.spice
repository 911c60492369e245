* minimum-bias start-up trickle
.subckt startup VDD VSS IAVF NBIAS

* TRICKLE
* a 200 um long device against the IREF diode's W/L of 5 sinks about 1.5 nA
XMS1 IAVF NBIAS S1 VSS sg13_hv_nmos w=0.3u l=10u
XMS2 S1 NBIAS S2 VSS sg13_hv_nmos w=0.3u l=10u
XMS3 S2 NBIAS S3 VSS sg13_hv_nmos w=0.3u l=10u
XMS4 S3 NBIAS S4 VSS sg13_hv_nmos w=0.3u l=10u
XMS5 S4 NBIAS S5 VSS sg13_hv_nmos w=0.3u l=10u
XMS6 S5 NBIAS S6 VSS sg13_hv_nmos w=0.3u l=10u
XMS7 S6 NBIAS S7 VSS sg13_hv_nmos w=0.3u l=10u
XMS8 S7 NBIAS S8 VSS sg13_hv_nmos w=0.3u l=10u
XMS9 S8 NBIAS S9 VSS sg13_hv_nmos w=0.3u l=10u
XMS10 S9 NBIAS S10 VSS sg13_hv_nmos w=0.3u l=10u
XMS11 S10 NBIAS S11 VSS sg13_hv_nmos w=0.3u l=10u
XMS12 S11 NBIAS S12 VSS sg13_hv_nmos w=0.3u l=10u
XMS13 S12 NBIAS S13 VSS sg13_hv_nmos w=0.3u l=10u
XMS14 S13 NBIAS S14 VSS sg13_hv_nmos w=0.3u l=10u
XMS15 S14 NBIAS S15 VSS sg13_hv_nmos w=0.3u l=10u
XMS16 S15 NBIAS S16 VSS sg13_hv_nmos w=0.3u l=10u
XMS17 S16 NBIAS S17 VSS sg13_hv_nmos w=0.3u l=10u
XMS18 S17 NBIAS S18 VSS sg13_hv_nmos w=0.3u l=10u
XMS19 S18 NBIAS S19 VSS sg13_hv_nmos w=0.3u l=10u
XMS20 S19 NBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u
.ends startup
