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

Every figure in the first table comes from ngspice, from one run of .ci/run on a clean clone of this revision of the circuit and the model (commit cc8e92e), with ../shared beside it and an empty HOME. It runs `signoff run` on signoff/dulrms.toml and signoff/core.toml. The core (squarer and mirrors) is simulated from the capacitance extracted from its layout. The conveyor, averager, root mirror and start-up cell are simulated as schematics. Inputs are sines through 1 kOhm. The typical corner is tt, 3.3 V, 27 C; ss_cold is ss, 3.0 V, -40 C with wcs passives; ff_hot is ff, 3.6 V, 85 C with bcs passives.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Conversion error at 30 mV rms, 1 MHz | -0.26 dB | +0.18 dB | -0.77 dB | within 1 dB | convert |
| Conversion error at 100 mV rms, 1 MHz | +0.27 dB | +0.53 dB | -0.04 dB | within 0.5 dB at tt, 1 dB elsewhere | convert |
| Conversion error at 300 mV rms, 1 MHz | +0.25 dB | +0.48 dB | +0.01 dB | within 1 dB | convert |
| Gain spread at 100 mV rms, sigma/mean of 30 samples | 0.0108 | | | at most 0.0133 | convert |
| Supply current at 300 mV rms | 169 uA | | | at most 240 uA at tt | convert |
| Ripple at 500 kHz, 100 mV rms | 3.4 % | 4.7 % | 3.6 % | at most 10 % | convert |
| Output with the input at VCM, 100 us after power-up | 0.00009 mV | 0.00007 mV | 0.0005 mV | at most 3 mV | floor |
| The same, every one of 30 mismatch samples | | | 0.0006 mV at most | at most 3 mV | floor |
| Settling, 30 to 300 mV rms | 18.5 us | 20.4 us | 17.5 us | at most 25 us | step |
| Settling, 300 to 30 mV rms | 55 us | 57 us | 52 us | goal 100 us | step |
| Overshoot after the step up, and undershoot after the step down | 2.57 times, -5.0 dB | 2.40 times, -7.1 dB | 2.38 times, -3.2 dB | none, datasheet figure | step |
| Phase margin, conveyor at the 30 and 300 mV bias | 84.4 and 66.6 deg | 77.9 and 57.9 deg | 90.8 and 72.8 deg | at least 45 deg | loop |
| Phase margin, start-up clamp at rest | 82.3 deg | 83.1 deg | 81.3 deg | at least 45 deg | loop |
| Error 100 us after the supply ramp, 30 mV rms | -0.17 dB | +0.62 dB | -0.88 dB | within 1 dB | startup |
| Time after the supply ramp from which the output stays within 1 dB, 30 mV rms | 75.0 us | 93.5 us | 69.1 us | none, datasheet figure | startup |
| Error at 300 mV rms with a crest factor of 2.8 | +0.34 dB | +0.61 dB | -0.08 dB | within 1 dB (own row) | crest |
| Shift with the input's DC at VCM -10 and +10 mV | -0.001 and +0.001 dB | -0.001 and +0.001 dB | -0.001 and +0.001 dB | within 0.25 dB (own row) | offset |
| Shift with the input's DC at VCM -50 and +50 mV | -0.003 and +0.003 dB | -0.003 and +0.003 dB | -0.004 and +0.004 dB | within 0.25 dB (own row) | offset |
| Model against transistors, conversion error at 100 mV rms | -0.01 dB | +0.03 dB | -0.01 dB | within 0.3 dB | model |
| Model's own conversion error at 100 mV rms | +0.26 dB | +0.56 dB | -0.05 dB | within 1 dB (own row) | model |
| DC term left by the rest replicas, extracted core alone, 30 to 300 mV bias | 0.040 to 0.047 % | 0.010 to 0.028 % | 0.051 to 0.075 % | within 0.15 % (own row, signoff/core.toml) | core |
| Error at 5 MHz less the error at 1 MHz, 30, 100 and 300 mV rms | -2.10, -1.22, -2.66 dB | -1.47, -0.95, -2.21 dB | -2.90, -1.55, -3.12 dB | stretch, within 0.5 dB, missed | wideband |

Both configurations end SIGNOFF PASS. The offset bench now runs the input's DC at ±10 and ±50 mV, and both rows hold within 0.004 dB. The core's layout (doc/core_layout.png) is 544 by 233 um (126,738 um2), most of it the nine cmim capacitors and the rppd resistors of the restore tees. It has no DRC error in the kit's deck, matches its schematic in LVS, and holds the kit's LU.b and wide-metal spacing rules in our own check (layout/rules.py: worst N+ to tie distance 9.8 um, no spacing violation). The planted faults are caught: the DRV compensation capacitor at a tenth of its size by the stability row, a rest replica unit wired to the signal gate by the core's LVS, and one unit short in the root mirror's output by model_conversion, since the fit reads the root mirror's ratio and the model then reads some 1.6 dB low. The rows held on the extracted core (conversion, wideband) run with the core extracted and the other blocks as schematics. The benches step 10 ns at most (100 points a period at 1 MHz, 50 at 2 and 5 MHz), the offset and step benches 20 ns, since their rows compare runs or levels at the same step, and the floor bench 50 ns. Against the run of commit 709aec8 at 5 ns, every conversion figure moved by 0.02 dB or less, settling by under 0.1 us and the overshoot by 0.01 (design failure note "CI at 300 min of CPU time against 180").

The model bench (tb/model/fit.py) fits the Verilog-A model at each corner from block runs of the conveyor, the extracted core, the mirrors, the averager, the root mirror and the start-up cell, then runs the convert bench on the transistors and on the fitted model. The model, its fit and its long sweeps are in doc/model.md, and the datasheet (doc/datasheet.md) gives the detector's characteristics over the corners with the run behind each figure.

Figures recorded outside CI, each from one `signoff sim` run or make target on the present circuit:

| Figure | Value | Run |
|---|---|---|
| Conversion error from 100 kHz to 5 MHz at three levels and three corners | within 1 dB everywhere at 300 kHz and 1 MHz, -0.27 to -2.20 dB at 100 kHz, -0.14 to -2.28 dB at 5 MHz | the commands of make freq at commit c5e08be, doc/frequency.md |
| The model's sweeps of level, frequency, crest factor, temperature and step | doc/model.md | make model-sweeps at commit 609e225 |
| Model against transistors at 100 mV rms | -0.012, +0.028 and -0.012 dB at tt, ss_cold and ff_hot | model bench of make model-sweeps at commit 609e225, whose fits equal the committed cards |
| Error 100 us after a 2 us and a 50 us supply ramp, 30 mV rms | -0.02, +0.89 and -0.83 dB (2 us), -0.46, -0.14 and -0.84 dB (50 us) at tt, ss_cold and ff_hot | startup, --at tramp=2u,50u, at commit 709aec8 with the bench's earlier 5 ns step |
| Error 100 us after the supply ramp with the input's DC 50 mV below and above VCM, 30 mV rms | -0.26 and -0.27 dB at tt (10 us ramp), +0.63 and +0.63 dB at ss_cold and -0.84 and -0.85 dB at ff_hot (2 us ramp), as centred (schematic core) | scratch copy of the startup bench, with its earlier 5 ns step |
| Squarer law against i^2 / (8 Ib) at 1 MHz, 30, 100 and 300 mV bias, and its DC term | +24.9, +15.5, +6.1 % and +0.05 % at tt (schematic; the bench drives the squarer from the conveyor) | make squarer at commit 609e225 |
| Fundamental that reaches SUM at 500 kHz, 100 mV bias, against the i/2 of one replica | 56 % at tt (schematic) | make squarer at commit 609e225 |

Rows that earlier revisions of this table quoted from runs on an earlier circuit (floor and crest with mismatch at one corner, the crossings, the core's groups, and the gain spread by device group of `make mismatch`, run before the OTA's reference moved onto the input's DC) are no longer quoted here. Their records stay in doc/ with the circuit that they were run on.

The open items are in signoff/pending, which CI prints. The input's DC now reaches neither DRV nor the reading within ±50 mV, a row of our own holds that at every corner, and drv-dc-level has left the list. DRV still has no DC level of its own against the pair's own imbalance, so it drifts for some 100 to 300 us after power-up and DRVL, which the rest gates follow, must stay fast. That keeps 100 kHz 0.3 to 2.2 dB low (drv-drift, make freq). Three attempts at the 100 kHz edge are recorded: a DC level for DRV, a slower DRVL, and a slower DRVL returned to VDD with the rest couplings cut, which held 100 kHz and the start-up but raised the floor to 5 to 7 mV in CI and was taken out (design failure note "A slower DRVL opened 100 kHz and raised the floor"). The squarer's law is well above its budget line (squarer-law), the gain spread meets its row with less margin than we size for (gain-spread-margin), the step from 30 to 300 mV overshoots 2.4 to 2.6 times against our goal of 3 dB (step-overshoot), and the wideband stretch row misses at every level, mostly from the conveyor's transfer (wideband, design failure note "Error at 5 MHz 1 to 3 dB below the error at 1 MHz"). The model is not used above 2 MHz.

### CI time

The last run of .ci/run (commit cc8e92e) took 26 min 25 s of wall time (1585 s) and 167 min of CPU time (9994 s user, 64 s system, from /usr/bin/time) on 8 cores, with SIGNOFF PASS on both configurations and 301 tests passed. The spec check of signoff/dulrms.toml took 1168 s, its two faults 263 s, and signoff/core.toml under a minute. On 2 cores the same CPU time needs some 84 min against CI's 120. The run before it took 300 min of CPU time; the benches were sized again for it, and the rows and limits are unchanged (design failure note "CI at 300 min of CPU time against 180"). The margin to the 180 min is 7 %, and commit e3bbbd3, the same benches with gmin stepping still on, took 175 min, so a slower machine can reach the budget; the wideband bench is the largest share. Runs are sized in accepted time points, and the run times below are the sums over each bench's runs, from the run folders' file times.

| Bench | Runs | Run time, all runs |
|---|---|---|
| convert (with 30 mismatch samples) | 42 | 3355 s |
| wideband | 9 | 3045 s |
| model (fit and two transients each) | 3 | 609 s |
| offset (5 transients each) | 3 | 562 s |
| floor (with 30 mismatch samples at ff_hot) | 33 | 554 s |
| step | 3 | 397 s |
| startup | 3 | 295 s |
| crest | 3 | 260 s |
| loop (AC) | 3 | 26 s |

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
