# Conversion against frequency

The conversion rows hold the detector within 1 dB at 1 MHz. We ran the convert bench at four more input frequencies to find the band over which the conversion error stays within 1 dB at every corner and level.

## Runs

`make freq` runs, for each of tt, ss_cold and ff_hot,

    signoff sim signoff/dulrms.toml convert --corner CORNER --at vrms=0.03,0.1,0.3 --at freq=1e5,3e5,1e6,2e6,5e6 --samples 0 -j 3 --out build/freq/CORNER

and then tb/sweeps/frequency.py, which takes the conversion row's error_db and the ripple row's ripple_pct at each point from the three spec/values.csv files, writes build/freq/frequency.csv and prints both tables. The script fails if any of the 45 points is missing, unreadable or repeated.

- Every figure in this record, apart from the last section, comes from ngspice, from one run of the three commands of `make freq` on the present circuit (the OTA's reference on the input's DC, the first rest-gate network) at commit 609e225. The three corners ran at once with `-j 2` each, in 20 min of wall time; the 45 transients took 60 to 354 s each.
- The bench steps at most 10 ns, and 50 points a period at 2 and 5 MHz. The record before this one stepped 5 ns at every frequency; against that record, made on the circuit before the OTA's reference moved onto the input's DC, the 1 MHz column moved by -0.12 to -0.02 dB. The step's own share, from the convert bench at both steps at tt, is -0.02 dB at 30 mV and -0.01 dB at 100 mV.
- The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics.
- No mismatch is simulated. `--samples 0` also leaves the gain_spread row out, so the convert bench's gain is not in values.csv. It equals 10^(error_db/20).
- The values given with `--at` replace each row's own, so the ripple row's 500 kHz point is not run, and every row of the convert bench reads the same 45 runs.

The bench drives a sine through 1 kOhm and measures over the last 20 us of the run, which is 150 us long at 30 mV rms and 80 us at 100 and 300 mV. Note that at 100 kHz this window holds only 2 periods (6 at 300 kHz, 20 or more above).

## Conversion error

Error in dB, from the `make freq` run (extracted core, other blocks schematic).

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | -1.48 | -0.23 | -0.26 | -0.76 | -2.36 |
| tt | 100 mV | -1.03 | +0.15 | +0.27 | +0.09 | -0.95 |
| tt | 300 mV | -0.93 | +0.09 | +0.25 | +0.19 | -2.41 |
| ss_cold | 30 mV | -0.77 | +0.19 | +0.18 | -0.21 | -1.29 |
| ss_cold | 100 mV | -0.49 | +0.44 | +0.53 | +0.39 | -0.41 |
| ss_cold | 300 mV | -0.42 | +0.35 | +0.48 | +0.45 | -1.73 |
| ff_hot | 30 mV | -2.44 | -0.74 | -0.77 | -1.42 | -3.67 |
| ff_hot | 100 mV | -1.78 | -0.21 | -0.04 | -0.28 | -1.59 |
| ff_hot | 300 mV | -1.59 | -0.20 | +0.01 | -0.09 | -3.11 |

## Ripple

Peak-to-peak output over the measurement window, in % of its mean, from the same run. The ripple row holds 10 % at 500 kHz and 100 mV only.

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | 14.3 | 2.5 | 0.3 | 0.2 | 0.4 |
| tt | 100 mV | 36.5 | 6.7 | 1.7 | 1.5 | 3.7 |
| tt | 300 mV | 73.8 | 12.7 | 2.3 | 0.7 | 1.3 |
| ss_cold | 30 mV | 15.4 | 2.8 | 0.5 | 0.4 | 0.3 |
| ss_cold | 100 mV | 38.2 | 8.0 | 3.3 | 3.2 | 4.7 |
| ss_cold | 300 mV | 71.6 | 12.7 | 2.6 | 1.1 | 1.2 |
| ff_hot | 30 mV | 14.2 | 2.3 | 0.2 | 0.1 | 0.3 |
| ff_hot | 100 mV | 37.0 | 7.1 | 1.5 | 0.6 | 2.6 |
| ff_hot | 300 mV | 77.9 | 13.5 | 2.4 | 0.8 | 1.0 |

At 100 kHz the output carries 14 to 78 % of ripple, and at 300 kHz and 300 mV 12.7 to 13.5 %, so below 500 kHz the output is not a DC level to the ripple row's 10 %. The 5 MHz figures at 100 mV include the slow movement described under settling below.

## Band

Of the points run, every corner and level holds the conversion within 1 dB at 300 kHz and 1 MHz only, so the band is 300 kHz to 1 MHz. These points miss:

| Frequency | Corner | Level | Error |
|---|---|---|---|
| 100 kHz | tt | 30 mV | -1.48 dB |
| 100 kHz | tt | 100 mV | -1.03 dB |
| 100 kHz | ff_hot | 30 mV | -2.44 dB |
| 100 kHz | ff_hot | 100 mV | -1.78 dB |
| 100 kHz | ff_hot | 300 mV | -1.59 dB |
| 2 MHz | ff_hot | 30 mV | -1.42 dB |
| 5 MHz | tt | 30 mV | -2.36 dB |
| 5 MHz | tt | 300 mV | -2.41 dB |
| 5 MHz | ss_cold | 30 mV | -1.29 dB |
| 5 MHz | ss_cold | 300 mV | -1.73 dB |
| 5 MHz | ff_hot | 30 mV | -3.67 dB |
| 5 MHz | ff_hot | 100 mV | -1.59 dB |
| 5 MHz | ff_hot | 300 mV | -3.11 dB |

At 100 kHz, tt also reads -0.93 dB at 300 mV, inside the limit by under 0.1 dB. 2 MHz misses at ff_hot and 30 mV alone, where the conversion is already -0.77 dB at 1 MHz. The cause of both edges, and the reason the circuit is not changed for them, are in design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz", and the three attempts at the 100 kHz edge in design failure notes "A DC level for DRV opened 100 kHz but missed the start-up" and "A slower DRVL opened 100 kHz and raised the floor". The edges lie somewhere between 100 and 300 kHz and between 1 and 2 MHz, where no point was run. Against the goal of this revision (within 1 dB from 100 kHz to 5 MHz at every corner), the best figures are -2.44 dB at 100 kHz and -3.67 dB at 5 MHz, both at ff_hot and 30 mV.

## Settling in the window

To check the short window at 100 kHz, we took the output's mean over each 10 us of the last 40 us of every run, from the waveform that the bench writes into its run folder (convert.dat). The table gives the change from the first to the second 10 us of the measurement window, in dB.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz, 30 mV | -0.01 | -0.01 | -0.01 |
| 100 kHz, 100 mV | +0.05 | +0.11 | +0.01 |
| 100 kHz, 300 mV | -0.00 | +0.02 | -0.01 |
| 5 MHz, 30 mV | +0.02 | +0.01 | +0.01 |
| 5 MHz, 100 mV | +0.17 | +0.22 | +0.11 |
| 5 MHz, 300 mV | +0.06 | +0.06 | +0.04 |

- At 100 kHz and 30 mV the output's mean moves by 0.01 dB across the window at every corner, so the low readings there are not an effect of the short window.
- At 100 mV the output is still rising at the end of the 80 us run, most at ss_cold (+0.11 dB at 100 kHz), so the 100 mV figures read somewhat low, most at ss_cold. The record before this one found the same rise at every frequency from 300 kHz to 2 MHz; it was not tabulated again here.
- At 5 MHz and 100 mV the runs are plainly unsettled (+0.11 to +0.22 dB within the window), so these figures are uncertain by about 0.2 dB, and the tt point at -0.95 dB is not decided by this run. The band does not depend on it, since 5 MHz misses at 30 mV at every corner, where the runs are settled.

## The rest-gate network that was withdrawn

The same three `signoff sim` commands were run, at once with `-j 2` each, on a revised rest-gate network (DRVL's capacitor 14 pF to VDD, rest couplings 10 % below XCCN and XCCP, capacitors to the rails) with the OTA's reference in place, the core extracted and the bench's earlier 5 ns step. It held every point from 100 kHz to 1 MHz within 1 dB, but raised the floor to 5.4 to 6.2 mV in CI and was taken out (design failure note "A slower DRVL opened 100 kHz and raised the floor"). Error in dB:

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
