# Conveyor bias left without its reference

The first operating point of the detector failed in gmin stepping and settled with NBIAS at 0 V. Every current in the IP collapsed, NCAS sat at 0.3 V and the supply current read 10 uA.

## Cause

The bias diode XMB0 was drawn on NBIAS alone, so the IREF port of the conveyor drove nothing. The reference current had no path into the bias generator.

## Fix

XMB0 is now the diode on IREF, and the OTA tail and the cascode generators mirror IREF directly. NBIAS, which only feeds the start-up gates, is taken from IREF through a 1 kOhm rppd. The operating point at tt then converges with every branch at its design current.
