# Squarer DC term of +0.47 % at 30 mV, and p cascodes that do not cascode

With no input, Isum should be 2 ib. The squarer bench reads dc_term_pct = +0.47 (at ib = 1.07 uA). Over the sweep the term runs from +0.47 % at 1.07 uA through +0.20 % at 3.57 uA to -0.42 % at 10.7 uA, with SUM loaded by the averager alone. A DC-term error e moves the detector's output by N e = 4.5 e, so +0.47 % gives +2.1 % at 30 mV, twice the 1 % line for mirror ratios.

## Cause

The quiescent currents at ib = 1.07 uA, from a copy of the squarer with 0 V sources in the drains:

| Device | Vds | Current against ib |
|---|---|---|
| MNS, n pair | 1.65 V (X) | +0.70 % |
| MNS2, n replica | 1.28 V (RN) | +0.44 % |
| MNR, n reference | 0.82 V (its Vgs) | 0 |
| MPS2, p replica | 1.79 V | +0.24 % |
| sum mirror MPM2 against MPM1 | 1.79 V against 0.77 V | +0.26 % |

Channel-length modulation between the reference diodes and the replicas, plus the sum mirror's own Vds difference (its diode MPM1 has no cascode), makes the term. It shrinks with ib as the reference diodes' Vgs rises towards the replicas' Vds.

PCAS sits at 0.16 V. The two stacked p diodes of the conveyor's bias generator (XMB7, XMB8, W/L = 0.4 at 2.5 uA) take about 3.1 V, so XMB6 is in triode. The squarer's p cascodes XMPC and XMPMC then run with Vsd of about 20 mV, in deep triode, and RP and SMC follow SUM instead of being held. With SUM held by a voltage source, Isum / (2 ib) - 1 stays within 0.01 % points from 0.8 to 1.3 V of SUM, the range SUM has in the detector. Above 1.3 V it falls, to -0.6 % at 2.8 V and 10.7 uA. The same PCAS feeds the feedback mirror's cascode XMPNC, whose drain IBN sits at 0.8 to 1.3 V.

With PCAS forced to 0.85 V, the term in the detector's range of SUM becomes +0.36, +0.14 and -0.07 % at 1.07, 3.57 and 10.7 uA. It is flat up to 1.8 V of SUM.

## Fix

PCAS is now one nmos Vgs above VSS (XMB6 sources 2.5 uA into the diode XMB7), near 0.97 V at tt. The p cascodes then hold RP, SMC and the mirrors' p drains near 2.0 V at rest. With SUM loaded as in the detector (the averager plus a 2 ib sink for the cancellation mirror), the squarer bench reads dc_term_pct = +0.34 at tt, and the detector's conversion error moved from +0.43, +0.28 and +0.05 dB to +0.30, +0.19 and -0.06 dB at 30, 100 and 300 mV rms (150 us runs of tb/convert.sp by hand, schematic).

Still open, and listed in signoff/pending:
- The replica drains sit near 1.4 V (n) and 2.0 V (p) rather than at X's 1.65 V, and the sum mirror's diode MPM1 has no cascode. The term is still twice the 0.15 % that the cancellation must meet.
