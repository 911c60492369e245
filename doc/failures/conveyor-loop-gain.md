# Conveyor loop gain too low and in phase at 1 MHz

With the first five-transistor OTA (30 uA tail, 20/1 input devices) and a 200 kOhm DC path from DRV to the mirror node, the detector read low at every level on the tt schematic: -1.3 dB at 30 mV (still falling at 80 us), -0.67 dB at 100 mV and -0.51 dB at 300 mV rms.

## Cause

X swung in phase with the input, by 25 %, 14 % and 8 % of the source amplitude at 30, 100 and 300 mV. The DRV node was resistive at 1 MHz, because the DC path and the coupling network's restore resistors loaded it, so the loop gain was real and near 3 at the 30 mV bias. A real loop gain T takes 1/(1 + T) out of the input current to first order, while a loop gain in quadrature only takes 1/(2 T^2).

## Fix

- The DC path is now 1 MOhm, and the OTA has a 50 uA tail with 40/2 input devices (gm near 260 uS).
- A 1.2 pF cmim (Cz) at DRV makes the node an integrator at 1 MHz. The loop gain at 1 MHz is 5.6 at -67 degrees at the 30 mV bias and 18.9 at -66 degrees at the 300 mV bias (tb/loop.sp, tt, schematic).
- The coupling capacitors grew from 0.5 pF to 1 pF, so the divider ratio rose to about 0.74 and the restore corner fell.

The tt conversion error became +0.43, +0.28 and +0.05 dB at 30, 100 and 300 mV rms (tb/convert.sp run by hand for 150 us, schematic).
