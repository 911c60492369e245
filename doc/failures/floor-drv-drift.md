# Floor of 27 mV after the rest replicas went in

The first run of the floor bench on the rest-replica squarer read 26.8 mV at tt, 100 us after the supply ramp (signoff sim, schematic). The output rose to 0.4 V at 20 us and then hung between 22 and 32 mV.

## Cause

A probe copy of the deck showed DRV still drifting at 100 us, by some 0.02 V/us, while the coupling capacitors carried that drift into GN and GP as a current of Cc dV/dt. Through the restore tees this held the signal gates 77 mV (GN) and 87 mV (GP) off their rest copies GN3 and GP3, whose capacitors then returned to VSS and VDD. The replicas carried more than the rest replicas, and the loop stood on that DC term.

## Fix

The rest gates' capacitors (XCGN3, XCGP3) now return to DRVL, a copy of DRV low-passed by 1 MOhm and 3 pF (XRLP, XCLP). DRV's slow drift then moves the signal and rest gates alike, while the 1 MHz signal reaches the rest gates some 30 times weaker. The floor bench reads 6e-5 mV at tt after the change (signoff sim, schematic), and GN and GN3 stay within 2 mV of each other from 40 us on.

We also tried sensing X through a 5 pF capacitor returned to VCM through 2 MOhm, which cut the OTA off from X's DC. With it the floor was met but X wandered by 0.3 V after power-up, and the startup bench at tt read +1.84 dB because the loop only began 45 us after the ramp. The sense path is DC-coupled again.
