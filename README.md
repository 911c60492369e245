# dulrms

dulrms is a true-RMS detector IP for the baseband of a receiver on IHP SG13G2. It turns a 30 to 300 mV rms signal, referred to mid-rail and driven through a 1 kOhm source, into a DC voltage equal to its rms value. It is built from sg13_hv MOS for a 3.0 to 3.6 V supply over -40 to 85 C, and it feeds the radio's gain control and signal-strength reading.

A class AB MOS translinear squarer is biased by its own averaged output. The loop therefore settles on the square root of the mean square, with no rectifier. Long rest replicas, whose gates are copies of the signal gates without the signal, cancel the squarer's DC term. A grounded cmim capacitor averages, and a 6:1 mirror drives the rms current into an output resistor matched to the input resistor. The conveyor's OTA takes its reference from the input pin's own DC level, so a DC offset of the input does not reach the squarer's drive. The architecture, its limits and the routes not taken are in doc/architecture.md.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the electrical characteristics over the corners with their runs, the frequency band, the step and power-up, and the behavioural model. The model and its sweeps are described in doc/model.md.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
     \          ^      ^ DRV (AC)        ^ IBN, IBP       | rest replicas            |
      `-RY--> Y-+- OTA                mirrors <-----------+--------------------------+
          CY to VCM                      ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

| Block | File | Contents |
|---|---|---|
| conveyor | ip/conveyor.spice | class AB CCII with the 20 kOhm rppd input resistor, the OTA driving DRV with its reference on the input's DC (5 MOhm and 5 pF), its tail from a delta-Vgs cell that follows absolute temperature (59 uA at tt), and the bias generator fed by IREF |
| squarer | ip/squarer.spice | signal pair on the rails, reference diodes, 8.6 and 4.5 pF couplings from DRV, R-C-R gate restores that settle in 7.9 us on both sides, long replicas into SUM, long rest replicas on copies of the restored gates, and the sum mirror |
| mirrors | ip/mirrors.spice | cascoded feedback mirror (Ib = 9/2 Iav) and the long cancellation mirror that takes the p rest replica's Ib out of SUM |
| core | ip/core.spice | squarer and mirrors, drawn as one cell by layout/core.py |
| averager | ip/averager.spice | long nmos diode with 21 pF on its gate (16.3 pF of cmim and the gates of its three stacks), cascoded outputs to the mirrors and the root mirror |
| rootmirror | ip/rootmirror.spice | 6:1 pmos mirror into Rout of 22 rppd units, with an output filter on its diode (7.8 pF, of which 0.68 pF cmim and the rest the mirror's own gates) |
| startup | ip/startup.spice | trickle of about 1.3 nA into the mirrors' input, and a clamp that holds the mirrors' diode near its 50 nA threshold (set by the device ratio, not measured) while the loop is at rest |
| dulrms | ip/dulrms.spice | top level, wiring only |
| model | model/dulrms.va | Verilog-A model of the whole detector with the top level's ports and an optional DRV terminal, carrying DRV's level and swing, fitted at each corner by tb/model/fit.py (cards in model/dulrms_CORNER.spice) |

| Port | Use |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| IN | input, referred to VCM, through the 1 kOhm source |
| VCM | mid-rail common mode |
| IREF | 10 uA reference current sunk into the IP |
| OUT | DC output, equal to the input rms, into 2 pF |

## Results

Every figure in the first table comes from ngspice, from one run of .ci/run on a clean clone of commit 312a1a7 (the circuit with matched gate restores, the n coupling trimmed and the OTA's tail that follows temperature, and the model that carries DRV's level), with ../shared beside it and an empty HOME. It runs `signoff run` on signoff/dulrms.toml and signoff/core.toml. The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics. Inputs are sines through 1 kOhm. The typical corner is tt, 3.3 V, 27 C; ss_cold is ss, 3.0 V, -40 C with wcs passives; ff_hot is ff, 3.6 V, 85 C with bcs passives.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Conversion error at 30 mV rms, 1 MHz | -0.21 dB | +0.13 dB | -0.61 dB | within 1 dB | convert |
| Conversion error at 100 mV rms, 1 MHz | +0.27 dB | +0.56 dB | -0.00 dB | within 0.5 dB at tt, 1 dB elsewhere | convert |
| Conversion error at 300 mV rms, 1 MHz | +0.26 dB | +0.48 dB | +0.07 dB | within 1 dB | convert |
| Gain spread at 100 mV rms, sigma/mean of 30 samples | 0.0103 | | | at most 0.0133 | convert |
| Supply current at 300 mV rms | 188 uA | | | at most 240 uA at tt | convert |
| Ripple at 500 kHz, 100 mV rms | 3.4 % | 3.7 % | 3.0 % | at most 10 % | convert |
| Output with the input at VCM, 100 us after power-up | 0.00009 mV | 0.00007 mV | 0.0005 mV | at most 3 mV | floor |
| The same, every one of 30 mismatch samples | | | 0.0006 mV at most | at most 3 mV | floor |
| Settling, 30 to 300 mV rms | 15.3 us | 16.4 us | 14.4 us | at most 25 us | step |
| Settling, 300 to 30 mV rms | 51 us | 53 us | 47 us | goal 100 us | step |
| Overshoot after the step up, and undershoot after the step down | 2.51 times, -2.8 dB | 2.32 times, -4.2 dB | 2.38 times, -1.7 dB | none, datasheet figure (our goal 3 dB) | step |
| Phase margin, conveyor at the 30 and 300 mV bias | 80.7 and 60.2 deg | 77.1 and 55.6 deg | 85.1 and 64.1 deg | at least 45 deg | loop |
| Phase margin, start-up clamp at rest | 82.3 deg | 83.1 deg | 81.3 deg | at least 45 deg | loop |
| Error 100 us after the supply ramp, 30 mV rms | -0.19 dB | +0.34 dB | -0.54 dB | within 1 dB | startup |
| The same, every one of 30 mismatch samples | | -0.14 to +0.96 dB | -0.89 to -0.17 dB | within 1 dB (own row) | startup |
| Error 150 to 160 us after the ramp, every one of 30 mismatch samples | | -0.23 to +0.54 dB | -0.84 to -0.22 dB | within 1 dB (own row) | startup |
| Time after the supply ramp from which the output stays within 1 dB, 30 mV rms | 77.8 us | 89.9 us | 58.4 us | none, datasheet figure (our goal 50 us) | startup |
| Error at 300 mV rms with a crest factor of 2.8 | +0.42 dB | +0.58 dB | +0.19 dB | within 1 dB (own row) | crest |
| Shift with the input's DC at VCM -10 and +10 mV | +0.001 and -0.001 dB | +0.001 and -0.001 dB | +0.001 and -0.001 dB | within 0.25 dB (own row) | offset |
| Shift with the input's DC at VCM -50 and +50 mV | +0.004 and -0.004 dB | +0.003 and -0.003 dB | +0.004 and -0.004 dB | within 0.25 dB (own row) | offset |
| Model against transistors, conversion error at 100 mV rms | -0.00 dB | -0.02 dB | +0.01 dB | within 0.3 dB | model |
| Model's own conversion error at 100 mV rms | +0.27 dB | +0.54 dB | +0.00 dB | within 1 dB (own row) | model |
| DC term left by the rest replicas, extracted core alone, 30 to 300 mV bias | 0.040 to 0.047 % | 0.010 to 0.028 % | 0.052 to 0.075 % | within 0.15 % (own row, signoff/core.toml) | core |
| Error at 5 MHz less the error at 1 MHz, 30, 100 and 300 mV rms | -1.52, -0.77, -0.99 dB | -1.35, -0.70, -1.45 dB | -1.72, -0.81, -0.82 dB | stretch, within 0.5 dB, missed | wideband |

Both configurations end SIGNOFF PASS. The rows over mismatch of the start-up and of the settled 30 mV conversion run 30 samples at ss_cold and ff_hot, the corners where they read highest and lowest. The samples are signoff's fixed seeds, and those of the record "Rows over mismatch" (make mismatch-rows), which runs the startup, crest and crest_high benches on 30 samples at every corner and gives each figure's range. The core's layout (doc/core_layout.png) is 514.7 by 279.1 um (143,653 um2), most of it the eleven cmim capacitors and the rppd resistors of the restore tees. It has no DRC error in the kit's deck, matches its schematic in LVS, and holds the kit's LU.b and wide-metal spacing rules in our own check (layout/rules.py). The planted faults are caught: the DRV compensation capacitor at a tenth of its size by the stability row, a rest replica unit wired to the signal gate by the core's LVS, and one unit short in the root mirror's output by model_conversion. The rows held on the extracted core (conversion, wideband) run with the core extracted and the other blocks as schematics. The convert, wideband (at 1 MHz) and crest benches step 10 ns at most, the wideband bench 25 points a period at 5 MHz, the startup, offset and step benches 20 ns, and the floor bench 50 ns.

The model bench (tb/model/fit.py) fits the Verilog-A model at each corner from block runs of the conveyor, the extracted core, the mirrors, the averager, the root mirror and the start-up cell, then runs the convert bench on the transistors and on the fitted model. The model, its fit and its long sweeps are in doc/model.md, and the datasheet (doc/datasheet.md) gives the detector's characteristics over the corners with the run behind each figure.

Figures recorded outside CI, each from one `signoff sim` run or make target on the present circuit:

| Figure | Value | Run |
|---|---|---|
| Conversion error from 100 kHz to 5 MHz at three levels and three corners | within 1 dB everywhere at 300 kHz and 1 MHz, -0.27 to -2.20 dB at 100 kHz, -0.14 to -2.28 dB at 5 MHz | the commands of make freq at commit c5e08be, doc/frequency.md |
| Start-up, settled 30 mV conversion, crest factors 2.8 and 3.2 over 30 mismatch samples at every corner | doc/mismatch.md | make mismatch-rows at commit c5e08be |
| The model's sweeps of level, frequency, crest factor, temperature, step, overload and input DC | doc/model.md | make model-sweeps at commit fa5db35 |
| Error 100 us after a 2, 10 and 50 us supply ramp, 30 mV rms | -0.10, -0.18 and -0.12 dB at tt, +0.52, +0.29 and +0.15 dB at ss_cold, -0.51, -0.51 and -0.44 dB at ff_hot (schematic core) | startup, --at tramp=2u,10u,50u, before the bench read the settled level, at its earlier 10 ns step |
| Crossings of ss at -40 C with bcs passives, ff at 85 C and 3.0 V, ff at 85 C with wcs passives | every block holds every row; the start-up at ff_hot_wcs reads +0.95 dB | doc/crossings.md, at commit c5e08be |
| Squarer law against i^2 / (8 Ib) at 1 MHz, 30, 100 and 300 mV bias, and its DC term | +25.0, +15.6, +6.1 % and +0.05 % at tt (schematic; the bench drives the squarer from the conveyor) | make squarer at commit 4a5a663 |
| Fundamental that reaches SUM at 500 kHz, 100 mV bias, against the i/2 of one replica | 52 % at tt (schematic) | make squarer at commit 4a5a663 |
| The pair alone after a tenfold step of Ib, imbalance In - Ip against the step | 2.8, 3.3 and 2.8 % at tt, ss_cold and ff_hot (23.1, 23.9 and 22.7 % before the restores were matched) | make pair at commit 4a5a663 |

The open items are in signoff/pending, which CI prints. The pair's DC imbalance after a change of Ib came from gate restores that settled in 13.1 us on the n side and 7.9 us on the p side; with both at 7.9 us DRV moves by 20 to 22 mV between 30 and 300 mV rms, against 129 to 167 mV before, but it still settles along the conveyor's slow mode, so DRVL stays fast and 100 kHz reads 0.3 to 2.2 dB low (drv-drift). The 30 mV conversion is not centred within ±0.25 dB and its mismatch spread at ff_hot reaches -0.84 dB (low-end-centring), a 2 us supply ramp at ss_cold leaves 3 of 30 samples above +1 dB 100 us after it (startup-ss-cold-2us), the output takes 58 to 90 us to come within 1 dB after power-up (powerup-time), and DRV comes within 32 mV of VDD at the 300 mV crest (crest-headroom). The squarer's law is well above its budget line (squarer-law), the gain spread meets its row with less margin than we size for (gain-spread-margin), the step from 30 to 300 mV overshoots 2.3 to 2.5 times against our goal of 3 dB (step-overshoot), and the wideband stretch row misses at every level (wideband). The model is not used above 2 MHz.

### CI time

The last run of .ci/run (commit 312a1a7) took 14 min 34 s of wall time (874 s) and 98 min of CPU time (5836 s user, 38 s system, from /usr/bin/time) on 8 cores, with nothing else running on the machine, SIGNOFF PASS on both configurations and 365 tests passed. The spec check of signoff/dulrms.toml took 677 s, its two faults 119 s, and signoff/core.toml under a minute. On 2 cores the same CPU time needs some 49 min against CI's 120. A first run of the revision with the own rows over mismatch at 10 samples and ff_hot alone took 12 min 3 s and 76 min of CPU time. The landed circuit before the revision took 167 min of CPU time in its own recorded run and 67 min in the run of its review, so runs on this machine differ with its load as much as with the benches. Runs are sized in accepted time points, and the run times below are the sums over each bench's runs, from the run folders' file times. Each bench's time-out (minutes in signoff/dulrms.toml) is at least three times its longest run.

| Bench | Runs | Run time, all runs |
|---|---|---|
| startup (with 30 mismatch samples at ss_cold and ff_hot) | 63 | 1894 s |
| convert (with 30 mismatch samples) | 42 | 1264 s |
| wideband | 9 | 1077 s |
| model (fit and two transients each) | 3 | 365 s |
| offset (5 transients each) | 3 | 248 s |
| floor (with 30 mismatch samples at ff_hot) | 33 | 237 s |
| step | 3 | 159 s |
| crest | 3 | 111 s |
| loop (AC) | 3 | 19 s |

## Use

    make test
    make sim

`make test` creates the Python environment build/venv with numpy, scipy, pytest, matplotlib and klayout if it is missing, and runs the tests in tests/ with that environment's Python. `make sim` draws the core into build/gds/core.gds and compiles the model into build/model/dulrms.osdi if they are missing or older than their sources, and then runs one conversion at tt and 100 mV rms, `signoff sim signoff/dulrms.toml convert --corner tt --at vrms=0.1 --samples 0`. BENCH, CORNER, VRMS and SAMPLES choose another run, for example `make sim CORNER=ss_cold VRMS=0.03` or `make sim SAMPLES=30` for the gain spread over 30 mismatch samples. An empty VRMS leaves the bench's own level.

The project needs the ihp-sg13g2 PDK under $PDK_ROOT, ngspice, KLayout with the kit's PCells, OpenVAF, Python 3 with its venv module (python3-venv on Debian), and the sign-off command `signoff`. The Python packages are installed from PyPI into build/venv, since Debian's own Python refuses pip. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

    make layout      # build/gds/core.gds from layout/core.py
    make rules       # LU.b and wide-metal spacing on the core
    make model       # build/model/dulrms.osdi from model/dulrms.va
    make signoff     # signoff run on every configuration in signoff/

Every target that runs Python or `signoff` builds the environment first and puts build/venv/bin first on PATH, because the benches' scripts and the model bench run `python3` from PATH. Put it first on PATH for `signoff sim` by hand as well. The environment is brought up to date when the Makefile changes, the GDS when layout/core.py or a netlist in ip/ changes, and the compiled model when model/dulrms.va changes. None of them is committed.

.ci/run does what CI does. It installs python3-venv where the system Python lacks it, then runs `make test`, draws the core, measures the two kit rules on it, compiles the model, runs `signoff run` on each configuration with build/venv/bin first on PATH, and prints signoff/pending.

Longer runs are make targets outside CI, each recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| make freq | convert at 0.1, 0.3, 1, 2 and 5 MHz, 30, 100 and 300 mV rms, three corners (45 runs, 20 min with the three corners at once on 6 cores) | doc/frequency.md |
| make model-sweeps | the model bench at three corners and three more temperatures, then 204 model runs (dynamic range, frequency, crest factor, temperature, step) | doc/model.md |
| make model-cards | copies the fitted cards of the last model-sweeps into model/ | |
| make plots | the datasheet's plots from the runs under build/ | doc/datasheet.md |
| make mismatch | the gain spread by device group, 30 samples each at tt, on the schematics | doc/error_budget.md |
| make core-mismatch | the core's DC term by group | doc/error_budget.md |
| make squarer | the squarer block bench | |
| make budget | the error-budget decks | doc/error_budget.md |
| make pair | the pair alone after a step of Ib (X and DRV held) and at five levels with Ib fixed, at the three corners | doc/architecture.md |
| make mismatch-rows | the startup bench (and at ss_cold with a 2 us ramp), the crest bench and the crest_high bench with 30 mismatch samples at every corner, then tb/sweeps/mismatch.py (some 3 hours on 3 cores) | doc/mismatch.md |

The plots read the step, startup, crest and mismatch runs of the datasheet from build/datasheet/BENCH/spec/BENCH, either made with `signoff sim ... --out build/datasheet/BENCH` or copied from spec/BENCH of a CI run's build/signoff/dulrms, as the datasheet names them.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the six blocks, the core and the top level, hand-written SPICE |
| layout/ | the core's layout script, its plot script, and the kit-rule checker |
| model/ | the Verilog-A model and its fitted cards for the three corners |
| tb/ | ngspice testbenches, tb/post/ the Python measurement scripts, tb/model/ the model's fit and its block decks, tb/sweeps/ the frequency sweep and the model's sweeps, tb/stimulus/ the crest-factor signal and its generator, tb/budget/ the error-budget decks and the mismatch breakdown |
| tests/ | pytest tests of the scripts, generated cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (dulrms of kind models, core of kind analog), the locked limits copied from the shared lock, and the pending list |
| doc/ | datasheet and its plots (doc/plots.py), the model and frequency records, error budget, design review, the core's layout plot, and design failures in doc/failures/ |
