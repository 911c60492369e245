# No operating point in 2 of 30 mismatch samples

The first gain-spread run of the revised circuit lost samples 2 and 11: ngspice stopped with 'Transient op failed, timestep too small' after gmin and source stepping failed, naming xdut.pcas.

## Cause

The revised core has many high-impedance nodes (the restore tees, the rest gates and DRVL) that only capacitors and megohm resistors tie down. With some mismatch draws the Newton iteration of the operating point did not converge. More gmin or source steps did not help.

## Fix

The configuration's simulator options add rshunt=1e12, one TOhm from every node to ground. Both samples then converge, and the 30-sample run completes. At the 2 V nodes this adds 2 pA, which is under a thousandth of the 1.3 nA start-up trickle.
