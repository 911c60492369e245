* dulrms true-RMS detector, top level
.include conveyor.spice
.include squarer.spice
.include mirrors.spice
.include core.spice
.include averager.spice
.include rootmirror.spice
.include startup.spice

.subckt dulrms VDD VSS IN VCM IREF OUT
XCONV VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS conveyor
XCORE VDD VSS X DRV IAVF SUM NCAS PCAS core
XAVG VDD VSS SUM IAVF IAVO NCAS averager
XROOT VDD VSS IAVO OUT PCAS rootmirror
XSTART VDD VSS IAVF NBIAS IAVF startup
.ends dulrms
