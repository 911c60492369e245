* current-mirror averaging filter
.subckt averager VDD VSS ISQ IAVF IAVO

* FILTER
* low gm at high Vov: tau = C_AV / gm near 6 us at 100 mV rms
XMA ISQ ISQ VSS VSS sg13_hv_nmos w=1u l=10u
XCAV ISQ VSS cap_cmim w=115u l=115u

* OUTPUTS
XMAF IAVF ISQ VSS VSS sg13_hv_nmos w=1u l=10u
XMAO IAVO ISQ VSS VSS sg13_hv_nmos w=1u l=10u

* WIRE LOADS
CWF IAVF VSS 20f
CWO IAVO VSS 20f
.ends averager
