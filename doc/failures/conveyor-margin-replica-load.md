# Conveyor margin at the 300 mV bias with the replicas' gate load

With the rest-replica squarer and an 80 uA OTA tail, the loop bench read 34 deg of phase margin at the 300 mV bias at tt, and 26 deg once the input pair was shortened to 0.5 um (signoff sim, schematic). The loop gain at 1 MHz was 18 there, with the crossover at 21 to 42 MHz.

## Cause

The coupled gate load on DRV grew from about 0.3 pF to about 3 pF with the replicas' matching area. Cz and Rz flatten DRV's impedance only where Rz is small against the load's reactance, which it no longer is, so the loop stays an integrator into the X pole and the OTA's mirror pole. The loop gain's magnitude also flattens above 20 MHz through a path whose gain follows the OTA's current, so the crossover ran far out.

## Fix

The OTA tail is 50 uA again, with the short input pair kept for a light X node. The loop bench reads 57.4, 55.5 and 65.5 deg at the 300 mV bias at tt, ss_cold and ff_hot, with a loop gain at 1 MHz and the 30 mV bias of 3.8, 4.3 and 3.1. The conveyor's loss at 30 mV grew with the lower loop gain, and the conversion at 30 mV reads -0.39 dB at tt and -0.79 dB at ff_hot on the schematics.
