* dulrms true-RMS detector, top level
.include conveyor.spice
.include squarer.spice
.include mirrors.spice
.include averager.spice
.include rootmirror.spice
.include startup.spice

.subckt dulrms VDD VSS IN VCM IREF OUT
XCONV VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS conveyor
XSQ VDD VSS X DRV IBN IBP SUM NCAS PCAS squarer
XMIR VDD VSS IAVF IBN IBP SUM NCAS PCAS mirrors
XAVG VDD VSS SUM IAVF IAVO averager
XROOT VDD VSS IAVO OUT PCAS rootmirror
XSTART VDD VSS IAVF NBIAS IAVF startup
.ends dulrms
