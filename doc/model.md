# Behavioural model

model/dulrms.va is a Verilog-A model of the detector with the ports of the top level (VDD, VSS, IN, VCM, IREF, OUT), so it can stand in for the transistors in a receiver's simulation. A seventh terminal, DRV, brings out the conveyor's drive so that a bench can read it. It may be left unconnected, and the fitted cards tie it to a node of their subcircuit, so `v(xdut.drv)` reads it as it reads the transistors' DRV. The model is written as the loop's equations and uses continuous-time constructs only, since OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results for them. `make model` compiles it to build/model/dulrms.osdi, which is never committed.

## Equations

With the input current i into X, the signal gates' swing u against the one that cuts a side off, the law factor a(Ib) and the gates' bias Ibg:

| Block | Model |
|---|---|
| conveyor | Rin from IN to X. Y follows IN through ry and VCM through cy, so the input's DC does not reach the OTA |
| OTA | The tail (itail, in proportion to IREF) is steered by s = tanh(gota (X - Y - (DRV - OA) / a0) / itail), from the n side, which sinks from DRV, to the mirror, which sources into it. DRV's own conductance thus acts as an input offset, and DRV rests at OA + a0 (X - Y), with OA at VDD less ddrv. The mirror's share falls as tanh((VDD - DRV) / dhigh) near VDD. The n side's share falls as tanh((DRV - Y + dlow) / wlow) near its tail node, and the mirror then takes it over |
| DRV's load | the coupled gate load cdrv, a series branch cz and rz, and the tees' loss gtee, which reaches DRV only above the restore's corner |
| pair | The couplings pass no DC, so the gates swing by vg, DRV less what the restore (taugate) has followed. i = 4 Ibg u inside the square-law range abs(u) <= 1/a, with u = g vg / (4 Ibg) and g = gpair (Ibg/ibref)^pexp. Beyond the range the side that would cut off stays at its least current, so the pair rectifies a wave whose peaks leave the range. cff carries vg straight into X and is not squared |
| imbalance | After a change of Ib the pair puts kimb (Ibg - IbgL) into X, where IbgL is Ibg through one more restore. Any DC that the pair draws from X flows in Rin, and in the source too until Y follows, so it moves DRV by a0 (X - Y) |
| squarer | Isum = 2 Ibg (1 + a u^2) inside the range. The rest gates see hrest of vg at once and the rest through DRVL's low-pass (taurest) and their own restore, and their sum is subtracted, so Isq = Isum(u) - Isum(u_rest) + 2 dcterm Ib |
| gate restore | Ibg follows Ib = nfb Ifb through one pole, taugate, since the gates follow the reference diodes through their tees |
| averager | cav on a diode of EKV form (avis, avvt, avn) that carries Iav; its outputs are mf Iav to the feedback mirror and mo Iav to the root mirror |
| feedback and start-up | Ifb = mf Iav + itrickle + Iclamp. The clamp holds Ifb at ipd while the loop is at rest and follows through tauclamp |
| root mirror | cr on a p diode of EKV form (rtis, rtvt, rtn); OUT carries kroot times its current into rout |
| supply | the pair's and the output's currents, plus kref times IREF and kib times Ib |

In steady state with a sine of rms current irms these give Iav = irms sqrt(a (1 - h^2) / (8 nfb mf)) with h the rest gates' share at the input's frequency, and Vout = kroot mo rout Iav.

## Fit

tb/model/fit.py is the model bench of signoff/dulrms.toml (a command bench with the blocks in `cell`). At the corner that signoff gives it, it simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and with the core extracted:

- tb/model/blocks.sp (DC and AC, the schematic squarer and mirrors, whose DC equals the drawn core's since the extraction adds capacitance only): Rin, the OTA's short-circuit gm, nfb, mf, mo and kroot against a swept test current, the averager and root mirror diodes and their node capacitance at 100 kHz, Rout, the trickle and the clamp current, and the supply currents. Two DC sweeps of conveyor copies give DRV's level and swing:
  - X swept 200 mV either side of Y with DRV free. A line through the 2 mV either side of zero gives a0 and DRV's level at X = Y, which sets ddrv.
  - DRV held and swept from VSS to VDD, with X 0.3 V above and below Y. Both copies carry the whole tail at DRV's rest level, which gives itail. A third copy with X at Y gives the mirror's roll-off near VDD (dhigh), since at the peaks of DRV's swing the OTA delivers little and the mirror carries some half of the tail. The copy with X below Y gives the n side's roll-off (dlow and wlow). Each share is read through the model's own steering and fitted with a tanh to within 0.12 of the tail.
- tb/model/law.sp (conveyor, extracted core and averager at the three biases of 30, 100 and 300 mV rms, loop cut at IAVF): the DC term at rest, the OTA's gain and the pair's transconductance against frequency (the DRV load, gpair, pexp, cff), the rest gates' swing against the signal gates' (hrest, taurest), the gates' lag behind the reference diodes (taugate), and the law factor at 1 MHz from a 40 us transient with a 10 ns step. In the same transient the extracted core alone, with X held at VCM and DRV at its rest level, takes a step of Ifb from its 30 mV value to its 300 mV value. The charge of In - Ip over the 30 us after the step, against the step of Ib times taugate, gives kimb.

The load fitted above 100 kHz holds a conductance, which is gota / a0 and the tees' loss, so gtee is that conductance less gota / a0. The fit then runs tb/convert.sp at 100 mV rms once on the transistors and once on the fitted model, and prints agreement_db (model less transistors), error_db (the model's own conversion error) and every fitted parameter. It exits non-zero when any simulation fails or any fit misses its data. The fitted cards for the three corners are in model/dulrms_tt.spice, dulrms_ss_cold.spice and dulrms_ff_hot.spice, generated by the fit. A bench uses one as

    .control
    pre_osdi build/model/dulrms.osdi
    .endc
    .include model/dulrms_tt.spice
    XDUT vdd 0 in vcm iref out dulrms

Some values are typed rather than fitted:

- The OTA's reference network, ry and cy, keeps the netlist's design values (5 MOhm and 5 pF), since it sets only how fast an input DC is taken out.
- The clamp loop's time constant is 4 us, for its 40 kHz crossover in the loop bench.
- The tail follows IREF in proportion. The ΔVgs cell follows IREF with a sensitivity near 0.45, which matters only while IREF ramps with the supply.
- A leak of 1 nS from DRV to OA keeps DRV defined while the tail is off. It is taken against VDD, so a supply ramp starts DRV at -ddrv, below VSS, while VDD is under ddrv. A DRV started at VSS fell against VDD during the ramp, kicked the gates and started the loop some 5 us later than the transistors in a scratch run of the crest_high bench.

The values that set DRV's level and swing, from the fit run below:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a0 | 39.0 | 40.5 | 37.5 |
| ddrv | 1.063 V | 1.096 V | 1.033 V |
| itail | 59.5 uA | 46.4 uA | 74.3 uA |
| dhigh | 135 mV | 105 mV | 167 mV |
| DRV's floor, Y less dlow | 0.528 V | 0.337 V | 0.719 V |
| wlow | 90 mV | 72 mV | 110 mV |
| gtee | 4.25 uS | 4.24 uS | 4.18 uS |
| kimb | -0.064 | -0.071 | -0.064 |
| taugate | 7.50 us | 8.74 us | 6.38 us |

kimb is negative because the n gate restores more slowly after a large step of Ib, so the difference flows into X and raises DRV. The core alone puts 2.5 % of the step into X at its peak (tt).

## Agreement

The model bench on the circuit of commit c5e08be with the model of commit fa5db35 (`signoff sim signoff/dulrms.toml model --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/fit`, extracted core, no mismatch, the convert bench's 10 ns step) reads at 100 mV rms and 1 MHz:

| Corner | Transistors | Model | agreement_db | Supply current, transistors and model |
|---|---|---|---|---|
| tt | +0.274 dB | +0.272 dB | -0.003 | 120.1 and 119.4 uA |
| ss_cold | +0.565 dB | +0.544 dB | -0.021 | 102.3 and 101.7 uA |
| ff_hot | -0.005 dB | +0.002 dB | +0.007 | 139.5 and 138.8 uA |

The model bench of `make model-sweeps` (run by hand with -j 2 into build/sweeps/fit) gave the same figures, and its cards, which `make model-cards` copied into model/, equal these fits line for line. At tt and -40, 0 and 85 C (build/sweeps/fit_temp) the agreement is +0.019, +0.009 and -0.036 dB, with the transistors at +0.469, +0.348 and +0.136 dB. The OTA's gain is fitted against its own input, X less its reference Y, since Y carries part of the source's AC below a few hundred kHz.

## DRV's level and swing against the transistors

We ran the crest, crest_high and step benches on the transistors and on the fitted model at the three corners. The transistor runs are on the circuit of commit c5e08be with the extracted core and no mismatch:

- crest and step: `signoff sim signoff/dulrms.toml step crest --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/tr_step_crest`
- crest_high: `signoff sim tb/sweeps/mismatch.toml crest_high --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/tr_crest_high`
- the step to 1 V: `signoff sim signoff/dulrms.toml step --at high=1 --corner tt,ss_cold,ff_hot -j 1 --samples 0 --out build/tr_overload`

The model runs are those of tb/sweeps/model.py in `make model-sweeps`, which runs the same decks with the fitted card in place of the transistors. Each cell reads transistors / model.

### Crest factor 2.8, seeded multitone at 300 mV rms (crest bench)

| Corner | Error (dB) | DRV's lowest (V) | DRV's highest (V) | VDD |
|---|---|---|---|---|
| tt | +0.42 / +0.32 | 1.387 / 1.372 | 3.051 / 3.014 | 3.3 V |
| ss_cold | +0.58 / +0.57 | 1.200 / 1.200 | 2.574 / 2.559 | 3.0 V |
| ff_hot | +0.19 / -0.01 | 1.559 / 1.506 | 3.489 / 3.449 | 3.6 V |

### Crest factor 3.2 from a supply ramp (crest_high bench)

| Corner | 80 to 100 us after the ramp (dB) | 270 to 290 us (dB) | Shift (dB) | DRV's least room to a rail |
|---|---|---|---|---|
| tt | -0.45 / -0.43 | -0.30 / -0.39 | -0.15 / -0.04 | 16 / 17 mV |
| ss_cold | -0.12 / +0.04 | +0.00 / +0.03 | -0.12 / +0.01 | 10 / 72 mV |
| ff_hot | -0.91 / -1.28 | -0.82 / -0.94 | -0.08 / -0.35 | 24 / 9 mV |

The model before this revision, with the fitted values that carry over and its typed limits, read +0.19, +0.48 and -0.18 dB over 80 to 100 us and had no shift (scratch run of its equations with this fit's values), so it stood 0.6 to 0.7 dB above the transistors.

### Steps of level at 1 MHz (step bench)

| Corner | Settling, 30 to 300 mV (us) | Settling, 300 to 30 mV (us) | Overshoot | Undershoot (dB) |
|---|---|---|---|---|
| tt | 15.3 / 12.0 | 50.9 / 43.7 | 2.51 / 1.67 | -2.78 / -1.46 |
| ss_cold | 16.4 / 12.4 | 53.3 / 48.9 | 2.32 / 1.80 | -4.17 / -2.13 |
| ff_hot | 14.4 / 11.5 | 47.3 / 23.1 | 2.38 / 1.54 | -1.72 / -0.85 |

| Corner | Settled at 1 V rms | Highest output after the step to 1 V |
|---|---|---|
| tt | -2.25 / +0.01 dB | 1.096 / 1.990 V |
| ss_cold | -3.99 / +0.31 dB | 0.928 / 2.323 V |
| ff_hot | -2.04 / -0.44 dB | 1.189 / 1.656 V |

### What agrees and what does not

- At the crest factor of 2.8 the model reads within 0.01 dB of the transistors at ss_cold, 0.10 dB at tt and 0.20 dB at ff_hot, low each time. DRV's peaks come within 15 to 40 mV of the transistors' and its troughs within 0 to 53 mV.
- At the crest factor of 3.2 and tt the model follows the transistors. DRV's level rises 0.35 V above its rest after the ramp, against 0.54 V, and both fall back to 0.27 V above it by 260 to 280 us. DRV's peaks come within 17 mV of VDD against 16 mV, and the early reading is within 0.02 dB. Once settled the model reads 0.09 dB lower.
- At ss_cold the model keeps DRV 72 mV from VDD where the transistors come within 10 mV, and it misses the early dip of 0.12 dB. In a scratch copy of the crest_high bench with X and Y saved, the transistors' X rises up to 0.54 V above Y and its mean over 80 to 100 us is 36 mV above, since the n side cannot sink the crest's positive peaks. That lifts DRV's level to 2.64 V. The model's X stays within 0.10 V above and 0.37 V below Y with a mean of 1.7 mV, so its level stays at 2.20 V. The model's pair is the same on both sides beyond the square-law range, and the transistors' is not.
- At ff_hot the model's level rises too far early (3.27 V over 20 to 40 us, against 2.81 V), DRV's peaks reach within 9 mV of VDD against 24 mV, and the model reads 0.37 dB low over 80 to 100 us and 0.12 dB low once settled.
- The steps are not followed. The model overshoots 1.5 to 1.8 times against 2.3 to 2.5, undershoots half as deep, and settles 3 to 4 us sooner after the step up and 4 to 24 us sooner after the step down. DRV's level does not change this, since the model before this revision gave the same overshoot within 0.01 and the same settling within 0.1 us. One difference was measured in a scratch AC run of law.sp at tt: a change of Ifb moves the core's SUM by 0.11 of it near 50 kHz against 0.018 at DC, where the model's exact cancellation gives 0.019 at every frequency. The rest replicas and the cancellation mirror therefore do not follow a change of Ib as closely as the model assumes.
- The model does not carry the compression above the 300 mV bias. At 1 V rms the transistors read 2.0 to 4.0 dB low and the model within 0.44 dB, and after the step to 1 V the model's output rises to 1.66 to 2.32 V where the transistors' stays under 1.19 V. In scratch block runs at tt the root mirror's ratio falls from 6.00 to 5.24 at 8 uA of Iav, and the core alone at the 1 V bias delivers 0.28 of i^2 / (8 Ib), against 1.06 at the 300 mV bias. We tried a law factor read at the 1 V bias and left it out, since at ss_cold the core there delivers less than its DC term, which no interpolation in ln(Ib) can carry.

## Long sweeps

`make model-sweeps` fits the model at the three corners and at -40, 0 and 85 C at tt, then runs tb/sweeps/model.py on each fitted model (213 runs). The results are written to build/sweeps/. Every figure below is from its run of the model of commit fa5db35 on the circuit of commit c5e08be, with the commands run by hand at -j 2. The model runs took 3 min 21 s of wall time. A point counts as settled when its mean moves by under 0.05 dB from the window before.

### Dynamic range at 1 MHz

Error in dB on the model, and in the transistor rows the convert bench (`signoff sim signoff/dulrms.toml convert --corner tt,ss_cold,ff_hot --at vrms=0.03,0.1,0.3 -j 2 --samples 0 --out build/tr_convert`) and, at 1 V, the step bench's settled level:

| Level | 3 mV | 5 mV | 10 mV | 20 mV | 30 mV | 50 mV | 100 mV | 200 mV | 300 mV | 500 mV | 700 mV | 1 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -9.96 | -5.87 | -1.38 | -0.49 | -0.17 | +0.10 | +0.28 | +0.30 | +0.26 | +0.18 | +0.10 | +0.01 |
| tt, transistors | | | | | -0.21 | | +0.27 | | +0.26 | | | -2.25 |
| ss_cold | -9.39 | -4.75 | -0.86 | -0.10 | +0.17 | +0.40 | +0.56 | +0.56 | +0.52 | +0.45 | +0.38 | +0.31 |
| ss_cold, transistors | | | | | +0.13 | | +0.56 | | +0.48 | | | -3.99 |
| ff_hot | -10.02 | -6.74 | -1.99 | -0.93 | -0.54 | -0.22 | +0.02 | +0.01 | -0.06 | -0.18 | -0.29 | -0.44 |
| ff_hot, transistors | | | | | -0.61 | | -0.00 | | +0.07 | | | -2.04 |

Below about 10 mV rms the averaged current falls under the clamp's 46 to 60 nA, so the clamp holds Ib and the output follows the square of the input. The 3 mV points at tt and ss_cold still move by 0.05 and 0.08 dB between their last two windows (2 ms runs). From 30 to 300 mV the model follows the transistors within 0.13 dB. The model reads within 1 dB from 20 mV at tt and ff_hot and from 10 mV at ss_cold up to 1 V, where the transistors read 2.0 to 4.0 dB low (see above).

### Frequency

Error in dB on the model:

| Corner | Level | 100 kHz | 200 kHz | 300 kHz | 500 kHz | 1 MHz | 2 MHz | 3 MHz | 5 MHz | 10 MHz | 20 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 mV | -1.05 | -0.14 | +0.03 | +0.07 | -0.17 | -1.03 | -2.04 | -4.41 | -11.6 | -26.6 |
| tt | 100 mV | -0.76 | +0.11 | +0.28 | +0.36 | +0.28 | -0.05 | -0.45 | -1.48 | -6.4 | -17.3 |
| tt | 300 mV | -0.80 | +0.02 | +0.19 | +0.27 | +0.26 | +0.09 | -0.14 | -1.25 | -9.9 | -21.9 |
| ss_cold | 30 mV | -0.50 | +0.21 | +0.34 | +0.37 | +0.17 | -0.58 | -1.52 | -3.69 | -10.2 | -25.5 |
| ss_cold | 100 mV | -0.25 | +0.43 | +0.56 | +0.61 | +0.56 | +0.26 | -0.12 | -1.13 | -6.1 | -17.3 |
| ss_cold | 300 mV | -0.30 | +0.34 | +0.47 | +0.53 | +0.52 | +0.37 | +0.12 | -1.41 | -11.0 | -23.3 |
| ff_hot | 30 mV | -1.74 | -0.54 | -0.30 | -0.25 | -0.54 | -1.49 | -2.57 | -5.23 | -13.2 | -27.0 |
| ff_hot | 100 mV | -1.37 | -0.23 | +0.01 | +0.10 | +0.02 | -0.36 | -0.77 | -1.88 | -7.1 | -17.8 |
| ff_hot | 300 mV | -1.45 | -0.38 | -0.15 | -0.04 | -0.06 | -0.24 | -0.45 | -1.40 | -9.2 | -21.0 |

- At 500 kHz the convert bench's ripple runs (build/tr_convert) read -0.11, +0.26 and +0.21 dB at tt, +0.23, +0.55 and +0.44 dB at ss_cold and -0.52, -0.03 and +0.01 dB at ff_hot (30, 100 and 300 mV), so the model reads up to 0.27 dB high there (ff_hot, 30 mV) and within 0.13 dB at 100 and 300 mV.
- The frequency record was not run on the present circuit for this note, so the band's edges are not compared with the transistors here. On the circuit before the revision (record "Conversion against frequency", commit 609e225) the model read up to 0.43 dB high at 100 kHz and 0.25 to 3.5 dB low at 5 MHz, and it is not used above 2 MHz.
- Six points at 20 MHz do not settle in their runs (they move by 0.06 to 1.6 dB between windows).

### Crest factor

The in-phase multitone of 16 tones from 0.5 to 2 MHz, clipped to the crest factor (1.5 to 5), and a 1 MHz square wave for a crest factor of 1. Error in dB on the model:

| Corner | Level | 1.0 | 1.5 | 2.0 | 2.5 | 2.8 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 mV | +0.00 | +0.13 | +0.23 | +0.27 | +0.04 | -0.26 | -1.05 | -1.32 | -1.48 | -1.63 |
| tt | 300 mV | -0.05 | +0.03 | -0.50 | -1.32 | -1.76 | -2.10 | -2.85 | -3.04 | -3.13 | -3.26 |
| ss_cold | 100 mV | +0.28 | +0.41 | +0.49 | +0.56 | +0.51 | +0.25 | -0.88 | -1.29 | -1.45 | -1.58 |
| ss_cold | 300 mV | +0.18 | +0.36 | -0.22 | -1.12 | -1.60 | -1.95 | -2.75 | -2.96 | -3.09 | -3.26 |
| ff_hot | 100 mV | -0.27 | -0.15 | -0.03 | +0.02 | -0.12 | -0.32 | -0.97 | -1.24 | -1.42 | -1.61 |
| ff_hot | 300 mV | -0.35 | -0.28 | -0.72 | -1.45 | -1.86 | -2.17 | -2.89 | -3.06 | -3.14 | -3.25 |

The in-phase wave has one tall peak a period, so clipped at 300 mV it drives DRV far down on one side. Two scratch copies of the crest bench at tt carrying the sweep's waves read -0.34 and -1.04 dB on the transistors at crest factors of 2.0 and 2.8, with DRV down to 0.52 V at 2.8, so the model reads 0.16 and 0.72 dB low there. The model of the earlier record read +0.08 and -0.12 dB on these waves. The seeded multitone of the crest bench, whose peaks fall on both sides, is compared above.

### Temperature at tt

| Temperature | 30 mV | 100 mV | 300 mV |
|---|---|---|---|
| -40 C | +0.12 | +0.50 | +0.48 |
| 0 C | -0.05 | +0.37 | +0.34 |
| 27 C | -0.17 | +0.28 | +0.26 |
| 85 C | -0.44 | +0.11 | +0.06 |

Each row is a model fitted at that temperature. Its agreement with the transistors at 100 mV is given under Agreement.

### Input DC

tb/sweeps/model.py runs the offset bench (tb/offset.sp, 20 ns step) on the card of each corner. The model reads the centred input at +0.25, +0.53 and -0.03 dB at tt, ss_cold and ff_hot, and the input's DC at ±10 and ±50 mV off VCM does not move it within the figures' resolution, since its OTA works on X less Y and both follow the input's DC. The transistors (`signoff sim signoff/dulrms.toml offset --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/tr_offset`) read +0.274, +0.564 and -0.005 dB centred and move by 0.0008 dB at most at ±10 mV and 0.0042 dB at most at ±50 mV.
