# Conversion 0.81 dB low with the input's DC 20 mV above VCM

The offset bench at tt with its 20 mV runs (signoff sim, extracted core, with the far option that the bench had then) reads shifts of +0.00 and -0.03 dB at VCM -10 and +10 mV, which holds the input_offset row, but -0.01 and -0.81 dB at VCM -20 and +20 mV.

## Cause

The pair is restored to its reference at DC, so X carries the input's DC offset and the OTA sees it. DRV's DC level is then set by the OTA's DC gain, which its output resistance and the 1 MOhm path to OA make about 37. A probe copy of the run gives DRV's mean as 1.64, 2.02, 2.40, 2.77 and 2.96 V at -20, -10, 0, +10 and +20 mV. At +20 mV the top of DRV's 0.5 V swing reaches 3.20 V, which leaves XM4 only 0.1 V from drain to source. We take its fall out of saturation at the peaks, which cuts the drive to the pair, as the cause. Below VCM the same gain moves DRV away from the rail, and the pair's gates are still driven in full. DRV also rests 0.13 V above OA with the input centred, which takes that much more of the upper range.

## Fix

The OTA's reference input now follows the input pin's DC rather than X's or VCM. XM2's gate is on Y, which is tied to IN through 5 MOhm of rhigh and to VCM through 5 pF of cmim. X and Y then differ only by the pair's own offset, with or without input DC, so DRV stays where it is with the input centred, and nothing in the start-up changes with the input at VCM. The offset bench, now run at ±10 and ±50 mV, read shifts of +0.003 and -0.003 dB at ±50 mV at tt (scratch copy, schematic core), and holds them in CI as the input_offset_50 row. The startup bench with 50 mV of input DC from the start reads as centred at tt, ss_cold and ff_hot (scratch copies, schematic core). Before the fix the offset bench (signoff sim, extracted core, tt) read 0.00 and -0.03 dB at VCM -10 and +10 mV, and -0.01 and -0.83 dB at VCM -20 and +20 mV.

## First attempt, a DRV level servo

A servo in the conveyor compared DRV, low-passed at 5 kHz (3.2 MOhm of rhigh and 10 pF of cmim, split 4.4 pF to VDD and 5.6 pF to VSS), with 5/9 VDD and sank the difference from X through a 2 uA n pair with a p mirror load. Its loop gain was 8.7 at DC, so an offset at X moved DRV 5 to 6 times rather than 37 times. With the current into X rather than DRV, the conveyor's loop gain at 1 MHz moved by 0.5 % at most. Its figures (signoff sim, extracted core, no mismatch, with the earlier sum mirror and the 5 pF output filter) were:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shift at VCM -20 and +20 mV | +0.015 and -0.036 dB | -0.001 and +0.015 dB | +0.018 and -0.068 dB |
| DRV mean, centred, 100 mV rms | 1.89 V (2.40 V before) | 1.72 V (2.05 V) | 2.08 V (2.76 V) |
| Level servo phase margin, 30 and 300 mV bias | 73.7 and 76.7 deg | 66.1 and 69.2 deg | 82.4 and 86.0 deg |
| Error at 300 mV rms, crest factor 2.8 | +0.41 dB | +0.58 dB | +0.23 dB |
| Settling, 300 to 30 mV rms | 76.8 us | 90.5 us | 43.7 us |

A crest-factor run at ss_cold with 30 mismatch samples, with the series sum mirror and the 8 pF filter, read +0.42 to +0.70 dB, with DRV between 1.05 and 2.60 V at the peaks in every sample.

The servo was taken out again because it made the power-up depend on the supply ramp. With the series sum mirror and the 8 pF output filter, the startup bench read (error 100 us after the ramp, 30 mV rms):

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 us | -1.79 dB | -21.9 dB | -0.93 dB |
| 10 us | -0.16 dB (earlier mirror, 5 pF) | +0.10 dB (earlier mirror, 5 pF), -13.1 dB (present mirror, 8 pF) | -0.91 dB |
| 50 us | -0.63 dB | -1.57 dB | -0.81 dB |

The output filter was 8 pF in these runs, which alone delayed the start at ss_cold (design review, B1). Without the servo the same runs read -0.74, -2.63 and -0.81 dB with a 2 us ramp and -0.37, -0.09 and -0.71 dB with a 50 us ramp (design failure note "Start-up at ss_cold misses with a 2 us supply ramp"). A probe at ff_hot showed that the servo, starting from DRVF below its reference, drove DRV up to 2.17 V by 30 us and then let it fall to 2.10 V over the next 30 us. While DRV falls, DRVL lags and the rest gates sit above the signal gates, so Isq stays at zero. Moving the filter capacitor's split changed the start-up strongly and not in one direction (DRVF starting at the reference: -1.14, -4.4 and -0.98 dB at tt, ss_cold and ff_hot; starting at 0.17 VDD: -3.97, -76 and -0.81 dB).

## Second attempt, a slower servo

A second variant cut the servo's loop gain to about 2.7 (XMS1 and XMS2 at 1/16, near 3.4 uS), set VLEV to VDD / 2 and split the filter capacitor 6.8 pF to VDD and 3.2 pF to VSS, so that DRVF starts above its settled level and the servo first holds DRV down while the gate restore recovers from the ramp. By hand it settles in 40 to 90 us without overshoot. It held the shifts at VCM -20 and +20 mV within 0.007 dB at every corner and met the conversion, ripple, floor, step and loop rows at the three corners (signoff sim, extracted core, no mismatch). The startup bench read:

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 us | -0.68 dB | -0.65 dB | -1.003 dB |
| 10 us | -0.62 dB | -0.33 dB | -0.99 dB |
| 50 us | -0.55 dB | -0.01 dB | -0.90 dB |

It was not kept, because ff_hot sits at the row's edge with the bench's own 10 us ramp and misses it with a 2 us ramp. No variant of the split or of VLEV moved ff_hot by more than 0.03 dB, since the 30 mV conversion there is itself -0.68 dB. The crest-factor, wideband and mismatch runs were not made for it.


## Third attempt, the OTA's reference input on X's own DC

The third variant took the servo's slow loop away and gave the OTA nothing to amplify at DC. The gate of XM2 went from VCM to a node Y, tied to X through 1.6 MOhm of rhigh and to VCM through 10 pF of cmim, so Y follows VCM above some 10 kHz and X's own DC below it. DRV then rests at OA's level through XRL whatever DC the input carries. Its figures (signoff sim, extracted core, no mismatch):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shift at VCM -10 and +10 mV | -0.0006 and +0.0006 dB | not run | not run |
| Shift at VCM -20 and +20 mV | -0.0013 and +0.0013 dB | not run | not run |
| Conversion, 30 to 300 mV rms | +0.19 dB at 100 mV (offset bench, centred) | +0.15 to +0.44 dB | -0.71 to +0.02 dB |
| Ripple at 500 kHz, 100 mV rms | not run | 5.0 % | 3.8 % |
| Stability, worst of three biases | 65.8 deg | not run | not run |
| settle_up and settle_down | 18.4 and 57.8 us | not run | not run |
| Start-up, 10 us ramp | -0.95 dB | -0.44 dB | -1.16 dB |
| Start-up, 2 us ramp | -1.35 dB | -1.47 dB | -1.09 dB |
| Start-up, 50 us ramp | stopped before its end | -0.10 dB | -1.34 dB |

It was not kept, because the start-up misses its row at ff_hot with the bench's own ramp and at every corner with a 2 us ramp. A probe copy of the startup run at ff_hot (10 us ramp) shows why. X drifts up by some 50 mV between 20 and 100 us while the pair's Ib grows, and Y lags it, so the OTA sees 8 to 9 mV and DRV climbs from 1.89 V at 10 us to 2.96 V at 80 us (on main, from 1.85 V to 2.36 V over 10 to 100 us). While DRV climbs, DRVL lags it, GN3 sits 14 to 16 mV above GN between 60 and 90 us (3 to 4 mV on main), and the output reaches only 6.6 mV at 80 us against 27 mV on main. A faster Y does not help: with 500 and 200 kOhm (poles near 32 and 80 kHz) the 2 us ramp at tt read -2.97 and -3.00 dB and the 10 us ramp at ff_hot -1.32 and -1.04 dB. Returning XCZ to VDD in place of VSS, so that DRV rides up with the supply, moved neither figure by more than 0.01 dB.

## What limited the first three

Each of the three attempts set DRV's DC level with a slow state that settles after power-up and moves DRV while it does. The rest gates follow DRV only through DRVL, which lags it by some 5 us, so a DRV that still moves holds the rest gates above the signal gates, the replicas carry less than the rest replicas, and Isq stays at zero. The fourth, kept, sets no level and adds no state that the input centred would move. DRV's own level against the pair's imbalance stays open as drv-drift in signoff/pending.
