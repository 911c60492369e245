# dulrms

dulrms is a true-RMS detector IP for the baseband of a receiver on IHP SG13G2. It turns a 30 to 300 mV rms signal, referred to mid-rail and driven through a 1 kOhm source, into a DC voltage equal to its rms value. It is built from sg13_hv MOS for a 3.0 to 3.6 V supply over -40 to 85 C, and it feeds the radio's gain control and signal-strength reading.

A class AB MOS translinear squarer is biased by its own averaged output. The loop therefore settles on the square root of the mean square, with no rectifier. Long rest replicas, whose gates are copies of the signal gates without the signal, cancel the squarer's DC term. A grounded cmim capacitor averages, and a 6:1 mirror drives the rms current into an output resistor matched to the input resistor.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
                ^      ^ DRV (AC)        ^ IBN, IBP       | rest replicas            |
       VCM -> conveyor OTA          mirrors <--------------+--------------------------+
                                         ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

| Block | File | Contents |
|---|---|---|
| conveyor | ip/conveyor.spice | class AB CCII with the 20 kOhm rppd input resistor, the OTA (50 uA tail) driving DRV, and the bias generator fed by IREF |
| squarer | ip/squarer.spice | signal pair on the rails, reference diodes, 8 and 4.5 pF couplings from DRV, R-C-R gate restore, long replicas into SUM, long rest replicas on copies of the restored gates, and the sum mirror |
| mirrors | ip/mirrors.spice | cascoded feedback mirror (Ib = 9/2 Iav) and the long cancellation mirror that takes the p rest replica's Ib out of SUM |
| core | ip/core.spice | squarer and mirrors, drawn as one cell by layout/core.py |
| averager | ip/averager.spice | long nmos diode with 20 pF of cmim on its gate, cascoded outputs to the mirrors and the root mirror |
| rootmirror | ip/rootmirror.spice | 6:1 pmos mirror into Rout of 21 rppd units, with a 5 pF output filter on its diode |
| startup | ip/startup.spice | trickle of about 1.3 nA into the mirrors' input, and a clamp that holds Ib near 70 nA (ss_cold) while the loop is at rest |
| dulrms | ip/dulrms.spice | top level, wiring only |

| Port | Use |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| IN | input, referred to VCM, through the 1 kOhm source |
| VCM | mid-rail common mode |
| IREF | 10 uA reference current sunk into the IP |
| OUT | DC output, equal to the input rms, into 2 pF |

## Results

Every figure below comes from ngspice on the transistor-level schematics (no layout is drawn yet), from one run of .ci/run on a clean clone, which runs `signoff run signoff/dulrms.toml` with the blocks of ip/ wired by ip/dulrms.spice. Inputs are sines through 1 kOhm. The typical corner is tt, 3.3 V, 27 C; ss_cold is ss, 3.0 V, -40 C; ff_hot is ff, 3.6 V, 85 C.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Conversion error at 30 mV rms, 1 MHz | +0.34 dB | +0.40 dB (ss_cold) | within 1 dB | convert, vrms=0.03 |
| Conversion error at 100 mV rms, 1 MHz | +0.16 dB | +0.19 dB (ss_cold) | within 0.5 dB at tt | convert, vrms=0.1 |
| Conversion error at 300 mV rms, 1 MHz | -0.08 dB | -0.16 dB (ff_hot) | within 1 dB | convert, vrms=0.3 |
| Supply current at 300 mV rms | 157 uA | | at most 240 uA at tt | convert, vrms=0.3 |
| Ripple at 500 kHz, 100 mV rms | 6.6 % | 7.8 % (ss_cold) | at most 10 % | convert, freq=5e5 |
| Output with the input at VCM, 100 us after power-up | 0.0002 mV | 2.6 mV (ff_hot) | at most 3 mV | floor |
| Settling, 30 to 300 mV rms | 15.4 us | 16.7 us (ss_cold) | at most 25 us | step |
| Settling, 300 to 30 mV rms | 72 us | 80 us (ss_cold) | goal 100 us | step |
| Phase margin, conveyor at the 30 and 300 mV bias | 78.7 and 59.6 deg | 54.9 deg (ss_cold, 300 mV bias) | at least 45 deg | loop |
| Phase margin, start-up clamp at rest | 83.9 deg | 83.0 deg (ff_hot) | at least 45 deg | loop |
| Error 100 us after the supply ramp, 30 mV rms | +0.18 dB | +0.22 dB (ss_cold) | within 1 dB | startup |
| Error at 5 MHz less the error at 1 MHz, 30 mV rms | -1.25 dB | -1.50 dB (ff_hot) | stretch, within 0.5 dB, missed | wideband |
| Error at 5 MHz less the error at 1 MHz, 100 and 300 mV rms | -0.19 dB | -0.23 dB (ff_hot) | stretch, within 0.5 dB | wideband |
| Gain spread at 100 mV rms, sigma/mean of 30 samples | 0.035 | not run | at most 0.0133, missed | convert, mismatch |

The open items are in signoff/pending, which CI prints. The gain spread is missed because the matched devices are still far smaller than the mismatch budget asks. The floor at ff_hot is the tail of a slow transient after power-up, while the restored gates and the lagged cancellation settle. In a 400 us copy of the bench it reads 0.80 mV at 200 us and 0.65 mV at 400 us.

### CI time

The run took 7 min 46 s of wall time on 8 cores, of which the spec check took 444 s. Runs are sized in accepted time points, set by each bench's step and stop time.

| Bench | Runs | Accepted time points, largest run | Run time, all runs |
|---|---|---|---|
| convert (with 30 mismatch samples) | 42 | 30008 | 856 s |
| wideband | 9 | 150008 | 1576 s |
| step | 3 | 56034 | 201 s |
| startup | 3 | 22038 | 77 s |
| floor | 3 | 12015 | 32 s |
| loop (AC) | 3 | 281 frequencies | 3 s |

## Use

The project needs the ihp-sg13g2 PDK under $PDK_ROOT, ngspice, KLayout with the kit's PCells, Python 3 with numpy, scipy, pytest, matplotlib and klayout, and the sign-off command `signoff`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

    make sim BENCH=convert CORNER=tt VRMS=0.1    # one conversion at typical
    make test                                    # the measurement scripts' tests
    make layout                                  # build/gds/core.gds from layout/core.py
    make rules                                   # LU.b and wide-metal spacing on the core

`make signoff` runs every configuration in signoff/, and .ci/run does what CI does. It installs the Python packages into a virtual environment under build/venv, since Debian's own Python refuses pip, and puts that environment first on PATH. It then runs `make test`, draws the core, measures the two kit rules on it, runs `signoff run` on each configuration and prints signoff/pending. Where the system Python lacks the packages, run the tests as `PYTHON=build/venv/bin/python make test`. The GDS is built from the script on every run and is never committed.

`make mismatch` runs the gain spread by device group (30 samples each at tt), and `make budget` and `make squarer` run the error-budget decks, which still wire the first cut (listed in signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the six blocks, the core and the top level, hand-written SPICE |
| layout/ | the core's layout script, its plot script, and the kit-rule checker |
| tb/ | ngspice testbenches, tb/post/ the Python measurement scripts, tb/stimulus/ the crest-factor signal and its generator, tb/budget/ the error-budget decks and the mismatch breakdown |
| tests/ | pytest tests of the scripts, generated cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (dulrms of kind models, core of kind analog), the locked limits copied from the shared lock, and the pending list |
| doc/ | error budget, design review, the core's layout plot, and design failures in doc/failures/ |
