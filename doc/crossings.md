# Corner crossings

The three locked corners pair the slow process with the low supply, the cold end and the wcs passives, and the fast process with the high supply, the hot end and the bcs passives. Before the corners count as closed on the revised circuit (matched gate restores, n coupling trimmed by 8 %, an OTA tail that follows absolute temperature), each block's shortest bench ran once at three crossings of the specification's ranges that the locked corners leave out.

| Crossing | Process | Supply | Temperature | Passives | IREF |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 9 uA |
| ff_hot_lowv | ff | 3.0 V | 85 C | bcs | 11 uA |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 11 uA |

## Runs

The runs used scratch copies of signoff/dulrms.toml and signoff/core.toml with the three crossings added as corners. The copies are not committed, and the locked corners are unchanged. Every run is one `signoff sim` run per bench on the circuit of commit c5e08be, with `--samples 0` (no mismatch), the core extracted from its layout and the conveyor, averager, root mirror and start-up cell as schematics. These runs are not part of CI.

| Bench | Points |
|---|---|
| floor | input at VCM, read 100 us after power-up |
| loop | the conveyor's loop at the 30 and 300 mV bias, and the start-up clamp at rest |
| convert | 30, 100 and 300 mV rms at 1 MHz, and the same levels at 500 kHz for the ripple (`--at vrms=0.03,0.1,0.3`) |
| startup | 30 mV rms, 10 us supply ramp |
| core | dc_term of the extracted core alone (signoff/core.toml), at the 30, 100 and 300 mV bias |

We also ran the loop bench at the three locked corners on the same commit for comparison, and scratch copies of the loop deck for the operating point and the margin at ss_cold_bcs (section "Stability at ss_cold_bcs").

## Results

| Bench and figure | Limit | ss_cold_bcs | ff_hot_lowv | ff_hot_wcs |
|---|---|---|---|---|
| floor, vout_mv | at most 3 mV | 0.00006 | 0.0004 | 0.0007 |
| loop, pm_deg at the 300 mV bias | at least 45 deg | 63.2 (see below) | 65.8 | 56.9 |
| loop, pm_deg at the 30 mV bias | at least 45 deg | 82.1 | 86.2 | 79.4 |
| loop, pm_deg of the start-up clamp | at least 45 deg | 81.7 | 81.3 | 82.8 |
| loop, t1mhz at the 30 mV bias | | 3.41 | 2.76 | 3.27 |
| convert, error_db at 30 mV rms | within 1 dB | -0.22 | -0.63 | -0.18 |
| convert, error_db at 100 mV rms | within 1 dB | +0.27 | -0.02 | +0.34 |
| convert, error_db at 300 mV rms | within 1 dB | +0.23 | +0.05 | +0.31 |
| convert, ripple_pct at 500 kHz, 30 mV rms | at most 10 % | 1.4 | 0.9 | 0.8 |
| convert, ripple_pct at 500 kHz, 100 mV rms | at most 10 % | 4.0 | 3.0 | 2.8 |
| convert, ripple_pct at 500 kHz, 300 mV rms | at most 10 % | 7.1 | 5.7 | 4.3 |
| convert, idd_ua at 300 mV rms | at most 240 uA at tt | 190 | 209 | 187 |
| startup, error_db 100 us after the ramp | within 1 dB | -0.23 | -0.66 | +0.95 |
| startup, settled_db at 150 to 160 us | within 1 dB | -0.24 | -0.59 | -0.03 |
| startup, powerup_us (within 1 dB from) | | 50.2 | 55.6 | 96.6 |
| core, dc_term_pct | within 0.15 % | 0.009 to 0.028 | 0.025 to 0.037 | 0.052 to 0.075 |

Every block holds every row at the three crossings. Two figures need a note:

- The start-up at ff_hot_wcs reads +0.95 dB, 0.05 dB inside the startup row.
- The margin at the 300 mV bias at ss_cold_bcs holds only on the operating point found with gmin stepping. The bench's own run found a wrong one (below).

With `--corner` and `--at vrms`, signoff sim also judges the rows that the configuration holds at tt alone. It printed conversion_100m_tt as missed, at ff_hot_lowv and 30 mV rms. That row holds 0.5 dB at 100 mV and tt only, and the 100 mV figures above are all within 0.5 dB. The supply current row also holds at tt only. Its figure is given for reference.

## Stability at ss_cold_bcs

The revision feeds the OTA's tail from a ΔVgs cell, whose current is inversely proportional to rppd. Design review row J5 expected the bcs resistors at ss and -40 C to raise the tail to some 59 uA, and the margin at the 300 mV bias to fall to 45 to 48 deg. The runs do not show that.

| Corner | Tail | Loop gain at 1 MHz, 300 mV bias | Crossover | pm_deg at the 300 mV bias |
|---|---|---|---|---|
| tt | 59.3 uA | 11.5 | 19.2 MHz | 60.2 |
| ss_cold | 46.4 uA | 13.7 | 22.8 MHz | 55.6 |
| ff_hot | 73.3 uA | 9.6 | 16.4 MHz | 64.1 |
| ss_cold_bcs | 52.5 uA | 11.9 | 19.8 MHz | 63.2 |
| ff_hot_lowv | 70.6 uA | 9.4 | 15.5 MHz | 65.8 |
| ff_hot_wcs | 65.1 uA | 11.1 | 19.0 MHz | 56.9 |

The tail is the drain current of XMT at the operating point of the 300 mV bias (scratch copy of the loop deck). At ss_cold_bcs it is 52.5 uA, and the loop gain at 1 MHz is lower than at ss_cold, so the crossover falls to 19.8 MHz in spite of the larger tail. The margin is 63.2 deg. The lowest margin is still at ss_cold (55.6 deg, extracted core, against 51.6 deg in the schematic runs of the revision), followed by ff_hot_wcs (56.9 deg).

The bench's own run at ss_cold_bcs read 74.9 deg at 11.2 MHz, on a wrong operating point. The decks skip gmin stepping (gminsteps=0), and at the 300 mV bias source stepping failed, so ngspice fell back to a transient operating point. That left the OTA's reference Y 17.7 mV below the input, because RY and CY (25 us) had not settled. DRV then sat at 2.55 V, 0.45 V from VDD against 1.10 V at ss_cold, and the loop gain at 1 MHz fell to 6.9. The bench gave no error in that case. Since then each run of the loop bench writes X - Y at its operating point and its script fails beyond 1 mV (a valid one holds X at Y within 0.03 mV), so such a run now fails. A scratch copy of the same deck with gmin stepping on finds Y within 0.03 mV of the input and DRV 1 mV above OA, and reads 63.2 deg, which the table gives. The same change leaves every loop figure at ss_cold unchanged (55.6 deg). Every other run of this record found its operating point by source stepping, or by gmin stepping in the core bench, which keeps it, or needed neither (floor and startup, which ramp the supply from zero).

## Start-up at ff_hot_wcs

At ff_hot_wcs the loop starts late and overshoots. The output's mean is still 46 dB below the input at 60 to 65 us after the ramp and 6 dB below at 70 to 75 us. It peaks 90.7 us after the ramp, reads +1.14 dB at 90 to 95 us and +0.95 dB at 95 to 100 us, which is the startup row's reading, and settles at -0.03 dB. It stays within 1 dB from 96.6 us, against 50 to 56 us at the other two crossings and 58 us at ff_hot (record "dulrms architecture", section "Start-up", schematic core). The cause of the late start was not traced in these runs.

## Other observations

- The 30 mV conversion reads lowest at ff_hot_lowv (-0.63 dB), where the loop gain at 1 MHz and the 30 mV bias is also lowest (2.76).
- The ripple at 300 mV rms is highest at ss_cold_bcs (7.1 %), where the averager and the output filter are both fastest.
- At ff_hot_wcs and 100 mV the output's mean moves by 0.02 dB within the bench's window, so the 80 us run is long enough there. On the circuit before the revision it was still rising by some 2 % per 10 us.
- The floor is below 0.001 mV and the core's DC term within 0.075 % at every crossing.

## Earlier circuits

On the circuit before the revision (series sum mirror, 6 pF output filter) the same benches, apart from the startup bench, held every row at the three crossings. The floor at ff, 3.6 V, 85 C with wcs passives, which the first cut missed at 4.37 mV, read 0.0004 mV.

After the sum mirror went to two series units, the ripple at 300 mV rms at ss_cold_bcs read 10.2 %, over the 10 % that this record holds it to. The root mirror's output filter XCRF was raised from 5 to 6 pF, and the run then read 9.1 %. At 8 pF it read 7.4 %, but the start-up at ss_cold missed its row (design failure note "Start-up missed at ss_cold with an 8 pF output filter"). The averager, the root mirror and the unit resistors of Rin and Rout were later enlarged to four times their area for matching, with XCAV and XCRF cut to keep their nodes' capacitance (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core"), and the same ripple read 8.3 %.
