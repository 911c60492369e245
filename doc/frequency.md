# Conversion against frequency

The conversion rows hold the detector within 1 dB at 1 MHz. We ran the convert bench at four more input frequencies to find the band over which the conversion error stays within 1 dB at every corner and level.

## Runs

`make freq` runs, for each of tt, ss_cold and ff_hot,

    signoff sim signoff/dulrms.toml convert --corner CORNER --at vrms=0.03,0.1,0.3 --at freq=1e5,3e5,1e6,2e6,5e6 --samples 0 -j 3 --out build/freq/CORNER

and then tb/sweeps/frequency.py, which takes the conversion row's error_db and the ripple row's ripple_pct at each point from the three spec/values.csv files, writes build/freq/frequency.csv and prints both tables. The script fails if any of the 45 points is missing, unreadable or repeated.

- Every figure in this record comes from ngspice, from one run of the three `signoff sim` commands of `make freq` on this revision of the circuit (the OTA's reference on the input's DC and the revised rest-gate network, record "dulrms architecture"). The three corners were run at once with `-j 2` each, 26 min of wall time on 8 cores shared with other runs.
- The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics.
- No mismatch is simulated. `--samples 0` also leaves the gain_spread row out, so the convert bench's gain is not in values.csv. It equals 10^(error_db/20).
- The values given with `--at` replace each row's own, so the ripple row's 500 kHz point is not run, and every row of the convert bench reads the same 45 runs.

The bench drives a sine through 1 kOhm and measures over the last 20 us of the run, which is 150 us long at 30 mV rms and 80 us at 100 and 300 mV. Note that at 100 kHz this window holds only 2 periods (6 at 300 kHz, 20 or more above).

## Conversion error

Error in dB, from the `make freq` run (extracted core, other blocks schematic).

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | -0.23 | -0.01 | -0.20 | -0.73 | -2.33 |
| tt | 100 mV | +0.17 | +0.36 | +0.30 | +0.09 | -0.97 |
| tt | 300 mV | +0.17 | +0.29 | +0.27 | +0.20 | -2.44 |
| ss_cold | 30 mV | +0.21 | +0.36 | +0.23 | -0.18 | -1.26 |
| ss_cold | 100 mV | +0.45 | +0.57 | +0.51 | +0.35 | -0.48 |
| ss_cold | 300 mV | +0.44 | +0.50 | +0.48 | +0.44 | -1.82 |
| ff_hot | 30 mV | -0.80 | -0.44 | -0.70 | -1.39 | -3.64 |
| ff_hot | 100 mV | -0.24 | +0.08 | +0.01 | -0.26 | -1.60 |
| ff_hot | 300 mV | -0.15 | +0.07 | +0.04 | -0.07 | -3.10 |

The 1 MHz column repeats the conversion figures of the README's Results section to within 0.01 dB. The record's earlier run, before the revision, read -1.38, -0.71 and -2.27 dB at 100 kHz and 30 mV at tt, ss_cold and ff_hot.

## Ripple

Peak-to-peak output over the measurement window, in % of its mean, from the same run. The ripple row holds 10 % at 500 kHz and 100 mV only.

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | 10.7 | 2.3 | 0.4 | 0.3 | 0.5 |
| tt | 100 mV | 27.4 | 6.2 | 2.4 | 2.3 | 4.6 |
| tt | 300 mV | 56.1 | 11.0 | 2.5 | 1.0 | 2.2 |
| ss_cold | 30 mV | 11.9 | 2.6 | 0.5 | 0.4 | 0.4 |
| ss_cold | 100 mV | 29.4 | 8.0 | 4.5 | 4.4 | 5.4 |
| ss_cold | 300 mV | 55.7 | 11.8 | 3.1 | 1.8 | 2.0 |
| ff_hot | 30 mV | 10.4 | 2.1 | 0.3 | 0.2 | 0.3 |
| ff_hot | 100 mV | 27.5 | 6.0 | 1.3 | 0.8 | 3.2 |
| ff_hot | 300 mV | 58.2 | 11.1 | 2.4 | 0.8 | 1.7 |

At 100 kHz the output carries 10 to 58 % of ripple, and at 300 kHz and 300 mV 11.0 to 11.8 %, so below 500 kHz the output is not a DC level to the ripple row's 10 %. The 5 MHz figures at 100 mV include the slow movement described under settling below.

## Band

Of the points run, every corner and level holds the conversion within 1 dB at 100 kHz, 300 kHz and 1 MHz, so the band is 100 kHz to 1 MHz. The lowest point in it is 100 kHz at ff_hot and 30 mV, -0.80 dB, which the conversion_100k row holds in CI. These points miss:

| Frequency | Corner | Level | Error |
|---|---|---|---|
| 2 MHz | ff_hot | 30 mV | -1.39 dB |
| 5 MHz | tt | 30 mV | -2.33 dB |
| 5 MHz | tt | 300 mV | -2.44 dB |
| 5 MHz | ss_cold | 30 mV | -1.26 dB |
| 5 MHz | ss_cold | 300 mV | -1.82 dB |
| 5 MHz | ff_hot | 30 mV | -3.64 dB |
| 5 MHz | ff_hot | 100 mV | -1.60 dB |
| 5 MHz | ff_hot | 300 mV | -3.10 dB |

2 MHz misses at ff_hot and 30 mV alone, where the conversion is already -0.70 dB at 1 MHz. The upper edge is the conveyor's current transfer (design failure note "Error at 5 MHz 1 to 3 dB below the error at 1 MHz"), and the record "dulrms architecture" gives what a flat response to 5 MHz would cost. The lower edge moved from between 100 and 300 kHz to below 100 kHz when DRVL was slowed (design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz"). No point below 100 kHz was run, and the upper edge lies between 1 and 2 MHz.

## Settling in the window

To check the short window at 100 kHz, we took the output's mean over each 10 us of the last 40 us of every run, from the waveform that the bench writes into its run folder (convert.dat). The table gives the change from the first to the second 10 us of the measurement window, in dB.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz, 30 mV | -0.01 | -0.01 | -0.00 |
| 100 kHz, 100 mV | +0.03 | +0.11 | -0.01 |
| 100 kHz, 300 mV | +0.01 | +0.04 | -0.01 |
| 5 MHz, 30 mV | +0.02 | +0.01 | +0.01 |
| 5 MHz, 100 mV | +0.21 | +0.25 | +0.14 |
| 5 MHz, 300 mV | +0.10 | +0.09 | +0.07 |

- At 100 kHz and 30 mV the four 10 us means lie within 0.05 dB of each other at every corner, so the window does not move those figures.
- At 100 mV the output is still rising at the end of the 80 us run, most at ss_cold, and the 100 mV figures read somewhat low there. At 100 kHz the four 10 us means spread by up to 0.7 dB at ss_cold, because each holds a single period of a ripple of near 30 %.
- At 5 MHz and 100 and 300 mV the runs are not settled, and those figures are uncertain by about 0.2 dB. The band does not depend on them, since 5 MHz misses at 30 mV at every corner, where the runs are settled.
