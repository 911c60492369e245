# dulrms architecture

dulrms computes the rms value of a 30 to 300 mV rms baseband signal with an implicit loop. A class AB MOS translinear squarer divides the square of the input current by its own bias current, and that bias is the averaged output, so the loop settles on the square root without a rectifier. With input current i = v / (Rs + Rin) and averaged current Iav,

    Ib   = N Iav                    feedback mirror, N = 9/2
    Isum = 2 Ib + i^2 / (8 Ib)      squarer, while |i| <= 4 Ib
    Isq  = Isum - 2 Ib              rest replicas through the cancellation mirror
    Iav  = mean(Isq) = irms / 6
    Vout = 6 Iav Rout               Rout = 22 units of 1 kOhm

The square-law range 4 Ib is 3.0 times the rms current, so a crest factor of 2.8 stays in range. Rout holds 21 units against Rin's 20 for Rs + Rin, and a 22nd that sets the conveyor's loss at 1 MHz against the pair's law excess (+25, +15 and +6 % at the 30, 100 and 300 mV bias), which centres the error band. Every ratio is a ratio of whole units.

This note describes the detector as it is built, the limits found in its band and input range, and the revision that gives the OTA a reference on the input's own DC level. A second change, a slower copy of DRV for the rest gates, opened the band to 100 kHz but raised the floor, and was taken out again. Figures are ngspice runs at tt with the schematic core unless a run names another corner or the extracted core.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
     \          ^      ^ DRV (AC)        ^ IBN, IBP       | rest replicas            |
      `-RY--> Y-+- OTA                mirrors <-----------+--------------------------+
          CY to VCM                      ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

| Block | Contents | Ports |
|---|---|---|
| conveyor | rppd Rin of 20 units from IN to X, the OTA (n pair, 50 uA tail) whose output DRV drives the squarer's gates, its reference network RY and CY, the 1.2 pF compensation, DRV's DC path to OA, and the bias generator fed by IREF | VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS |
| squarer | signal pair on the rails with drains at X, reference diodes, coupling from DRV to each gate, R-C-R gate restore, long replicas into SUM, long rest replicas on copies of the gate nodes returned to DRVL, sum mirror | VDD VSS X DRV IBN IBP SUM PREST NCAS PCAS |
| mirrors | cascoded feedback mirror (Ib = 9/2 Iav) and the cancellation mirror that takes the p rest replica's current out of SUM | VDD VSS IAVF IBN IBP SUM PREST NCAS PCAS |
| averager | long n diode with 21 pF on its gate, cascoded outputs to the mirrors and the root mirror | VDD VSS ISQ IAVF IAVO NCAS |
| rootmirror | 6:1 p mirror into Rout, output filter on its diode | VDD VSS IAVO OUT PCAS |
| startup | trickle of about 1.3 nA into the mirrors' input and the minimum-current clamp | VDD VSS IAVF NBIAS SENSE |

The squarer and the mirrors are drawn as one core. The revision changes the conveyor alone, and no port of any block.

## Gate drive

The pair sits on the rails, so each device has no body effect and keeps half of the supply on its drain side. The translinear condition holds when both gates move by one common voltage, and the OTA's single output DRV drives both through matched cmim couplings (8.0 pF to GN, 4.5 pF to GP, a divider near 0.7). Each gate is restored to its reference diode through an R-C-R tee (500 kOhm, 3 pF, 500 kOhm) that carries no DC current, so at DC the pair rests at exactly Ib and any DC at the input or in the OTA is kept off the squarer. The detector reads the AC rms of its input.

The rest replicas carry the DC term alone. Their gates GN3 and GP3 are copies of the signal gate nodes, with the same tees and a capacitor equal to the coupling plus the signal device's gate (8.1 and 5.1 pF), so the DC term and its cancellation lag together when Ib changes. These capacitors return to DRVL, DRV low-passed by 330 kOhm against 3 pF to VSS, because DRV drifts after power-up and the rest gates must follow it. With the rest gates' own capacitors in series with their tees DRVL passes half of DRV's swing at 100 kHz, an effective pole near 3 us rather than the 1 us of 330 kOhm and 3 pF alone.

## The conveyor at low frequency

The conveyor's loop (OTA, DRV, coupling, pair, X against Rs + Rin) is a band-pass loop, because the couplings and tees make a high-pass below about 20 kHz. Loop bench, loop cut at X, swept from 10 Hz:

| Frequency | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 5 MHz |
|---|---|---|---|---|---|
| abs(T) at the 30 mV bias | 0.67 | 4.5 | 6.8 | 3.3 | 1.0 |
| abs(T) at the 300 mV bias | 2.1 | 14.9 | 24.5 | 11.3 | 2.7 |

A loop with this much gain around a high-pass has a slow closed-loop mode at its lower crossover, near 1.5 kHz at the 30 mV bias and 0.5 kHz at the 300 mV bias. Any low-frequency disturbance at X settles with it, and DRV moves with the OTA's DC gain of about 39. The disturbance is the pair's own DC imbalance, which at the 30 mV bias puts some 5 mV (0.25 uA through 21 kOhm) on X in steady state and grows with Ib during the start-up. The pair's drain voltage against the reference diodes' does not explain it (about 6 nA in a DC run at tt), and its cause is not traced. In the startup bench at tt, X moves from 1.634 to 1.643 V between 15 and 110 us after the ramp, and DRV from 1.63 to 2.01 V, still rising at 2 mV/us at 110 us. Its settled level is near 2.4 V at 100 mV rms, 0.13 V above OA.

These two facts set the present limits.

- E1, the 100 kHz edge. DRVL must follow DRV's drift, and its pole near 3 us passes half of DRV's swing at 100 kHz, the rest replicas square a quarter of the signal, and 100 kHz reads 0.9 to 2.3 dB low. A lag between DRV and DRVL moves both rest gates against both signal gates by one common voltage, which changes In + Ip only in second order, 2 Ib (d / Vov)^2. The n and p gates do not move alike, though, because their couplings and tees differ, and the difference enters in first order. In the startup bench at tt GN3 sits 32 mV above GN and GP3 12 mV above GP at 15 us after the ramp.
- E2, the input's DC. X carries the input's DC, because the pair takes no DC current, and the OTA compared X with VCM. +20 mV at the input moved DRV by 0.74 V, towards the rail, and cost 0.82 dB.

## Input DC level

The OTA's reference input Y follows the input pin's DC instead of VCM. RY, 5 MOhm of rhigh, runs from IN to Y, and CY, 5 pF of cmim, from Y to VCM. Below about 6 kHz Y sits at the input's DC, and above it at VCM plus a small part of the signal. X and Y then differ only by the pair's own imbalance, as they did with the input centred, so DRV's level no longer depends on the input's DC.

- Shift with the input's DC at VCM -50 and +50 mV, 100 mV rms, 1 MHz: +0.003 and -0.003 dB (offset bench with its offsets at 50 mV, tt, schematic core; the centred error is +0.288 dB).
- Y's residual signal. Y carries v / (1 + j w RY CY) of the input, and X follows it. At 100 kHz (w RY CY = 16) that lowers the input current by 0.2 % in quadrature, under 0.02 dB, and less at higher frequencies.
- Loading of IN. RY takes v / 5 MOhm from the input, 0.4 % of the current in Rin, and lowers the current into Rin by 0.02 % (0.002 dB) through the 1 kOhm source.
- Start-up with the input centred. CY returns to VCM, so Y follows VCM's ramp, and with the input at VCM little charges. The startup bench reads -0.27 dB at tt and -0.86 dB at ff_hot (schematic core), against -0.14 and -0.76 dB in the last CI run (extracted core) before the change.
- Start-up with input DC. Y reaches the input's DC with RY CY = 25 us, and until it does the OTA sees the remaining DC. Because both gates move together, this costs little. The startup bench with the input's DC 50 mV above and below VCM from the start reads -0.27 and -0.26 dB at tt with a 10 us ramp, as centred (-0.27 dB), and +0.63 and +0.63 dB at ss_cold and -0.85 and -0.84 dB at ff_hot with a 2 us ramp (schematic core). The datasheet states it.
- Cost. No supply current. About 3300 um2 of cmim and 3100 squares of rhigh (0.5 by 1543 um), in the conveyor, which stays schematic.

The reference only removes the input's DC. DRV still drifts with the pair's imbalance, which the rest-gate network below has to follow.

## Rest-gate network, tried and withdrawn

This section keeps the network as it was reviewed and built. The CI run of the whole configuration then read the floor (output with the input at VCM, 100 us after power-up) at 5.4 to 6.2 mV at the three corners and 4.5 to 6.9 mV in 30 mismatch samples at ff_hot, against 3 mV, because with no signal the 10 % cut leaves the rest replicas short of the DC term while DRV still drifts (design failure note "A slower DRVL opened 100 kHz and raised the floor"). The squarer and the core are back to the first network, and E1 stays open.

DRVL's capacitor becomes 14 pF returned to VDD (two 7 pF cmim units, under the kit's largest MIM device). The rest gates' coupling capacitors XCGN3 and XCGP3 become 7.3 and 4.1 pF, 10 % below the coupling capacitors XCCN and XCCP (8.0 and 4.5 pF) that they copy. Before the revision they were 8.1 and 5.1 pF, the coupling plus the pair device's gate, so that each rest gate node held the same capacitance as its signal gate node. Two capacitors from the rest gates to the rails, 0.83 pF on GN3 and 1.06 pF on GP3, give back what the cut removed, so each rest node still holds its signal node's capacitance and its tee still has the signal tee's time constant. Each part has its own reason.

- The larger capacitor halves DRVL's share of DRV's swing at 100 kHz, from about 0.5 to 0.25. The rest replicas then square some 5 % of the signal in place of 25 %, about -0.2 dB.
- Returned to VDD, DRVL rises with the supply during the ramp as DRV does. Returned to VSS, a slower DRVL lagged the ramp and put 30 to 80 mV between the rest and the signal gates for the first 30 us, which delayed the loop's start. With a 2 us ramp DRVL now overshoots DRV and falls back with its 8 us, which leaves under 1 mV between the gates by 100 us.
- After the ramp DRV approaches its level along the conveyor's slow mode, and the gates follow its rate of change through their tees. DRVL repeats that rate some 8 us late (330 kOhm against 14 pF and the rest capacitors' series share), and while the rate falls the late copy is the larger one. A lag tau_L on a rate that decays with tau_d raises it by exp(tau_L / tau_d), near 8 % for tau_d near 100 us, so the rest gates' coupling from DRVL is cut by 10 %. The cut is right only near that time constant. At 200 us and beyond it overcorrects by some 5 %, and at 25 us, the time constant with which the OTA's reference takes up a new input DC, it undercorrects by some 37 %, against 14 % for the first network. Both errors are common to the two rest gates and enter the DC term in second order.
- The capacitors to the rails keep the tees matched. Without them the rest tees settled about 10 % faster than the signal tees after a level step, the cancellation ran ahead of the DC term, and settle_up grew by about 2 us and would move with the tees' mismatch.

With the OTA's reference in place and the core extracted, the network reads (30 mV rms, 1 MHz for the startup bench, 10 us ramp):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz | -0.23 dB | +0.21 dB | -0.80 dB |
| startup bench | -0.41 dB | -0.40 dB | -0.72 dB |
| settle_up and settle_down | 19.3 and 54 us | 21.4 and 78 us | 17.6 and 51 us |
| overshoot after the step up, undershoot after the step down | 2.58 times, -5.2 dB | 2.41 times, -7.3 dB | 2.39 times, -3.4 dB |

Before the revision 100 kHz read -1.38, -0.71 and -2.27 dB, the startup bench -0.14, +0.46 and -0.76 dB, and the step 18.5, 20.4 and 17.5 us with the same overshoot and undershoot (CI and the earlier run of the record "Conversion against frequency", extracted core, 5 ns step). A variant without the capacitors to the rails read -0.31, +0.14 and -0.92 dB at 100 kHz, -0.13, +0.28 and -0.63 dB in the startup bench, settle_up 21.1, 22.0 and 20.0 us and no undershoot (-0.02 dB) after the step down. The matched tees cost the start-up 0.1 to 0.7 dB of its margin and bring the undershoot back, and they keep settle_up independent of the tees' mismatch. The drawn core grows by the new and larger capacitors, from 126,738 to some 168,000 um2.

The sweep that led here kept DRVL's capacitor at 3 pF to VSS and raised XRLP. With the OTA's reference in place (30 mV rms, schematic core), the 100 kHz conversion and the startup bench 100 us after a 10 us ramp read:

| XRLP | 100 kHz, tt | 100 kHz, ff_hot | start-up, tt | start-up, ff_hot |
|---|---|---|---|---|
| 330 kOhm | -1.38 dB | -2.27 dB | -0.27 dB | -0.86 dB |
| 500 kOhm | not run | -1.42 dB | not run | -0.89 dB |
| 660 kOhm | -0.35 dB | -0.96 dB | -0.47 dB | -0.98 dB |
| 1 MOhm | -0.06 dB | -0.56 dB | -0.88 dB | -1.22 dB |

The 100 kHz figures at 330 kOhm are those of the earlier run of the record "Conversion against frequency" (extracted core, before the OTA's reference, 5 ns step); its present run reads -1.48 and -2.44 dB there. No value of XRLP held both the 100 kHz point and the start-up at ff_hot, because the slower DRVL lagged the ramp and then the drift, which the VDD return and the smaller rest capacitors take back.

## Routes not taken in this revision

**A DC level for DRV (route a).** We probed an active load on DRV: a p device from VDD whose gate is DRV low-passed by 2.8 MOhm and 10 pF, sized so that DRV rests near 2.0 V, with a 30 uA sink and a replica diode as the filter's reference. It cuts the OTA's gain below 10 kHz from 39 to between 4 and 10. The conveyor's lower crossover moves to about 8 and 3 kHz at the two biases, with a phase of 100 to 110 deg there, and 100 kHz to 1 MHz keeps its loop gain (6.5 and 3.6 at the 30 mV bias). With the rest gates returned to the replica's DC node and no DRVL, 30 mV rms read +0.22 dB at 100 kHz and +0.13 dB at 1 MHz, so E1 was met at tt. The start-up was not. The pair's imbalance still moves X by 10 to 20 mV while Ib grows, the reduced gain still turns that into 50 to 450 mV at DRV over the first 60 us, and with the rest gates on a fixed node that puts 10 to 50 mV between signal and rest gates. The loop started 15 us earlier, overshot to 40 to 45 mV and was 1.1 dB low 100 us after the ramp at ff_hot, and 0.9 dB low with a 50 us ramp at tt. Switches that held the gates at their references while the start-up clamp was active did not help. A DC level for DRV therefore needs the pair's imbalance removed first. A DC run at tt later showed the pair's current moving by only about 6 nA between the diodes' drain voltage and 1.65 V, some 40 times less than the 0.25 uA, so the reference diodes' drain voltage is not the cause, and the imbalance is not traced further. Route a is not part of this revision.

**DC-coupled gate drive (route b).** Gates driven through a translinear level shift would carry the input's DC current into the pair. At 50 mV that is 2.4 uA against a square-law range 4 Ib of 4.3 uA at 30 mV rms, so the crest clips, and the detector would read the DC as signal. The level shifts would also have to match to about 0.2 mV to hold the DC term within 0.15 % at the pair's overdrive near 0.15 V (review finding DR1), against some 2 mV of mismatch in devices of a practical size. We do not take it.

**A faster conveyor (E3).** At 5 MHz the loop gain is 1.0 at the 30 mV bias and 2.7 at the 300 mV bias, and the conveyor passes 0.75 and 0.92 of the current in magnitude, against 0.85 and 0.96 at 1 MHz. At 30 mV a loop gain near 3 at 5 MHz would hold the 0.5 dB, three times the OTA's gm at the same phase margin. At 300 mV most of the loss is the OTA's slew, since at 5 MHz it drives DRV at up to 9.9 V/us, 36 uA of its 50 uA tail into the coupled gate load, and its gm compresses at the peaks. The tail would have to grow about three times. Either change takes the supply from 170 uA to some 270 uA against the 240 uA row. A conveyor with current gain lifts the pair's bias only if the pair carries a multiple of the input current, and the pair at X carries exactly the current that arrives at X, so the gain stage would have to be a second, open-loop current conveyor ahead of X with its own offset and bandwidth. That is a new block and is not taken now. The wideband row stays a printed stretch miss.

## Band

Error against frequency, from the record "Conversion against frequency" (make freq on the present circuit at commit 609e225, extracted core, 10 ns step):

| Level | 100 kHz | 300 kHz to 1 MHz | 2 MHz | 5 MHz | Limiting mechanism |
|---|---|---|---|---|---|
| 30 mV | -2.44 to -0.77 dB | -0.77 to +0.19 dB | -1.42 to -0.21 dB | -3.67 to -1.29 dB | rest gates at 100 kHz, conveyor transfer above 2 MHz |
| 100 mV | -1.78 to -0.49 dB | -0.21 to +0.53 dB | -0.28 to +0.39 dB | -1.59 to -0.41 dB | as above |
| 300 mV | -1.59 to -0.42 dB | -0.20 to +0.48 dB | -0.09 to +0.45 dB | -3.11 to -1.73 dB | as above, and the OTA's slew at the peaks |

The record's run before this one, on the circuit before the OTA's reference and with a 5 ns step, read 0.06 to 0.17 dB higher at 100 kHz and 30 mV (-2.27 to -0.71 dB) and 0.02 to 0.12 dB higher at 1 MHz; the step alone accounts for 0.02 dB at 1 MHz, 30 mV and tt.

The ±1 dB band stays 300 kHz to 1 MHz at every corner. The withdrawn rest-gate network held 100 kHz within -0.80 to +0.45 dB (same record, last section).

## Headroom

The revision moves no node's DC level with the input centred. With input DC, X and the OTA's input pair move with it.

| Path at ss_cold (3.0 V, -40 C) | Budget |
|---|---|
| X at VCM ± 50 mV | one device of the pair loses 50 mV of the 0.6 V that it keeps beyond 0.9 V of Vds at the crest |
| OTA input pair at VCM ± 50 mV | the tail node moves with it, from near 0.75 V to 0.70 V at VCM - 50 mV, against the 0.2 V that the tail device needs (hand estimate) |
| DRV at 300 mV rms, crest factor 2.8 | 1.39 to 2.79 V at the peaks (CI, crest, after the revision); 1.76 to 3.57 V at ff_hot, within 30 mV of its rail |
| DRV with input DC | unchanged from the centred case, because Y carries the same DC as X |

Before the revision DRV reached the rail at the peaks of a 300 mV rms signal with a crest factor of 2.8 at ss_cold (1.84 to 2.99 V), and after it DRV comes within 30 mV of the rail at ff_hot (3.57 V), because its level follows OA and the pair's imbalance. The crest_factor row holds it at the three corners, and a 30-sample mismatch run at ss_cold read -0.22 to +0.15 dB. A DC level of its own for DRV would move it to mid-range, and is left with route a.

## Stability

The OTA's reference input adds a pole and a zero far below the conveyor's upper crossover. That crossover stays at 5.0 MHz at the 30 mV bias and 18 MHz at the 300 mV bias, with phase margins of 83.2 and 64.3 deg against 82.6 and 64.0 deg before (loop bench from 10 Hz, tt, schematic core). At the lower crossover the loop gain with Y in place reads 0.64 and 2.0 at 1 kHz and 4.2 and 13.8 at 10 kHz, so the slow mode is the same as before. No new feedback loop is added.

## Start-up

The start-up cell and the rest-gate network are unchanged. The startup bench runs at the three corners in CI, and the runs with input DC in the section on the input's DC level were made on the present circuit (schematic core).

## Supply current

Unchanged, 170 uA at 300 mV rms at tt against 240 uA. The OTA's reference draws no current.

## Verification

| Bench | Change | Rows |
|---|---|---|
| offset | offsets at ±10 mV and ±50 mV | input_offset (our own row at ±10 mV), and our own row input_offset_50 at ±50 mV, within 0.25 dB at every corner |
| startup | 2 and 50 us ramps at the three corners, and ±50 mV of input DC with a 2 us ramp at ss_cold and ff_hot, outside CI | startup |
| loop | swept from 10 Hz outside CI for the lower crossover | stability |
| convert | `make freq` outside CI | the band in the datasheet |

The drv-dc-level item leaves signoff/pending once the ±50 mV row is met. DRV's drift with the pair's imbalance stays listed there, together with E1, as does the wideband stretch row (E3), which is printed and gates nothing. E1 is a goal of our own for the datasheet's band, not a row of the specification.
