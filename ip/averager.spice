* current-mirror averaging filter
.subckt averager VDD VSS ISQ IAVF IAVO NCAS

* FILTER
* Four series units, W/L 0.09 over 140 um2: 0.5 V of overdrive at 100 mV rms for matching,
* and tau = C_AV / gm near 6 us there.
XMAA ISQ ISQ MAA VSS sg13_hv_nmos w=3.5u l=10u
XMAB MAA ISQ MAB VSS sg13_hv_nmos w=3.5u l=10u
XMAC MAB ISQ MAC VSS sg13_hv_nmos w=3.5u l=10u
XMAD MAC ISQ VSS VSS sg13_hv_nmos w=3.5u l=10u
XCAV ISQ VSS cap_cmim w=115u l=115u                   ; 20 pF

* FEEDBACK OUTPUT
XMAFA AFC ISQ MFA VSS sg13_hv_nmos w=3.5u l=10u
XMAFB MFA ISQ MFB VSS sg13_hv_nmos w=3.5u l=10u
XMAFC MFB ISQ MFC VSS sg13_hv_nmos w=3.5u l=10u
XMAFD MFC ISQ VSS VSS sg13_hv_nmos w=3.5u l=10u
XMAFC2 IAVF NCAS AFC VSS sg13_hv_nmos w=4u l=1u

* ROOT OUTPUT
XMAOA AOC ISQ MOA VSS sg13_hv_nmos w=3.5u l=10u
XMAOB MOA ISQ MOB VSS sg13_hv_nmos w=3.5u l=10u
XMAOC MOB ISQ MOC VSS sg13_hv_nmos w=3.5u l=10u
XMAOD MOC ISQ VSS VSS sg13_hv_nmos w=3.5u l=10u
XMAOC2 IAVO NCAS AOC VSS sg13_hv_nmos w=4u l=1u

* WIRE LOADS
CWF IAVF VSS 20f
CWO IAVO VSS 20f
.ends averager
