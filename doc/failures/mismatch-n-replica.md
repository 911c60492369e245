# Gain spread led by the n replicas

With rest replicas of 490 um2 (five series 14/7 units), the gain spread at 100 mV rms read 1.20 % sigma/mean over 30 samples at tt (signoff sim, schematic), against the 1.0 % that we size for. A copy of the netlist with mm_ok=0 on every device but the n replica and its rest replica read 0.93 % from that pair alone (tb/budget/mismatch.py, 30 samples at tt).

## Cause

The pair's gm/I at the 100 mV bias is 4.5 /V, and with the kit's A_Vt of 7 mV um the hand estimate was 0.14 % of current per device, or 0.45 % at the output for the pair with its weight of 2.25. The kit drew twice that. The estimate treats the five series units as one device of their total area, while the kit draws each unit on its own. Which of the two makes the difference is not traced.

## Fix

The n replica and rest replica are now five series 20/10 units (1000 um2 each), and the coupling capacitor of GN grew from 4 pF to 8 pF to keep the divider ratio. The gain spread reads 0.93 % over the same 30 samples (signoff sim, schematic). The larger gate load lowered the conveyor's loop gain at 1 MHz and the 30 mV bias to 3.8 at tt, which the phase-margin change in the note on the conveyor's margin with the replica load took into account.
