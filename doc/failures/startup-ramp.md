# Start-up at ss_cold misses with a 2 us supply ramp

The startup bench ramps the supply in 10 us and holds the error at 30 mV rms within 1 dB 100 us after the ramp. Runs with the ramp time changed (`signoff sim signoff/dulrms.toml startup --at tramp=...`, extracted core, no mismatch, with the output filter XCRF at 8 pF, which itself delays the visible start at ss_cold) read:

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 us | -0.74 dB | -2.63 dB | -0.81 dB |
| 50 us | -0.37 dB | -0.09 dB | -0.71 dB |

With 8 pF a fast ramp at ss_cold misses the row, and slower ramps meet it at every corner.

## Cause

A probe copy of the 2 us run at ss_cold (extracted core, GN, GN3, DRV and SUM saved) shows the stall.

| Time from the start of the ramp | 2 us | 10 us | 20 us | 30 us | 50 us | 70 us | 90 us | 100 us |
|---|---|---|---|---|---|---|---|---|
| GN3 less GN | -293 mV | +30 mV | +28 mV | +15 mV | +6 mV | +3 mV | +3 mV | +3 mV |
| SUM (averager gate) | 0.03 V | 0.15 V | 0.20 V | 0.30 V | 0.65 V | 0.93 V | 0.91 V | 0.89 V |
| Output | 0 | 0 | 0 | 0 | 0 | 0 | 4.5 mV | 22.3 mV |

The ramp kicks the signal gates through the coupling capacitors at once, and the rest gates only through DRVL, which lags DRV by some 5 us. Once the signal gates' kick has decayed through their tees, the rest gates sit 30 mV above them for some 20 us. At the start-up clamp's Ib the pair is in weak inversion, so the rest replicas then carry more than the replicas and Isq stays at zero. After that the averager's 20 pF charges on small currents until about 70 us, and the output follows from 85 us. A faster ramp makes the kick larger.

## Fix

The output filter went back from 8 to 6 pF (design failure note "Start-up missed at ss_cold with an 8 pF output filter"), which brings the output forward while Iav is small. With 6 pF the same runs (extracted core, no mismatch) read:

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 us | -0.02 dB | +0.51 dB | -0.74 dB |
| 10 us (CI) | -0.11 dB | +0.47 dB | -0.75 dB |
| 50 us | -0.30 dB | +0.07 dB | -0.70 dB |

Every ramp now meets the row at every corner. With the root mirror's units enlarged later (XCRF at 0.68 pF on top of their gates, 7.8 pF on the node as before) the runs read -0.02, +0.69 and -0.74 dB with a 2 us ramp and -0.31, +0.07 and -0.71 dB with a 50 us ramp at tt, ss_cold and ff_hot. The stall that the probe shows is still there, so the margin at ff_hot is about 0.25 dB whatever the ramp. A DRVL that follows DRV more closely at low frequencies (a second-order low-pass with a higher corner, for the same 1 MHz rejection) would shorten it, but it changes the drawn core.
