# Conversion within 1 dB only from 300 kHz to 1 MHz

The convert bench run over frequency (`make freq`, ngspice, extracted core with the other blocks as schematics, no mismatch) holds the conversion within 1 dB at every corner and level at 300 kHz and 1 MHz, and not at 100 kHz, 2 MHz or 5 MHz. At 100 kHz it reads:

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 mV | -1.38 dB | -0.71 dB | -2.27 dB |
| 100 mV | -0.99 dB | -0.46 dB | -1.68 dB |
| 300 mV | -0.92 dB | -0.42 dB | -1.56 dB |

The same run reads -0.17, +0.32 and +0.27 dB at 1 MHz at tt. At 2 MHz ff_hot misses at 30 mV (-1.31 dB), and at 5 MHz seven of the nine points miss (-1.23 to -3.58 dB). These are the figures of the record "Conversion against frequency" as first run, on the circuit before the OTA's reference moved onto the input's DC and with a 5 ns step. Its run on the present circuit at commit 609e225, with a 10 ns step, reads up to 0.17 dB lower at 100 kHz (-1.48, -0.77 and -2.44 dB at 30 mV) and keeps the same band (section "Conversion error" of that record).

## Cause

The rest gates GN3 and GP3 should carry the signal gates' DC without the signal. Their capacitors return to DRVL, a copy of DRV low-passed by 330 kOhm against 3 pF and the rest gates' own capacitors, and this low-pass passes much of DRV's swing at 100 kHz. A probe copy of the convert bench (tt, 30 mV rms, no mismatch, ngspice, with DRV, DRVL and the four gates saved) was run with signoff sim on a scratch configuration that is not committed, once with the schematic core and once with the extracted core. Peak-to-peak over the last period:

| Node | 100 kHz, schematic | 100 kHz, extracted | 1 MHz, schematic | 1 MHz, extracted |
|---|---|---|---|---|
| DRV | 0.355 V | 0.360 V | 0.279 V | 0.285 V |
| DRVL | 0.177 V | 0.175 V | 0.021 V | 0.021 V |
| GN | 0.240 V | 0.238 V | 0.204 V | 0.204 V |
| GP | 0.210 V | 0.209 V | 0.197 V | 0.197 V |
| GN3 | 0.121 V | 0.118 V | 0.016 V | 0.015 V |
| GP3 | 0.121 V | 0.118 V | 0.017 V | 0.017 V |

At 100 kHz DRVL carries half of DRV's swing, and the rest gates swing 0.50 to 0.57 times as far as the signal gates, against 0.07 to 0.09 times at 1 MHz. The rest replicas then square part of the signal and take it out of SUM along with the DC term, so the loop settles on a lower rms. Were the rest gates in phase with the signal gates at half their swing, a quarter of the square would cancel, which lowers the output by 1.25 dB. The frequency run reads 1.21, 1.30 and 1.19 dB less at 100 kHz than at 1 MHz at tt, for 30, 100 and 300 mV. The phase was not measured.

The shift is larger at ff_hot (1.59 to 1.70 dB) and smaller at ss_cold (0.91 to 1.03 dB). That fits DRVL's pole moving with the rppd corner (bcs passives at ff_hot, wcs at ss_cold), but only tt was probed.

Above 2 MHz the conveyor's current transfer falls (design failure note "Error at 5 MHz 1 to 3 dB below the error at 1 MHz"). At ff_hot and 30 mV the conversion is already -0.65 dB at 1 MHz, so the 0.66 dB that it loses by 2 MHz takes it past the limit.

## Fix

None kept. Three later attempts are recorded. A DC level for DRV with the rest gates on a node without signal met 100 kHz at tt and missed the start-up (design failure note "A DC level for DRV opened 100 kHz but missed the start-up"). A slower DRVL with its capacitor on VSS gained at 100 kHz what it lost in the start-up at ff_hot: with the OTA's reference in place and the schematic core, XRLP at 500 kOhm, 660 kOhm and 1 MOhm read -1.42, -0.96 and -0.56 dB at 100 kHz and ff_hot, against start-up errors of -0.89, -0.98 and -1.22 dB there (-0.86 dB at 330 kOhm). A slower DRVL returned to VDD with the rest couplings cut by 10 % held 100 kHz and the start-up, but raised the floor to 5 to 7 mV (design failure note "A slower DRVL opened 100 kHz and raised the floor").

The upper edge stays for the reason given in design failure note "Error at 5 MHz 1 to 3 dB below the error at 1 MHz". The datasheet states the band as 300 kHz to 1 MHz of the points run, with the figures at 100 kHz, 2 MHz and 5 MHz.
