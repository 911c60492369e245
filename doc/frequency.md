# Conversion against frequency

The conversion rows hold the detector within 1 dB at 1 MHz. We ran the convert bench at four more input frequencies to find the band over which the conversion error stays within 1 dB at every corner and level.

## Runs

`make freq` runs, for each of tt, ss_cold and ff_hot,

    signoff sim signoff/dulrms.toml convert --corner CORNER --at vrms=0.03,0.1,0.3 --at freq=1e5,3e5,1e6,2e6,5e6 --samples 0 -j 3 --out build/freq/CORNER

and then tb/sweeps/frequency.py, which takes the conversion row's error_db and the ripple row's ripple_pct at each point from the three spec/values.csv files, writes build/freq/frequency.csv and prints both tables. The script fails if any of the 45 points is missing, unreadable or repeated.

- Every figure in this record, apart from the last section, comes from ngspice, from one run of `make freq` on the circuit before the OTA's reference moved onto the input's DC (23 min of wall time on 3 cores, 45 transients of 42 to 137 s each). With the input centred that change moves the conversion by under 0.02 dB at 100 kHz and less above (record "dulrms architecture", section Input DC level), and `make freq` was not run again on the present circuit.
- The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics.
- No mismatch is simulated. `--samples 0` also leaves the gain_spread row out, so the convert bench's gain is not in values.csv. It equals 10^(error_db/20).
- The values given with `--at` replace each row's own, so the ripple row's 500 kHz point is not run, and every row of the convert bench reads the same 45 runs.

The bench drives a sine through 1 kOhm and measures over the last 20 us of the run, which is 150 us long at 30 mV rms and 80 us at 100 and 300 mV. Note that at 100 kHz this window holds only 2 periods (6 at 300 kHz, 20 or more above).

## Conversion error

Error in dB, from the `make freq` run (extracted core, other blocks schematic).

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | -1.38 | -0.16 | -0.17 | -0.68 | -2.29 |
| tt | 100 mV | -0.99 | +0.18 | +0.32 | +0.13 | -0.91 |
| tt | 300 mV | -0.92 | +0.10 | +0.27 | +0.21 | -2.38 |
| ss_cold | 30 mV | -0.71 | +0.23 | +0.24 | -0.15 | -1.23 |
| ss_cold | 100 mV | -0.46 | +0.46 | +0.57 | +0.43 | -0.38 |
| ss_cold | 300 mV | -0.42 | +0.37 | +0.50 | +0.47 | -1.71 |
| ff_hot | 30 mV | -2.27 | -0.64 | -0.65 | -1.31 | -3.58 |
| ff_hot | 100 mV | -1.68 | -0.16 | +0.01 | -0.22 | -1.55 |
| ff_hot | 300 mV | -1.56 | -0.19 | +0.03 | -0.06 | -3.08 |

The 1 MHz column repeats the conversion figures of the README's Results section to the second decimal.

## Ripple

Peak-to-peak output over the measurement window, in % of its mean, from the same run. The ripple row holds 10 % at 500 kHz and 100 mV only.

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | 14.6 | 2.5 | 0.3 | 0.2 | 0.4 |
| tt | 100 mV | 37.0 | 6.8 | 1.7 | 1.5 | 3.8 |
| tt | 300 mV | 74.0 | 12.7 | 2.3 | 0.7 | 1.4 |
| ss_cold | 30 mV | 15.6 | 2.8 | 0.5 | 0.4 | 0.3 |
| ss_cold | 100 mV | 38.2 | 8.0 | 3.3 | 3.1 | 4.8 |
| ss_cold | 300 mV | 70.9 | 12.7 | 2.6 | 1.1 | 1.2 |
| ff_hot | 30 mV | 14.5 | 2.4 | 0.2 | 0.1 | 0.3 |
| ff_hot | 100 mV | 38.0 | 7.1 | 1.5 | 0.6 | 2.5 |
| ff_hot | 300 mV | 79.2 | 13.6 | 2.5 | 0.8 | 1.1 |

At 100 kHz the output carries 15 to 79 % of ripple, and at 300 kHz and 300 mV 12.7 to 13.6 %, so below 500 kHz the output is not a DC level to the ripple row's 10 %. The 5 MHz figures at 100 mV include the slow movement described under settling below.

## Band

Of the points run, every corner and level holds the conversion within 1 dB at 300 kHz and 1 MHz only, so the band is 300 kHz to 1 MHz. These points miss:

| Frequency | Corner | Level | Error |
|---|---|---|---|
| 100 kHz | tt | 30 mV | -1.38 dB |
| 100 kHz | ff_hot | 30 mV | -2.27 dB |
| 100 kHz | ff_hot | 100 mV | -1.68 dB |
| 100 kHz | ff_hot | 300 mV | -1.56 dB |
| 2 MHz | ff_hot | 30 mV | -1.31 dB |
| 5 MHz | tt | 30 mV | -2.29 dB |
| 5 MHz | tt | 300 mV | -2.38 dB |
| 5 MHz | ss_cold | 30 mV | -1.23 dB |
| 5 MHz | ss_cold | 300 mV | -1.71 dB |
| 5 MHz | ff_hot | 30 mV | -3.58 dB |
| 5 MHz | ff_hot | 100 mV | -1.55 dB |
| 5 MHz | ff_hot | 300 mV | -3.08 dB |

At 100 kHz, tt also reads -0.99 and -0.92 dB at 100 and 300 mV, inside the limit by less than 0.1 dB. 2 MHz misses at ff_hot and 30 mV alone, where the conversion is already -0.65 dB at 1 MHz. The cause of both edges, and the reason the circuit is not changed for them, are in design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz". The edges lie somewhere between 100 and 300 kHz and between 1 and 2 MHz, where no point was run.

## Settling in the window

To check the short window at 100 kHz, we took the output's mean over each 10 us of the last 40 us of every run, from the waveform that the bench writes into its run folder (convert.dat). The table gives the change from the first to the second 10 us of the measurement window, in dB.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz, 30 mV | -0.01 | -0.01 | -0.01 |
| 100 kHz, 100 mV | +0.05 | +0.11 | +0.02 |
| 100 kHz, 300 mV | +0.00 | +0.02 | +0.01 |
| 5 MHz, 30 mV | +0.02 | +0.01 | +0.01 |
| 5 MHz, 100 mV | +0.17 | +0.22 | +0.11 |
| 5 MHz, 300 mV | +0.06 | +0.06 | +0.04 |

- At 100 kHz and 30 mV the four 10 us means lie within 0.03 dB of each other at every corner, so the low readings there are not an effect of the short window.
- At 100 mV the output is still rising at the end of the 80 us run at every frequency, most at ss_cold (+0.08 to +0.12 dB from 300 kHz to 2 MHz, against +0.11 dB at 100 kHz). The rise comes with the run length at 100 mV rather than with the low frequency, and the 100 mV figures read somewhat low, most at ss_cold.
- At 5 MHz and 100 mV the runs are plainly unsettled. The output dips and recovers over the last 40 us (90.6, 87.2, 89.2 and 91.0 mV at tt), so these figures are uncertain by about 0.2 dB. The tt point at -0.91 dB is therefore not decided by this run. The band does not depend on it, since 5 MHz misses at 30 mV at every corner, where the runs are settled.

## The rest-gate network that was withdrawn

The same three `signoff sim` commands were run, at once with `-j 2` each, on a revised rest-gate network (DRVL's capacitor 14 pF to VDD, rest couplings 10 % below XCCN and XCCP, capacitors to the rails) with the OTA's reference in place and the core extracted. It held every point from 100 kHz to 1 MHz within 1 dB, but raised the floor to 5.4 to 6.2 mV in CI and was taken out (design failure note "A slower DRVL opened 100 kHz and raised the floor"). Error in dB:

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
