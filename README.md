# dulrms

dulrms is a true-RMS detector IP for the baseband of a receiver on IHP SG13G2. It turns a 30 to 300 mV rms signal, referred to mid-rail and driven through a 1 kOhm source, into a DC voltage equal to its rms value. It is built from sg13_hv MOS for a 3.0 to 3.6 V supply over -40 to 85 C, and it feeds the radio's gain control and signal-strength reading.

A class AB MOS translinear squarer is biased by its own averaged output. The loop therefore settles on the square root of the mean square, with no rectifier. A mirror cancels the squarer's DC term, a grounded cmim capacitor averages, and a 6:1 mirror drives the rms current into an output resistor matched to the input resistor.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
                ^      ^ DRV (AC)        ^ IBN, IBP       | ICAN (lagged)            |
       VCM -> conveyor OTA          mirrors <--------------+--------------------------+
                                         ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

| Block | File | Contents |
|---|---|---|
| conveyor | ip/conveyor.spice | class AB CCII with the 20 kOhm rppd input resistor, the OTA driving DRV, and the bias generator fed by IREF |
| squarer | ip/squarer.spice | signal pair on the rails, reference diodes, 1 pF couplings from DRV, R-C-R gate restore, replicas into SUM |
| mirrors | ip/mirrors.spice | cascoded feedback mirror (Ib = 9/2 Iav) and lagged cancellation mirror (9 Iav) |
| averager | ip/averager.spice | nmos diode with 20 pF of cmim on its gate |
| rootmirror | ip/rootmirror.spice | 6:1 pmos mirror into Rout of 21 rppd units |
| startup | ip/startup.spice | trickle of about 1.3 nA into the mirrors' input, and a clamp that holds Ib near 70 nA while the loop is at rest |
| dulrms | ip/dulrms.spice | top level, wiring only |

| Port | Use |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| IN | input, referred to VCM, through the 1 kOhm source |
| VCM | mid-rail common mode |
| IREF | 10 uA reference current sunk into the IP |
| OUT | DC output, equal to the input rms, into 2 pF |

## Results

Every figure below comes from ngspice on the transistor-level schematics (no layout is drawn yet), with 1 MHz sines through 1 kOhm, at the typical corner (tt, 3.3 V, 27 C), as printed by `signoff sim signoff/dulrms.toml BENCH --corner tt` on the netlist ip/dulrms.spice.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Conversion error at 30 mV rms | +0.43 dB | within 1 dB | convert, vrms=0.03 |
| Conversion error at 100 mV rms | +0.21 dB | within 0.5 dB | convert, vrms=0.1 |
| Conversion error at 300 mV rms | +0.05 dB | within 1 dB | convert, vrms=0.3 |
| Supply current at 300 mV rms | 158 uA | at most 240 uA | convert, vrms=0.3 |
| Ripple at 500 kHz, 100 mV rms | 6.6 % | at most 10 % | convert, freq=5e5 |
| Output with the input at VCM | 0.0002 mV | at most 3 mV | floor |
| Settling, 30 to 300 mV rms | 16 us | at most 25 us | step |
| Settling, 300 to 30 mV rms | 74 us | goal 100 us | step |
| Phase margin, 30 and 300 mV bias | 78 and 59 deg | at least 45 deg | loop |
| Error 100 us after the supply ramp, 30 mV rms | +0.37 dB | within 1 dB | startup |
| Gain spread, sigma/mean of 30 samples | 0.038 | at most 0.0133 | convert, mismatch, missed |

The corners and the open items are in signoff/pending, which CI prints. The gain spread is missed because the matched devices are still far smaller than the mismatch budget asks.

## Use

The project needs the ihp-sg13g2 PDK under $PDK_ROOT, ngspice, Python 3 with numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.

    make sim BENCH=convert CORNER=tt VRMS=0.1    # one conversion at typical
    make test                                    # the measurement scripts' tests

`make signoff` runs every configuration in signoff/, and .ci/run does what CI does: it installs the Python packages, runs `make test`, runs `signoff run` on each configuration and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the six blocks and the top level, hand-written SPICE |
| tb/ | ngspice testbenches, and tb/post/ the Python measurement scripts |
| tests/ | pytest tests of the scripts, with generated cases in tests/cases/ |
| signoff/ | the configuration, the locked limits copied from the shared lock, and the pending list |
| doc/ | error budget, design review, and design failures in doc/failures/ |
