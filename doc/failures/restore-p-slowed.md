# Slowing the p restore delayed the start-up

The first cut of the matched gate restore scaled the p tees up to the n tees' 13.1 us: the p resistors went from 500 to 906 kOhm (rppd 0.5 by 1783 um) and the p middle capacitors from 3.0 to 1.66 pF. It did what it was meant to do. In the pair alone the imbalance of a step of Ib fell from 23 % of the step to 0.6 %, DRV moved by 13 to 18 mV between 30 and 300 mV rms at the three corners, and 30 mismatch samples of the startup bench at ff_hot read -0.36 to +0.17 dB where 10 had been more than 1 dB low (signoff sim, schematic core, not committed).

At tt and ss_cold the start-up got slower. With a 10 us ramp the loop started some 80 to 85 us after the ramp, and 100 us after it the output read +0.92 dB at tt, on its overshoot, and at ss_cold was still more than 1 dB low at 110 us (startup bench, schematic core).

## Cause

After the supply ramp both gates sit off their diodes, kicked by DRV's rise, and the rest gates, which follow DRVL, sit off by a different amount. The loop starts only once these kicks have decayed far enough for the square of the signal to outweigh the mismatch between signal and rest replicas. A 13.1 us restore on both sides let the kicks decay at the slower rate on the p side as well, and the overshoot that follows a start grows with the restore's lag.

## Fix

The n tees were scaled down to the p tees' 7.9 us instead (262 kOhm and 5.7 pF), which matches the two restores at the faster rate. The start-up then reads -0.18, +0.34 and -0.54 dB at tt, ss_cold and ff_hot (startup bench, extracted core), and within 1 dB from 58 to 90 us after the ramp.
