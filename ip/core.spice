* squarer and mirrors, drawn as one common-centroid core
.subckt core VDD VSS X DRV IAVF SUM NCAS PCAS
XSQ VDD VSS X DRV IBN IBP SUM PREST NCAS PCAS squarer
XMIR VDD VSS IAVF IBN IBP SUM PREST NCAS PCAS mirrors
.ends core
