# dulrms true-RMS detector, datasheet

dulrms is a true-RMS detector for the baseband of a receiver on IHP SG13G2. It turns a 30 to 300 mV rms signal, referred to mid-rail and driven through a 1 kOhm source, into a DC voltage equal to its rms value. It is built from sg13_hv MOS only and runs from a 3.0 to 3.6 V supply over -40 to 85 C. Its output feeds the radio's gain control and signal-strength reading.

The input current is squared by a class AB MOS translinear squarer, which is biased by its own averaged output, so the loop settles on the square root of the mean square without a rectifier. Rest replicas take the squarer's DC term out, a grounded capacitor averages, and a 6:1 mirror drives the rms current into an output resistor matched to the input resistor. The detector reads the AC rms of its input, and a DC offset of the input against VCM up to ±50 mV leaves the reading unchanged.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
     \          ^      ^ DRV (AC)        ^ IBN, IBP       | rest replicas            |
      `-RY--> Y-+- OTA                mirrors <-----------+--------------------------+
          CY to VCM                      ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| IN | input | signal, referred to VCM, through a 1 kOhm source. It sees Rin (20 kOhm of rppd) into the conveyor node X, which the OTA holds at the input's own DC level, and 5 MOhm of rhigh into the OTA's reference |
| VCM | input | mid-rail common mode. It carries the 5 pF that holds the OTA's reference at AC, so it draws no DC current |
| IREF | input | 10 uA reference current sunk into the IP. It feeds the diode-connected nmos of the bias generator |
| OUT | output | DC output equal to the input rms. It is the root mirror's current into Rout (22 kOhm of rppd to VSS), so it must see no DC load |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VDD to VSS | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF, sunk into the IP | 9 | 10 | 11 | uA |
| VCM | | VDD/2 | | V |
| Input level | 30 | | 300 | mV rms |
| Source resistance, IN to the signal source | | 1 | | kOhm |
| Load on OUT | | 2 | | pF |

VCM must come from a source of its own at mid-rail. The benches drive it through 1 kOhm from VDD/2, and the power-up bench from a 100 kOhm divider on VDD. The input is a signal referred to VCM through the 1 kOhm source.

## Electrical characteristics

Every figure comes from ngspice with the kit's models. In every run the core (squarer and mirrors) is simulated from the capacitance extracted from its layout and the other blocks (conveyor, averager, root mirror, start-up) as schematics, which is marked "extracted core" below. Figures of the behavioural model are marked with the model run.

The corners are tt (3.3 V, 27 C, 10 uA), ss_cold (ss, 3.0 V, -40 C, wcs passives, 9 uA) and ff_hot (ff, 3.6 V, 85 C, bcs passives, 11 uA). Min and max are the lowest and highest of the three corners and typ is tt. Where the mismatch column gives a ± figure, it is three times the standard deviation of 30 samples at tt. Elsewhere it gives the range or bound of the samples that it names. The input is a 1 MHz sine through 1 kOhm unless the conditions say otherwise.

The runs are named as follows:

| Run | Command or source | Netlist |
|---|---|---|
| CI | `signoff run signoff/dulrms.toml`, in the CI run of commit cc8e92e recorded in the project overview (dulrms, section Results) | extracted core |
| overview | the figures recorded outside CI in the project overview (dulrms, section Results), each from one `signoff sim` run | extracted core |
| freq | `make freq` at commit 609e225, the convert bench at 30, 100 and 300 mV rms and 0.1, 0.3, 1, 2 and 5 MHz at every corner (record "Conversion against frequency") | extracted core |
| model | `make model-sweeps` at commit 609e225, the Verilog-A model fitted at each corner from block runs (record "Behavioural model") | model |

| Parameter | Conditions | Min | Typ | Max | Mismatch, 3 sigma | Unit | Run |
|---|---|---|---|---|---|---|---|
| Conversion error | 30 mV rms | -0.77 | -0.26 | +0.18 | | dB | CI, convert |
| Conversion error | 100 mV rms | -0.04 | +0.27 | +0.53 | +0.28 and -0.29 | dB | CI, convert, and gain_spread |
| Conversion error | 300 mV rms | +0.01 | +0.25 | +0.48 | | dB | CI, convert |
| Gain, output over input rms | 100 mV rms | | 1.032 | | ±3.25 % (30-sample mean 1.0311) | V/V | CI, gain_spread |
| Supply current | 100 mV rms | | 102 | | | uA | CI, convert |
| Supply current | 300 mV rms | | 169 | | | uA | CI, convert |
| Output ripple, peak to peak | 500 kHz, 100 mV rms | 3.4 | 3.4 | 4.7 | | % of output | CI, convert |
| Output with the input at VCM | 100 us after power-up | 0.00007 | 0.00009 | 0.0005 | 0.0006 at most (ff_hot, every sample) | mV | CI, floor and floor_mismatch |
| Settling within 1 dB | step from 30 to 300 mV rms | 17.5 | 18.5 | 20.4 | | us | CI, step |
| Settling within 1 dB | step from 300 to 30 mV rms | 51.6 | 54.8 | 57.4 | | us | CI, step |
| Overshoot, peak over settled output | step from 30 to 300 mV rms | 2.38 | 2.57 | 2.57 | | V/V | CI, step |
| Undershoot, lowest over settled output | step from 300 to 30 mV rms | -7.10 | -4.98 | -3.20 | | dB | CI, step |
| Power-up time to within 1 dB of the input rms | 30 mV rms, 10 us supply ramp, from the end of the ramp | 69.1 | 75.0 | 93.5 | | us | CI, startup |
| Conversion error 100 us after the supply ramp | 30 mV rms, 10 us ramp | -0.88 | -0.17 | +0.62 | | dB | CI, startup |
| Conversion error at a crest factor of 2.8 | 300 mV rms, seeded multitone | -0.08 | +0.34 | +0.61 | not run | dB | CI, crest |
| Shift with the input's DC off VCM | -10 and +10 mV, against the centred error | -0.001 | -0.001 and +0.001 | +0.001 | | dB | CI, offset |
| Shift with the input's DC off VCM | -50 and +50 mV, against the centred error | -0.004 | -0.003 and +0.003 | +0.004 | | dB | CI, offset |
| IREF pin voltage | at the bench's IREF for the corner | 0.72 | 0.79 | 0.87 | | V | operating point of the CI run's step deck |

The 3-sigma spread of the gain is 3.25 % of the mean, from a sigma/mean of 0.0108 (the gain_spread row allows 0.0133). The floor's 30 samples at ff_hot are from CI. No mismatch run of the crest-factor bench was made on the present circuit, so the table gives none.

The ripple is the peak-to-peak over the bench's last 20 us, so at 100 mV and 500 kHz it includes some settling drift and can only read high.

## Frequency band

The conversion holds within 1 dB at every corner and level from 300 kHz to 1 MHz, of the points run (0.1, 0.3, 1, 2 and 5 MHz, freq run). Below and above that it reads low:

| Frequency | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz | -1.48 to -0.93 | -0.77 to -0.42 | -2.44 to -1.59 |
| 300 kHz | -0.23 to +0.15 | +0.19 to +0.44 | -0.74 to -0.20 |
| 1 MHz | -0.26 to +0.27 | +0.18 to +0.53 | -0.77 to +0.01 |
| 2 MHz | -0.76 to +0.19 | -0.21 to +0.45 | -1.42 to -0.09 |
| 5 MHz | -2.41 to -0.95 | -1.73 to -0.41 | -3.67 to -1.59 |

Each cell gives the range over 30, 100 and 300 mV rms, in dB. At 100 kHz the rest gates carry half of the signal gates' swing through DRVL's low-pass and the rest replicas cancel part of the square, and above 2 MHz the conveyor's current transfer falls (design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz"). The ripple also grows at low frequency: 14 to 78 % at 100 kHz and up to 13.5 % at 300 kHz and 300 mV rms, so below 500 kHz the output needs more filtering than its 2 pF load gives if a 10 % ripple matters.

The error at 5 MHz less the error at 1 MHz misses its stretch goal of 0.5 dB at every level and corner in CI (-0.95 to -3.12 dB, extracted core). At 100 and 300 mV most of the loss is in the conveyor's current transfer.

![Conversion error against frequency](error_frequency.png)

![Output ripple against frequency](ripple_frequency.png)

The points in the two plots above and in the plot of error against level below are from the freq run (extracted core, 100 kHz to 5 MHz at 30, 100 and 300 mV rms at every corner). The lines are the model's sweeps (model run, 100 kHz to 20 MHz and 3 mV to 1 V rms). The model follows the transistors within 0.1 dB at 1 MHz and within 0.43 dB at 100 and 300 kHz (most at ff_hot and 30 mV, where it reads high), reads 0.08 to 0.52 dB low at 2 MHz, and 0.20 to 3.41 dB low at 5 MHz, so it is not used above 2 MHz. Below about 10 mV rms the clamp of the start-up cell holds the squarer's bias, and the output falls with the square of the input (model run).

![Conversion error against input level](error_level.png)

## Step response

After a step from 30 to 300 mV rms the output overshoots to 2.4 to 2.6 times its settled value (714 to 793 mV), 6 to 7 us after the step, and is within 1 dB of its final value 17.5 to 20.4 us after the step. After the step back to 30 mV it undershoots by 3.2 to 7.1 dB (lowest 13 to 19 mV, 36 to 37 us after the step) and is within 1 dB after 51 to 57 us. A gain loop that reads OUT must either wait some 20 us after a level change or tolerate a reading up to 8 dB high in that time.

| Corner | Settling up (us) | Settling down (us) | Overshoot | Undershoot (dB) |
|---|---|---|---|---|
| tt | 18.5 | 54.8 | 2.57 | -4.98 |
| ss_cold | 20.4 | 57.4 | 2.40 | -7.10 |
| ff_hot | 17.5 | 51.6 | 2.38 | -3.20 |

These figures and the plot below are from the CI run (step bench, extracted core, 20 ns step). The step bench switches the level at 100 and 160 us, at zero crossings of the 1 MHz sine.

![Step response](step.png)

## Power-up

With 30 mV rms present and a 10 us supply ramp, the output stays below 1 mV for some 50 to 65 us after the end of the ramp, then rises and settles. It is within 1 dB of the input rms from the times below, and the error 100 us after the ramp is:

| Corner | Within 1 dB after a 10 us ramp (us) | Error after a 2, 10 and 50 us ramp (dB) |
|---|---|---|
| tt | 75.0 | -0.02, -0.17, -0.46 |
| ss_cold | 93.5 | +0.89, +0.62, -0.14 |
| ff_hot | 69.1 | -0.83, -0.88, -0.84 |

The 10 us figures and the plot below are from the CI run (startup bench, extracted core, 10 ns step), and the 2 and 50 us figures from the same bench with `--at tramp=2u,50u` (signoff sim at commit 709aec8, extracted core, with the bench's earlier 5 ns step, which read the 10 us ramp 0.02 dB higher at tt and ff_hot). At ss_cold the output overshoots before it settles, so the figure 100 us after the ramp there is not a settled one, and with a 2 us ramp it reads within 0.11 dB of the row's edge.

![Power-up](powerup.png)

## Input DC offset

The OTA's reference follows the input pin's own DC level through 5 MOhm and 5 pF, so a DC offset of the input against VCM reaches neither the squarer's drive nor the reading. The shift against the centred figure at 100 mV rms is within 0.001 dB at ±10 mV and within 0.004 dB at ±50 mV over the three corners (CI, input_offset and input_offset_50 rows). With the input's DC 50 mV above or below VCM from the start, the power-up reads as centred: -0.26 and -0.27 dB at tt with a 10 us ramp, +0.63 dB at ss_cold and -0.84 and -0.85 dB at ff_hot with a 2 us ramp (scratch copy of the startup bench, schematic core). A change of the input's DC is taken up with the reference's 25 us time constant.

## Crest factor

At 300 mV rms with a crest factor of 2.8 (a seeded multitone) the error is +0.34, +0.61 and -0.08 dB at tt, ss_cold and ff_hot (CI, crest, extracted core). DRV swings from 1.60 to 3.23 V at tt, 1.39 to 2.79 V at ss_cold and 1.76 to 3.57 V at ff_hot at the peaks (CI, crest), so at ff_hot it comes within 30 mV of the rail, which leaves no margin for a higher crest factor at 300 mV rms. The model's sweep (model run, an in-phase multitone clipped to each crest factor and a 1 MHz square wave) holds 1 dB up to a crest factor of 5 at 100 mV rms, and at 300 mV rms up to about 3.5 at tt, 4.8 at ss_cold and 2.9 at ff_hot. The crest bench's wave is a behavioural source of time modulo its 10 us period, the same points as the PWL source of earlier runs, which read +0.34, +0.61 and -0.08 dB too.

![Conversion error against crest factor](error_crest.png)

## Mismatch

The CI run's gain_spread row reads a sigma/mean of 0.0108 over 30 mismatch samples at 100 mV rms and tt (extracted core), with gains from 1.0072 to 1.0512 about a mean of 1.0311. The histogram below is of those 30 samples.

![Gain over 30 mismatch samples](gain_histogram.png)

## Reference and common-mode inputs

IREF feeds a diode-connected nmos (10/2 um) in the conveyor's bias generator, which sets the OTA's tail, the cascode bias lines and the start-up trickle. The pin therefore sits one gate-source voltage above VSS, 0.79 V at tt, 0.87 V at ss_cold with 9 uA and 0.72 V at ff_hot with 11 uA (the operating point of the CI run's step deck at commit e3bbbd3, solved once more on its own, extracted core). The IREF source must deliver its current into the pin at these voltages. The bias currents follow IREF, and the benches hold it at 10 uA ±10 % across the corners.

VCM holds the OTA's reference at AC through 5 pF, so its source carries no DC current, only the charge of that capacitor while the input's DC moves. The input is measured against VCM, and its DC may sit within ±50 mV of VCM, as above.

## Layout

The squarer and the mirrors are drawn as one common-centroid core, 544 by 233 um, by layout/core.py from the kit's PCells. It has no DRC error in the kit's deck and matches its schematic in LVS (CI, signoff/core.toml), and every conversion figure above simulates it from its extracted capacitance. The conveyor, the averager, the root mirror and the start-up cell are simulated as schematics.

![The drawn core](core_layout.png)

## Behavioural model

model/dulrms.va models the detector with the same six ports, for a receiver's simulation. It is written as the loop's equations (conveyor with its finite loop gain against frequency and bias, squarer law and range, DRV's swing, rest gates, DC term, feedback ratio, averager, root mirror and output filter, output constant, start-up trickle and clamp, supply), and its parameters are fitted from block runs at the corner by the model bench. model/dulrms_tt.spice, dulrms_ss_cold.spice and dulrms_ff_hot.spice hold the fitted cards, and the record "Behavioural model" gives the equations, the fit and its sweeps.

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | +0.274 dB | +0.263 dB | -0.01 dB |
| ss_cold | +0.534 dB | +0.562 dB | +0.03 dB |
| ff_hot | -0.042 dB | -0.054 dB | -0.01 dB |

Conversion error at 100 mV rms and 1 MHz (CI, model bench, which runs the transistors and the fitted model in the same bench). The specification allows 0.3 dB. The model carries the OTA's reference on the input's DC, so it reads an input DC offset as the transistors do. In its long sweeps (model run, record "Behavioural model") it follows the transistors within 0.1 dB at 1 MHz and within 0.43 dB at 100 and 300 kHz, overshoots 1.7 to 2.0 times after the step from 30 to 300 mV rms against 2.4 to 2.6, and settles 5 to 7 us sooner. Its shift with ±50 mV of input DC is under 1e-8 dB, against under 0.004 dB for the transistors (offset bench run once on the fitted cards). It is not used above 2 MHz.

## Plots

The plots in this note are made by doc/plots.py (`make plots`) from the runs under build/: the freq run, the model run, and the step, startup, crest and gain_spread run folders of the CI run, copied to build/datasheet/. All of them are of the present circuit.
