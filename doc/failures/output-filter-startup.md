# Start-up missed at ss_cold with an 8 pF output filter

After the sum mirror went to two series units, the ripple at 300 mV rms and 500 kHz read 10.2 % at ss with bcs passives. XCRF, the output filter on the root mirror's diode, was raised from 5 to 8 pF, which brought that case to 7.4 %. The startup bench was then run at ff_hot only (-0.79 dB). The CI run of that revision (.ci/run on a clean clone) read -0.59, -1.54 and -0.79 dB at tt, ss_cold and ff_hot, so the startup row failed at ss_cold.

## Cause

At ss_cold the output stayed at zero until 90 us after the ramp and reached 13.96 mV at 100 us, against 30 mV. The filter's pole is the root mirror diode's gm over XCRF, and in weak inversion gm follows Iav. While the loop starts from the clamp's minimum bias, the pole is far slower than at the 30 mV level, so the extra 3 pF delays the visible start by tens of microseconds.

## Fix

XCRF went back to 6 pF. The startup bench then read +0.47, -0.11 and -0.75 dB at ss_cold, tt and ff_hot, and the ripple case at 300 mV 9.1 % (signoff sim, extracted core, one run each). Every row that the filter touches must be run at every corner before a change to it lands.

The root mirror's units later grew to four times their area for matching, and their gates now carry 7.1 of the 7.8 pF on the diode node at 100 mV rms and tt. XCRF was cut to 0.68 pF to keep the node's capacitance. With that, the startup bench reads +0.46 dB at ss_cold with the bench's ramp and +0.69 dB with a 2 us ramp, and the ripple case at 300 mV 8.3 % (signoff sim, extracted core, one run each).
