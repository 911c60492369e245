# Conversion 0.81 dB low with the input's DC 20 mV above VCM

The offset bench at tt with its 20 mV runs (signoff sim, extracted core, far=1) reads shifts of +0.00 and -0.03 dB at VCM -10 and +10 mV, which holds the input_offset row, but -0.01 and -0.81 dB at VCM -20 and +20 mV.

## Cause

The pair is restored to its reference at DC, so X carries the input's DC offset and the OTA sees it. DRV's DC level is then set by the OTA's DC gain, which its output resistance and the 1 MOhm path to OA make about 37. A probe copy of the run gives DRV's mean as 1.64, 2.02, 2.40, 2.77 and 2.96 V at -20, -10, 0, +10 and +20 mV. At +20 mV the top of DRV's 0.5 V swing reaches 3.20 V, which leaves XM4 only 0.1 V from drain to source. We take its fall out of saturation at the peaks, which cuts the drive to the pair, as the cause. Below VCM the same gain moves DRV away from the rail, and the pair's gates are still driven in full. DRV also rests 0.13 V above OA with the input centred, which takes that much more of the upper range.

## Fix

None yet. A lower DC gain (XRL near 200 kOhm, about six times the load's reactance at 1 MHz), or a DC level for DRV set from the middle of the OTA's range, would widen the tolerated offset. It is tied to review finding A1 and listed with it in signoff/pending.
