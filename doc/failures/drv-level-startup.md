# A DC level for DRV opened 100 kHz but missed the start-up

We gave DRV a DC level of its own and took DRVL away, so that the rest gates could return to a node without signal (route a of the record "dulrms architecture"). The runs were made on scratch copies of the netlists with the schematic core, and the variant was not committed.

The variant had the OTA's reference on the input pin's DC (as now kept), no 1 MOhm path from DRV to OA, and an active load on DRV. A p device (10 by 2 um, ten fingers) from VDD had its gate on LVL, which is DRV low-passed by 2.8 MOhm of rhigh against 10 pF. A 30 uA n sink from the IREF mirror balanced it, and a replica p diode at 3 uA gave the filter capacitor its return, so that LVL started at DRV's final level. DRV then rests near 2.0 V at tt. XRLP and XCLP were removed, and XCGN3 and XCGP3 returned to the replica's node.

| Figure | Present circuit | Variant |
|---|---|---|
| Loop gain at 1 and 10 kHz, 30 mV bias | 0.67 and 4.5 | 0.07 and 1.1 |
| Loop gain at 1 and 10 kHz, 300 mV bias | 2.1 and 14.9 | 0.23 and 3.2 |
| Loop gain at 100 kHz and 1 MHz, 30 mV bias | 6.8 and 3.3 | 6.5 and 3.6 |
| 30 mV rms at 100 kHz and 1 MHz, tt | -1.38 and -0.17 dB (extracted core) | +0.22 and +0.13 dB |
| startup bench, output 100 us after a 10 us ramp, tt | 30.5 mV | 26.5 to 28.7 mV |
| startup bench, ff_hot | -0.76 dB (CI) | -1.1 dB |
| startup bench, tt with a 50 us ramp | -0.31 dB | -0.9 dB |

## Cause

The pair's DC imbalance grows with Ib during the start-up and moves X by 10 to 20 mV, because it flows through Rs + Rin. The active load cut the OTA's gain below 10 kHz from 39 to between 4 and 10, but that still moved DRV by 50 to 450 mV over the first 60 us, and the filter's own state took tens of microseconds to settle. The signal gates followed DRV through their couplings and the rest gates did not, so 10 to 50 mV opened between them, the loop started 15 us earlier, overshot to 40 to 45 mV and then sat 1 dB low at 100 us. Variants with a wider load device, a faster filter, a larger sink and switches that held the four gates at their references while the start-up clamp was active read between 26.2 and 28.5 mV at tt 100 us after the ramp.

## Fix

None kept. A DC level for DRV needs the pair's imbalance removed first, for example with the reference diodes run at the pair's drain voltage, which changes the drawn core. The item stays in signoff/pending as drv-drift.
