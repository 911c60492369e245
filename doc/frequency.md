# Conversion against frequency

The conversion rows hold the detector within 1 dB at 1 MHz. Our goal for the band is within 1 dB from 100 kHz to 5 MHz at every corner and level. We ran the convert bench at four more input frequencies on the revised circuit (matched gate restores, n coupling trimmed by 8 %, an OTA tail that follows absolute temperature) to find where the conversion error stays within 1 dB.

The goal is not met. Of the points run, every corner and level holds 1 dB at 300 kHz and 1 MHz only, so the band is still 300 kHz to 1 MHz. 100 kHz misses at four of its nine points and 5 MHz at four.

## Runs

`make freq` runs, for each of tt, ss_cold and ff_hot,

    signoff sim signoff/dulrms.toml convert --corner CORNER --at vrms=0.03,0.1,0.3 --at freq=1e5,3e5,1e6,2e6,5e6 --samples 0 -j 3 --out build/freq/CORNER

and then tb/sweeps/frequency.py, which takes the conversion row's error_db and the ripple row's ripple_pct at each point from the three spec/values.csv files, writes build/freq/frequency.csv and prints both tables. The script fails if any of the 45 points is missing, unreadable or repeated.

- Every figure in this record, apart from the last section, comes from ngspice, from one run of these three commands on the circuit of commit c5e08be. We ran them by hand with `-j 2`, one corner after the other, followed by tb/sweeps/frequency.py. The three corners took 23 min of wall time, and the 45 transients took 21 to 171 s each (2454 s in all).
- The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics.
- The bench steps at most 10 ns, and 50 points a period at 2 and 5 MHz, as in the record before this one.
- Gmin stepping is skipped in every deck since commit cc8e92e. Each of the 45 runs found its operating point by source stepping.
- No mismatch is simulated. `--samples 0` also leaves the gain_spread row out, so the convert bench's gain is not in values.csv. It equals 10^(error_db/20).
- The values given with `--at` replace each row's own, so the ripple row's 500 kHz point is not run, and every row of the convert bench reads the same 45 runs.

The bench drives a sine through 1 kOhm and measures over the last 20 us of the run, which is 150 us long at 30 mV rms and 80 us at 100 and 300 mV. Note that at 100 kHz this window holds only 2 periods (6 at 300 kHz, 20 or more above).

## Conversion error

Error in dB, from the `make freq` run (extracted core, other blocks schematic).

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | -1.30 | -0.21 | -0.21 | -0.61 | -1.70 |
| tt | 100 mV | -0.80 | +0.14 | +0.27 | +0.15 | -0.45 |
| tt | 300 mV | -0.70 | +0.10 | +0.26 | +0.22 | -0.78 |
| ss_cold | 30 mV | -0.66 | +0.16 | +0.13 | -0.24 | -1.19 |
| ss_cold | 100 mV | -0.27 | +0.46 | +0.56 | +0.46 | -0.14 |
| ss_cold | 300 mV | -0.27 | +0.35 | +0.48 | +0.45 | -1.05 |
| ff_hot | 30 mV | -2.20 | -0.65 | -0.61 | -1.04 | -2.28 |
| ff_hot | 100 mV | -1.45 | -0.19 | 0.00 | -0.15 | -0.80 |
| ff_hot | 300 mV | -1.19 | -0.14 | +0.07 | +0.03 | -0.79 |

Against the record before this one (commit 609e225, the circuit before the revision, with gmin stepping on), the 100 kHz column rose by 0.11 to 0.40 dB and the 5 MHz column by 0.10 to 2.32 dB. The 300 kHz, 1 MHz and 2 MHz columns moved by -0.05 to +0.38 dB. The largest rise at 5 MHz is at ff_hot and 300 mV (-3.11 to -0.79 dB), where the OTA's tail grew most (55 to 73 uA).

## Ripple

Peak-to-peak output over the measurement window, in % of its mean, from the same run. The ripple row holds 10 % at 500 kHz and 100 mV only.

| Corner | Level | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| tt | 30 mV | 13.2 | 2.3 | 0.2 | 0.1 | 0.1 |
| tt | 100 mV | 28.2 | 6.4 | 1.6 | 1.0 | 0.4 |
| tt | 300 mV | 57.1 | 10.5 | 2.2 | 0.7 | 0.1 |
| ss_cold | 30 mV | 14.1 | 2.4 | 0.3 | 0.1 | 0.1 |
| ss_cold | 100 mV | 28.8 | 6.7 | 1.9 | 1.0 | 1.5 |
| ss_cold | 300 mV | 55.2 | 10.3 | 2.3 | 0.8 | 0.3 |
| ff_hot | 30 mV | 13.5 | 2.2 | 0.2 | 0.0 | 0.1 |
| ff_hot | 100 mV | 29.6 | 6.2 | 1.2 | 0.6 | 0.5 |
| ff_hot | 300 mV | 60.3 | 11.3 | 2.2 | 0.7 | 0.1 |

At 100 kHz the output carries 13 to 60 % of ripple, and at 300 kHz and 300 mV 10.3 to 11.3 %, so below 500 kHz the output is not a DC level to the ripple row's 10 %.

## Band

These points miss 1 dB:

| Frequency | Corner | Level | Error |
|---|---|---|---|
| 100 kHz | tt | 30 mV | -1.30 dB |
| 100 kHz | ff_hot | 30 mV | -2.20 dB |
| 100 kHz | ff_hot | 100 mV | -1.45 dB |
| 100 kHz | ff_hot | 300 mV | -1.19 dB |
| 2 MHz | ff_hot | 30 mV | -1.04 dB |
| 5 MHz | tt | 30 mV | -1.70 dB |
| 5 MHz | ss_cold | 30 mV | -1.19 dB |
| 5 MHz | ss_cold | 300 mV | -1.05 dB |
| 5 MHz | ff_hot | 30 mV | -2.28 dB |

- At 100 kHz ss_cold holds every level (-0.27 to -0.66 dB), and tt holds 100 and 300 mV. ff_hot misses at every level.
- At 5 MHz the 100 mV level holds at every corner, and 300 mV holds at tt and ff_hot. The 30 mV level misses at every corner.
- 2 MHz misses at ff_hot and 30 mV alone, where the conversion is already -0.61 dB at 1 MHz.
- The edges lie somewhere between 100 and 300 kHz and between 1 and 2 MHz, where no point was run.

The worst figures are -2.20 dB at 100 kHz and -2.28 dB at 5 MHz, both at ff_hot and 30 mV. The revision was not aimed at the 100 kHz edge. DRVL keeps its 330 kOhm and 3 pF, because DRV still drifts after power-up, so the rest gates still take part of the signal at 100 kHz (record "dulrms architecture", section "Band"). The cause of both edges is in design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz", and the earlier attempts at the 100 kHz edge in design failure notes "A DC level for DRV opened 100 kHz but missed the start-up" and "A slower DRVL opened 100 kHz and raised the floor". Above 2 MHz the conveyor's current transfer falls (design failure note "Error at 5 MHz 1 to 3 dB below the error at 1 MHz").

## Settling in the window

To check the short window at 100 kHz, we took the output's mean over each 10 us of the last 40 us of every run, from the waveform that the bench writes into its run folder (convert.dat). The table gives the change from the first to the second 10 us of the measurement window, in dB.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz, 30 mV | 0.00 | 0.00 | 0.00 |
| 100 kHz, 100 mV | -0.03 | -0.04 | -0.02 |
| 100 kHz, 300 mV | +0.01 | +0.01 | 0.00 |
| 5 MHz, 30 mV | 0.00 | 0.00 | 0.00 |
| 5 MHz, 100 mV | -0.01 | +0.04 | -0.03 |
| 5 MHz, 300 mV | 0.00 | +0.01 | 0.00 |

- Over all 45 runs the output's mean moves by 0.05 dB or less within the window, so every figure above is settled to about 0.05 dB, and the low readings at 100 kHz and 5 MHz are not an effect of the window.
- At 100 mV the output is still rising 20 us before the window (by 0.13 to 0.46 dB between 40 to 50 us and 50 to 60 us, most at ss_cold), and it then settles. The record before this one found the 100 mV runs still rising within the window, by up to 0.22 dB.

## Plots

The datasheet's plots of error and ripple against frequency (doc/error_frequency.png and doc/ripple_frequency.png) were not made again, and they still show the run of commit 609e225. `make plots` draws the model's sweeps of `make model-sweeps` into the error plots and needs the step, startup, crest and mismatch run folders of a CI run. Without them it ends with an error and writes error_frequency.png and error_level.png with the transistor points alone.

## The rest-gate network that was withdrawn

The same three `signoff sim` commands were run, at once with `-j 2` each, on a revised rest-gate network (DRVL's capacitor 14 pF to VDD, rest couplings 10 % below XCCN and XCCP, capacitors to the rails) of the circuit before the revision, with the OTA's reference in place, the core extracted and the bench's earlier 5 ns step. It held every point from 100 kHz to 1 MHz within 1 dB, but raised the floor to 5.4 to 6.2 mV in CI and was taken out (design failure note "A slower DRVL opened 100 kHz and raised the floor"). Error in dB:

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
