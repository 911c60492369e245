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

## Three attempts

Three variants raised the pair's inversion level on copies of the schematics (squarer bench and `signoff sim --schematic --samples 0`, no extracted core, since the drawn core was left as it is). Each scaled the pair, the reference diodes, the replicas and the rest replicas together, and resized the coupling and rest-gate capacitors for the new gate load.

| Variant | Law at 30, 100, 300 mV bias | Conversion at tt, 30, 100, 300 mV | Loop gain at 1 MHz, 30 mV bias |
|---|---|---|---|
| Present circuit | +24.7, +15.3, +5.8 % | -0.15, +0.32, +0.27 dB | 3.32 |
| a1: W/L / 4 by series units of L | +47.1, +14.8, -47.1 % | +0.06, -0.34, -1.47 dB | 1.31 |
| a2: W/L / 2 by series units of L | +22.3, +9.6, -2.4 % | -0.68, -0.28, -0.23 dB | 2.28 |
| a3: W/L / 2 by half the width, wider replica cascodes, OTA tail 100 uA | +17.5, +7.9, -3.3 % | -0.58, -0.05, -0.19 dB | 3.68 |
| a3 with a 23rd unit in Rout | as a3 | -0.19, +0.34, +0.20 dB | as a3 |

- a1 fails in two ways. Four series units drop the p pair's transit frequency from about 2.5 MHz to 0.3 MHz, so the charge current into X makes the channel currents differ from the input current by 64 % rms and the gates swing twice as far, which doubles the law excess at 30 mV. At the 300 mV crest the replicas are 0.3 to 0.5 V into triode.
- a2 keeps the law near its budget at 300 mV only, and the conveyor's loop gain falls with the pair's gm, so the 30 mV conversion drops by 0.5 dB.
- a3 keeps the transit frequency up by halving the width, and doubles the OTA's tail to give back the loop gain. It still misses at 30 mV at ff_hot (-1.08 dB) until Rout gets a 23rd unit. With that unit it holds every conversion row on the schematics (worst -0.69 dB at 30 mV ff_hot), but the supply rises from 170 to 213 uA at 300 mV, the phase margin at the 300 mV bias at ss_cold falls from 54.9 to 51.7 deg, and at the 300 mV crest the p replica is 0.09 V into triode at ss_cold and the n replica 0.14 V at ff_hot.

## Analysis

The law excess and the conveyor's loss are both set by the pair's gm at a given Ib, so they move together. Every step up in inversion with the OTA unchanged cut the loop gain at 30 mV and raised the conveyor's loss from -15 % to -19 to -21 %, while the law's share of the output fell only from about +12 % to +8.5 %. Driven ideally, the pair's own DC curves give +18.8 % (present), +14.2 % (half width) and +9.9 % (four series units) at 30 mV, which falls more slowly than the EKV figures above, and the 300 mV crest leaves no headroom beyond a 2 times cut. The budget's +7, +2 and -3 % is therefore out of reach in this topology at the 3.0 V supply. The best law (a3, +17.5, +7.9 and -3.3 %) was not kept, because it buys no accuracy at the output, costs 43 uA and the replicas' headroom at the crest, and centres the error with one more fixed unit of Rout. The item stays listed in signoff/pending as squarer-law.
