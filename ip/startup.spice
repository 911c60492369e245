* minimum-bias start-up trickle
.subckt startup VDD VSS IAVF NBIAS

* TRICKLE
* Forty 0.3/10 devices in series, gated like the IREF diode, sink about 1.4 nA.
* Twenty gave 2.8 nA, above the 2 nA that the trickle's budget line allows.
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
XMS20 S19 NBIAS S20 VSS sg13_hv_nmos w=0.3u l=10u
XMS21 S20 NBIAS S21 VSS sg13_hv_nmos w=0.3u l=10u
XMS22 S21 NBIAS S22 VSS sg13_hv_nmos w=0.3u l=10u
XMS23 S22 NBIAS S23 VSS sg13_hv_nmos w=0.3u l=10u
XMS24 S23 NBIAS S24 VSS sg13_hv_nmos w=0.3u l=10u
XMS25 S24 NBIAS S25 VSS sg13_hv_nmos w=0.3u l=10u
XMS26 S25 NBIAS S26 VSS sg13_hv_nmos w=0.3u l=10u
XMS27 S26 NBIAS S27 VSS sg13_hv_nmos w=0.3u l=10u
XMS28 S27 NBIAS S28 VSS sg13_hv_nmos w=0.3u l=10u
XMS29 S28 NBIAS S29 VSS sg13_hv_nmos w=0.3u l=10u
XMS30 S29 NBIAS S30 VSS sg13_hv_nmos w=0.3u l=10u
XMS31 S30 NBIAS S31 VSS sg13_hv_nmos w=0.3u l=10u
XMS32 S31 NBIAS S32 VSS sg13_hv_nmos w=0.3u l=10u
XMS33 S32 NBIAS S33 VSS sg13_hv_nmos w=0.3u l=10u
XMS34 S33 NBIAS S34 VSS sg13_hv_nmos w=0.3u l=10u
XMS35 S34 NBIAS S35 VSS sg13_hv_nmos w=0.3u l=10u
XMS36 S35 NBIAS S36 VSS sg13_hv_nmos w=0.3u l=10u
XMS37 S36 NBIAS S37 VSS sg13_hv_nmos w=0.3u l=10u
XMS38 S37 NBIAS S38 VSS sg13_hv_nmos w=0.3u l=10u
XMS39 S38 NBIAS S39 VSS sg13_hv_nmos w=0.3u l=10u
XMS40 S39 NBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u
.ends startup
