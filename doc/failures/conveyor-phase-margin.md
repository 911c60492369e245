# Conveyor phase margin at the 300 mV bias

Once DRV was made an integrator with a plain capacitor, raising the OTA's gm to lift the loop gain at the 30 mV bias left only 39 to 44 degrees of phase margin at the 300 mV bias, with the crossover near 21 to 27 MHz (tb/loop.sp, tt, schematic).

## Cause

The pair's gm grows with the square root of Ib, so the loop gain at 300 mV is 3.3 times that at 30 mV. Near 25 MHz the pair's channel delay costs about 36 degrees and the X node pole about 20 degrees, on top of the integrator's 90. The plan counted only the X pole.

## Fix

A 5 kOhm rppd (Rz) in series with Cz puts a zero near 25 MHz, so DRV turns resistive again around the crossover at the high bias. With Cz = 1.2 pF and Rz = 5 kOhm the margin is 59 degrees at the 300 mV bias and 78 degrees at the 30 mV bias. A larger Rz (8 to 12 kOhm) moved the crossover up faster than it returned phase, and margins fell to 39 to 41 degrees.
