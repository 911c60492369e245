# Squarer law far above the square law at 30 and 100 mV

The squarer bench (tb/squarer.sp, tt, schematic) reads law_1mhz_pct = +23.8 at the 30 mV bias (ib = 1.07 uA) and +12.4 at the 100 mV bias (3.57 uA). The error budget allows +7 % and +2 % of square-law deviation there. At the detector's output the law error counts about half, so the squarer alone moves Vout by near +12 % at 30 mV and +6 % at 100 mV, against 12 % and 5.9 % for the whole budget.

## Cause

A diagnostic copy of the squarer with 0 V sources in every drain splits the figure (40 us runs, window 30 to 40 us):

| Part | 30 mV | 100 mV | 300 mV |
|---|---|---|---|
| Pair alone, In + Ip against (In - Ip)^2 / (8 ib) | +23.4 % | +13.2 % | +4.8 % |
| of which the pair's quiescent DC term, 2 ib e / mean(i^2 / (8 ib)) | +4.8 % | +2.4 % | +1.0 % |
| Pair law without its DC term | +18.6 % | +10.7 % | +3.8 % |

The rest is the replicas and the sum mirror, which are within 1.5 % points of the pair at 30 and 100 mV.

The pair's own law is the main term. An EKV pair driven in class AB gives +18 % at an inversion coefficient of 7, +7 % at 17 and +3 % at 30. The plan puts the pair near an inversion coefficient of 7 at 30 mV but budgets +7 % for it, so the budget line is off by a factor of about 2.5 and the simulation agrees with the EKV figure. At 100 and 300 mV the pair reads some 5 and 3.5 % points above the EKV figure. The coupling dividers differ by 5 % (0.742 against 0.708 of DRV), which accounts for 0.1 % points, and the n and p current factors, which differ by about 35 % (the comment in squarer.spice says they match), account for another 0.1. The rest is still open. The gate-capacitance change leaves a second harmonic of 0.5 to 1.7 mV in the sum of the pair's gate drives and is the next suspect.

At 30 mV the conveyor hides part of this. Its finite loop gain lets only 1.73 to 1.77 ib of the 1.9 ib crest into X, a loss near 7 %, so the detector's conversion reads only about +0.4 dB there.

## Status

Not fixed. The conversion rows are met at every corner on sines, because the conveyor's level-dependent loss offsets this excess, and the item is listed in signoff/pending. After the PCAS change and with SUM loaded by the cancellation sink, the bench reads +22.2, +11.5 and +2.1 % at 30, 100 and 300 mV bias (tt).

The ways out are:

- Raise the pair's inversion level. Four times the Vov^2 (W/L of MNS, MNR and MNS2 and of the p devices cut by 4, for example by series units of L = 10 um) takes the inversion coefficient near 28 at 30 mV and the EKV term under 3 %. Check the gate headroom of the 300 mV crest at ss_cold again, because Vov at rest doubles.
- Alternatively, keep the sizing and rewrite the budget's square-law row as +19, +11 and +4 %, then split the level errors with the conveyor's loss. The sum of magnitudes at 100 mV then exceeds 5.9 %.
- Size the p devices for the same current factor as the n devices, or correct the comment. The law hardly depends on it, but the range does (+3.5 ib and -4.7 ib instead of +-4 ib for a 35 % mismatch).
