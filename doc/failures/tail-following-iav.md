# A tail falling with Iav moved DRV's level

To raise the conveyor's loop gain at the 30 mV bias without losing phase margin at the 300 mV bias, the OTA's tail was made to fall with the signal level: an 80 uA sink less a p copy of 12.5 Iav from the mirrors' diode, so the tail was 77 uA at 30 mV rms and 50 uA at 300 mV. The 30 mV reading rose by 0.24, 0.17 and 0.32 dB at tt, ss_cold and ff_hot and the margin at the 300 mV bias stayed where it was (convert and loop benches, schematic core, not committed).

DRV then moved by 58, 30 and 84 mV between 30 and 300 mV rms at the three corners (scratch copy of the convert bench, 230 to 250 us), against 13 to 18 mV with the matched restore alone.

## Cause

DRV rests at the OTA's mirror node OA, which sits a p device's Vsg below VDD at half the tail. A tail that follows the level moves OA, and DRV with it, by the change of that Vsg, 94 mV at tt between 38 and 25 uA.

## Fix

None kept. The tail follows absolute temperature instead, which raises the loop gain where it is lowest (ff_hot) without moving DRV with the signal level.
