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

The corners are tt (3.3 V, 27 C, 10 uA), ss_cold (ss, 3.0 V, -40 C, wcs passives, 9 uA) and ff_hot (ff, 3.6 V, 85 C, bcs passives, 11 uA). Min and max are the lowest and highest of the three corners and typ is tt. Where the mismatch column gives a ± figure, it is three times the standard deviation of 30 samples at tt. Elsewhere it gives the range of 30 samples at the corners that it names. The input is a 1 MHz sine through 1 kOhm unless the conditions say otherwise.

The runs are named as follows:

| Run | Command or source | Netlist |
|---|---|---|
| CI | `signoff run signoff/dulrms.toml`, in the CI run of commit 312a1a7 recorded in the project overview (dulrms, section Results) | extracted core |
| mismatch | `make mismatch-rows` at commit c5e08be, the startup, crest and crest_high benches on 30 mismatch samples at every corner (record "Rows over mismatch"), same circuit | extracted core |
| freq | the commands of `make freq` at commit c5e08be, the convert bench at 30, 100 and 300 mV rms and 0.1, 0.3, 1, 2 and 5 MHz at every corner (record "Conversion against frequency"), same circuit | extracted core |
| model | `make model-sweeps` at commit fa5db35, the Verilog-A model fitted at each corner from block runs (record "Behavioural model") | model |

| Parameter | Conditions | Min | Typ | Max | Mismatch | Unit | Run |
|---|---|---|---|---|---|---|---|
| Conversion error | 30 mV rms | -0.61 | -0.21 | +0.13 | -0.84 to -0.22 at ff_hot, -0.23 to +0.54 at ss_cold (150 to 160 us after power-up) | dB | CI, convert and conversion_30m_mismatch |
| Conversion error | 100 mV rms | -0.00 | +0.27 | +0.56 | +0.26 and -0.27 (3 sigma, tt) | dB | CI, convert, and gain_spread |
| Conversion error | 300 mV rms | +0.07 | +0.26 | +0.48 | | dB | CI, convert |
| Gain, output over input rms | 100 mV rms | | 1.032 | | ±3.08 % (30-sample mean 1.0313) | V/V | CI, gain_spread |
| Supply current | 100 mV rms | | 120 | | | uA | CI, convert |
| Supply current | 300 mV rms | | 188 | | | uA | CI, convert |
| Output ripple, peak to peak | 500 kHz, 100 mV rms | 3.0 | 3.4 | 3.7 | | % of output | CI, convert |
| Output with the input at VCM | 100 us after power-up | 0.00007 | 0.00009 | 0.0005 | 0.0006 at most (ff_hot, every sample) | mV | CI, floor and floor_mismatch |
| Settling within 1 dB | step from 30 to 300 mV rms | 14.4 | 15.3 | 16.4 | | us | CI, step |
| Settling within 1 dB | step from 300 to 30 mV rms | 47.3 | 50.9 | 53.3 | | us | CI, step |
| Overshoot, peak over settled output | step from 30 to 300 mV rms | 2.32 | 2.51 | 2.51 | | V/V | CI, step |
| Undershoot, lowest over settled output | step from 300 to 30 mV rms | -4.17 | -2.78 | -1.72 | | dB | CI, step |
| Power-up time to within 1 dB of the input rms | 30 mV rms, 10 us supply ramp, from the end of the ramp | 58.4 | 77.8 | 89.9 | 57 to 97 over the three corners | us | CI, startup; mismatch |
| Conversion error 100 us after the supply ramp | 30 mV rms, 10 us ramp | -0.54 | -0.19 | +0.34 | -0.89 to -0.17 at ff_hot, -0.14 to +0.96 at ss_cold | dB | CI, startup and startup_mismatch |
| Conversion error at a crest factor of 2.8 | 300 mV rms, seeded multitone | +0.19 | +0.42 | +0.58 | -0.07 to +0.68 over the three corners | dB | CI, crest; mismatch |
| Conversion error at a crest factor of 3.2, settled | 300 mV rms, seeded multitone, 270 to 290 us after power-up | -0.82 | -0.30 | +0.00 | -0.98 to +0.17 over the three corners | dB | mismatch, crest_high |
| Shift with the input's DC off VCM | -10 and +10 mV, against the centred error | -0.001 | +0.001 and -0.001 | +0.001 | | dB | CI, offset |
| Shift with the input's DC off VCM | -50 and +50 mV, against the centred error | -0.004 | +0.004 and -0.004 | +0.004 | | dB | CI, offset |
| IREF pin voltage | at the bench's IREF for the corner | 0.72 | 0.79 | 0.87 | | V | operating point of the CI run's step deck at commit e3bbbd3 |

The 3-sigma spread of the gain is 3.08 % of the mean, from a sigma/mean of 0.0103 (the gain_spread row allows 0.0133). The floor's 30 samples at ff_hot and the start-up's and settled 30 mV conversion's 30 samples at ss_cold and ff_hot are from CI, and the record "Rows over mismatch" gives the same benches and the crest benches over 30 samples at every corner. The start-up reading 100 us after a 2 us supply ramp at ss_cold reaches +1.24 dB in 3 of 30 samples (mismatch run), because the output is still on the tail of its start-up overshoot there.

The ripple is the peak-to-peak over the bench's last 20 us, so at 100 mV and 500 kHz it includes some settling drift and can only read high.

## Frequency band

The conversion holds within 1 dB at every corner and level at 300 kHz and 1 MHz, of the points run (0.1, 0.3, 1, 2 and 5 MHz, freq run). Below and above that it reads low:

| Frequency | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz | -1.30 to -0.70 | -0.66 to -0.27 | -2.20 to -1.19 |
| 300 kHz | -0.21 to +0.14 | +0.16 to +0.46 | -0.65 to -0.14 |
| 1 MHz | -0.21 to +0.27 | +0.13 to +0.56 | -0.61 to +0.07 |
| 2 MHz | -0.61 to +0.22 | -0.24 to +0.46 | -1.04 to +0.03 |
| 5 MHz | -1.70 to -0.45 | -1.19 to -0.14 | -2.28 to -0.79 |

Each cell gives the range over 30, 100 and 300 mV rms, in dB. At 100 kHz the rest gates carry half of the signal gates' swing through DRVL's low-pass and the rest replicas cancel part of the square, and above 2 MHz the conveyor's current transfer falls (design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz"). The ripple also grows at low frequency: 13 to 60 % at 100 kHz and up to 11.3 % at 300 kHz and 300 mV rms, so below 500 kHz the output needs more filtering than its 2 pF load gives if a 10 % ripple matters.

The error at 5 MHz less the error at 1 MHz misses its stretch goal of 0.5 dB at every level and corner in CI (-0.70 to -1.72 dB, extracted core, wideband bench at 25 points a period at 5 MHz). At 100 and 300 mV most of the loss is in the conveyor's current transfer.

![Conversion error against frequency](error_frequency.png)

![Output ripple against frequency](ripple_frequency.png)

The points in the two plots above and in the plot of error against level below are from the freq run (extracted core, 100 kHz to 5 MHz at 30, 100 and 300 mV rms at every corner). The lines are the model's sweeps (model run, 100 kHz to 20 MHz and 3 mV to 1 V rms), and the record "Behavioural model" compares them with the transistors point by point. The model is not used above 2 MHz. Below about 10 mV rms the clamp of the start-up cell holds the squarer's bias, and the output falls with the square of the input (model run).

![Conversion error against input level](error_level.png)

## Step response

After a step from 30 to 300 mV rms the output overshoots to 2.3 to 2.5 times its settled value, some 6 us after the step, and is within 1 dB of its final value 14.4 to 16.4 us after the step. After the step back to 30 mV it undershoots by 1.7 to 4.2 dB and is within 1 dB after 47 to 53 us. A gain loop that reads OUT must either wait some 17 us after a level change or tolerate a reading up to 8 dB high in that time.

| Corner | Settling up (us) | Settling down (us) | Overshoot | Undershoot (dB) |
|---|---|---|---|---|
| tt | 15.3 | 50.9 | 2.51 | -2.78 |
| ss_cold | 16.4 | 53.3 | 2.32 | -4.17 |
| ff_hot | 14.4 | 47.3 | 2.38 | -1.72 |

These figures and the plot below are from the CI run (step bench, extracted core, 20 ns step). The step bench switches the level at 100 and 160 us, at zero crossings of the 1 MHz sine. Against the circuit before the matched gate restores and the tail that follows temperature, both settling times are some 3 to 4 us shorter and the undershoot is about half in dB, while the overshoot stays above our goal of 3 dB.

![Step response](step.png)

## Power-up

With 30 mV rms present and a 10 us supply ramp, the output stays below 1 mV for some 45 to 65 us after the end of the ramp, while the averager's gate charges from the clamp's state across its weak-inversion range, then rises, overshoots and settles. It is within 1 dB of the input rms from the times below, and the error 100 us after the ramp is:

| Corner | Within 1 dB after a 10 us ramp (us) | Error after a 10 us ramp (dB) | Over 30 mismatch samples (dB) | Error after a 2, 10 and 50 us ramp, schematic core (dB) |
|---|---|---|---|---|
| tt | 77.8 | -0.19 | -0.59 to +0.29 | -0.10, -0.18, -0.12 |
| ss_cold | 89.9 | +0.34 | -0.14 to +0.96 | +0.52, +0.29, +0.15 |
| ff_hot | 58.4 | -0.54 | -0.89 to -0.17 | -0.51, -0.51, -0.44 |

The 10 us figures and the plot below are from the CI run (startup bench, extracted core, 20 ns step), the mismatch column from CI at ss_cold and ff_hot and from the mismatch run at tt, and the 2, 10 and 50 us column from `signoff sim` with `--at tramp=2u,10u,50u` on the schematic core, before the bench read its settled level and at its earlier 10 ns step. At ss_cold the output 100 us after the ramp is still on the tail of its overshoot. With a 2 us ramp there it reads +0.08 to +1.24 dB over 30 mismatch samples, 3 of them more than 1 dB high (mismatch run), and with 2 us ramps the reading is not guaranteed within 1 dB over mismatch at ss_cold.

![Power-up](powerup.png)

## Input DC offset

The OTA's reference follows the input pin's own DC level through 5 MOhm and 5 pF, so a DC offset of the input against VCM reaches neither the squarer's drive nor the reading. The shift against the centred figure at 100 mV rms is within 0.001 dB at ±10 mV and within 0.004 dB at ±50 mV over the three corners (CI, input_offset and input_offset_50 rows). With the input's DC 50 mV above or below VCM from the start, the power-up reads as centred: -0.26 and -0.27 dB at tt with a 10 us ramp, +0.63 dB at ss_cold and -0.84 and -0.85 dB at ff_hot with a 2 us ramp (scratch copy of the startup bench, schematic core, on the circuit before the matched gate restores; not run again since). A change of the input's DC is taken up with the reference's 25 us time constant.

## Crest factor

At 300 mV rms with a crest factor of 2.8 (a seeded multitone) the error is +0.42, +0.58 and +0.19 dB at tt, ss_cold and ff_hot (CI, crest, extracted core), and -0.07 to +0.68 dB over 30 mismatch samples at every corner (mismatch run). DRV swings from 1.39 to 3.05 V at tt, 1.20 to 2.57 V at ss_cold and 1.56 to 3.49 V at ff_hot at the peaks (CI, crest), and up to 3.57 V at ff_hot in the worst sample, so it comes within 32 mV of the rail there and leaves no margin for a higher crest factor at 300 mV rms.

A crest factor of 3.2 lies beyond the square-law range of 3.0 times the rms current. From a 10 us supply ramp its reading 80 to 100 us after the ramp is within 0.08 to 0.15 dB of its settled value 270 to 290 us after the ramp, and within 0.48 dB over 30 mismatch samples. Settled, it reads -0.30, +0.00 and -0.82 dB at tt, ss_cold and ff_hot, and DRV's peaks come within 10 to 30 mV of a rail at every corner (mismatch run, crest_high bench). The model's sweep (model run, an in-phase multitone clipped to each crest factor and a 1 MHz square wave) gives the reading against the crest factor at 100 and 300 mV rms. The crest bench's wave is a behavioural source of time modulo its 10 us period.

![Conversion error against crest factor](error_crest.png)

## Mismatch

The CI run's gain_spread row reads a sigma/mean of 0.0103 over 30 mismatch samples at 100 mV rms and tt (extracted core), with gains from 1.0107 to 1.0508 about a mean of 1.0313. The histogram below is of those 30 samples.

The rows that move most with mismatch, over 30 samples at every corner (CI at ss_cold and ff_hot for the start-up, mismatch run elsewhere, extracted core):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Error 100 us after a 10 us supply ramp, 30 mV rms | -0.59 to +0.29 dB | -0.14 to +0.96 dB | -0.89 to -0.17 dB |
| Error 150 to 160 us after the ramp, 30 mV rms | -0.50 to +0.20 dB | -0.23 to +0.54 dB | -0.84 to -0.22 dB |
| Error at 300 mV rms, crest factor 2.8 | +0.31 to +0.49 dB | +0.46 to +0.68 dB | -0.07 to +0.28 dB |
| Error at 300 mV rms, crest factor 3.2, settled | -0.43 to -0.19 dB | -0.11 to +0.17 dB | -0.98 to -0.72 dB |

![Gain over 30 mismatch samples](gain_histogram.png)

## Reference and common-mode inputs

IREF feeds a diode-connected nmos (10/2 um) in the conveyor's bias generator, which sets the cascode bias lines, the start-up trickle and the 2.5 uA branch of the cell that gives the OTA's tail. That tail follows absolute temperature (59, 46 and 73 uA at tt, ss_cold and ff_hot) and depends on IREF with a sensitivity near 0.45. The pin therefore sits one gate-source voltage above VSS, 0.79 V at tt, 0.87 V at ss_cold with 9 uA and 0.72 V at ff_hot with 11 uA (the operating point of the CI run's step deck at commit e3bbbd3, solved once more on its own, extracted core). The IREF source must deliver its current into the pin at these voltages. The other bias currents follow IREF, and the benches hold it at 10 uA ±10 % across the corners.

VCM holds the OTA's reference at AC through 5 pF, so its source carries no DC current, only the charge of that capacitor while the input's DC moves. The input is measured against VCM, and its DC may sit within ±50 mV of VCM, as above.

## Layout

The squarer and the mirrors are drawn as one common-centroid core, 514.7 by 279.1 um, by layout/core.py from the kit's PCells. It has no DRC error in the kit's deck and matches its schematic in LVS (CI, signoff/core.toml), and every conversion figure above simulates it from its extracted capacitance. The conveyor, the averager, the root mirror and the start-up cell are simulated as schematics.

![The drawn core](core_layout.png)

## Behavioural model

model/dulrms.va models the detector with the same six ports and an optional seventh, DRV, that brings out the conveyor's drive, for a receiver's simulation. It is written as the loop's equations (conveyor with its finite loop gain against frequency and bias, OTA steered against X less Y so that DRV rests at OA + a0 (X - Y) with its swing bounded at both ends, the pair's rectification beyond the square-law range and its imbalance after a change of Ib, rest gates, DC term, feedback ratio, averager, root mirror and output filter, output constant, start-up trickle and clamp, supply), and its parameters are fitted from block runs at the corner by the model bench. model/dulrms_tt.spice, dulrms_ss_cold.spice and dulrms_ff_hot.spice hold the fitted cards, and the record "Behavioural model" gives the equations, the fit and its sweeps.

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | +0.274 dB | +0.272 dB | -0.003 dB |
| ss_cold | +0.565 dB | +0.544 dB | -0.021 dB |
| ff_hot | -0.005 dB | +0.002 dB | +0.007 dB |

Conversion error at 100 mV rms and 1 MHz (CI, model bench, which runs the transistors and the fitted model in the same bench). The specification allows 0.3 dB. The model carries the OTA's reference on the input's DC, so it reads an input DC offset as the transistors do. On the crest factor of 3.2 from a supply ramp it reads within 0.2 dB of the transistors at tt and ss_cold and 0.4 dB low at ff_hot 80 to 100 us after the ramp, and after the step from 30 to 300 mV rms it overshoots 1.5 to 1.8 times against 2.3 to 2.5 (record "Behavioural model"). It is not used above 2 MHz.

## Plots

The plots in this note are made by doc/plots.py (`make plots`) from the runs under build/: the freq run, the model run, and the step, startup, crest and gain_spread run folders of the CI run of commit 312a1a7, copied to build/datasheet/. All of them are of the present circuit.
