# Error budget

The detector's gain is Vout against the source rms. In the ideal loop Iav = irms / 6 with irms = Vrms / (Rs + Rin), and Vout = 6 Iav Rout, so the gain is exactly Rout / (Rs + Rin) = 1. Every error below is a departure from that law, given in percent of the output with its sign. The budget columns are the allocation in the dulrms architecture (section Error budget). Where the architecture gives one figure for a line, we split it over the line's devices by hand.

The ngspice columns come from the block decks in tb/budget at tt, 27 C and 3.3 V. The decks place the squarer and the mirrors as ip/core.spice wires them, as schematics, while CI simulates the core from its extraction. The mirror, start-up and ripple decks open the loop at the averager and hold Iav at its ideal value for the level (Vrms / 126 kOhm, which is 0.238, 0.794 and 2.381 uA), with the neighbouring blocks of the real circuit as loads. The squarer and conveyor decks feed Ib = 4.5 times that value from ideal sources, and an ideal mirror takes the p rest replica's current out of SUM in place of XMIR.XMK1 and XMK2.

## Sensitivities

Solving the loop with small errors gives the rules that turn a block figure into an output error. A DC-term error d, taken against 2 Ib, raises the output by 4.5 d. A relative error eb in the mean of the two Ib lowers it by eb / 2, and the trickle lowers it by It / (2 Iav). The squarer's law factor g, the ratio of the mean excess of Isum over its rest value to mean(i^2) / (8 Ib), counts as sqrt(g). The conveyor's current gain, the root mirror and Rout / (Rs + Rin) count one for one.

XMIR.XMPN sets the n side's Ib, and XMIR.XMPT with XMIR.XMNP the p side's. Each replica and its rest replica copy the same reference diode, so the feedback mirrors move Ib alone and stay out of the DC term. A ratio error e of a device, taken against its nominal ratio, moves the output by:

| Device | Output change |
|---|---|
| XMIR.XMPN, XMIR.XMPT, XMIR.XMNP | -0.25 e |
| XAVG.XMAF | -0.5 e |
| XSQ.XMNS2 against XSQ.XMNS3, XSQ.XMPS2 against XSQ.XMPS3, XSQ.XMPM2 against XSQ.XMPM1 | +2.25 e |
| XMIR.XMK2 against XMIR.XMK1 | -2.25 e |
| XAVG.XMAO, XROOT.XMRO | +e |

The sum mirror also scales the n replica's half of the signal excess, which adds e / 4 through the law factor. We neglect it beside 2.25 e.

## Budget at tt

All figures are in percent of the output. "Hand" marks figures that are arithmetic on simulated numbers, not simulations. Every deck line was rerun on the present circuit with `make budget`. Two lines were not: the body-effect line, which is an inspection of the netlist, and the loop bench's 100 mV point, which that bench does not have.

| Line and devices | Budget 30 mV | Budget 100 mV | Budget 300 mV | ngspice 30 mV | ngspice 100 mV | ngspice 300 mV | Deck or run |
|---|---|---|---|---|---|---|---|
| Square-law deviation (XSQ.XMNS and XSQ.XMPS, with the replicas, rest replicas and XSQ.XMPM1 and XMPM2 under signal) | +7 | +2 | -3 | +11.39 | +7.53 | +3.44 | squarer.sp, stiff coupling |
| Body effect (only upper series units and cascodes have their sources off a rail) | ±0.5 | ±0.5 | ±0.5 | 0 | 0 | 0 | netlist, by inspection, not rerun |
| Feedback Ib, XMIR.XMPN | ±0.1 | ±0.1 | ±0.1 | -0.02 | 0.00 | +0.02 | mirrors.sp |
| Feedback Ib, XMIR.XMPT | ±0.1 | ±0.1 | ±0.1 | -0.02 | -0.01 | +0.01 | mirrors.sp |
| Feedback Ib, XMIR.XMNP | ±0.1 | ±0.1 | ±0.1 | -0.21 | -0.09 | -0.01 | mirrors.sp |
| Feedback Ib, XAVG.XMAF1 to 8 | ±0.05 | ±0.05 | ±0.05 | -0.05 | -0.02 | +0.01 | mirrors.sp |
| DC term, cancellation XMIR.XMK2A to E against XMK1A to E | ±0.15 | ±0.15 | ±0.15 | +0.02 | +0.02 | +0.09 | mirrors.sp |
| DC term, n replica XSQ.XMNS2A to E against n rest replica XSQ.XMNS3A to E | ±0.1 | ±0.1 | ±0.1 | +0.29 | +0.11 | +0.01 | mirrors.sp |
| DC term, p replica XSQ.XMPS2A and B against p rest replica XSQ.XMPS3A and B | ±0.1 | ±0.1 | ±0.1 | 0.00 | 0.00 | 0.00 | mirrors.sp |
| DC term, sum mirror XSQ.XMPM2A and B against XMPM1A and B | ±0.1 | ±0.1 | ±0.1 | +0.11 | +0.04 | -0.08 | mirrors.sp |
| DC term as a whole, from the current into SUM | | | | +0.44 | +0.18 | +0.01 | mirrors.sp |
| Root K, XAVG.XMAO1 to 8 | ±0.1 | ±0.1 | ±0.1 | +0.09 | +0.04 | -0.01 | mirrors.sp |
| Root K, XROOT.XMRO1 to 4 against XMRD1 to 4 | ±0.1 | ±0.1 | ±0.1 | +0.01 | -0.01 | -0.05 | mirrors.sp |
| Mirror ratios, total | ±1.0 | ±1.0 | ±1.0 | +0.25 | +0.09 | -0.02 | mirrors.sp |
| Resistor ratio (XROOT.XRO1 to XRO22 against Rs and XCONV.XRI1 to XRI20, taken at 22/21) | ±0.5 | ±0.5 | ±0.5 | 0.00 | 0.00 | 0.00 | resistors.sp |
| Rout's 22nd unit, XROOT.XRO22 | | | | +4.76 | +4.76 | +4.76 | resistors.sp |
| Conveyor (XCONV.XM1 to XM4, XCONV.XCZ and XRZ, divider of XSQ.XCCN and XCCP) | -2 | -0.5 | -0.2 | -15.54 | -7.97 | -4.42 | conveyor.sp |
| Conveyor from the loop bench's T, hand | | | | -15.2 | no point | -4.3 | loop (`signoff sim --schematic`, tt), then \|T / (1 + T)\| - 1 |
| Gate restore (XSQ.XRN1 to XRN4, XRP1 to XRP4, XCMN, XCMP, XCMN3, XCMP3, XCGN3, XCGP3, XRLP, XCLP) | ±1.0 | ±0.5 | ±0.3 | -0.24 | -0.03 | -0.19 | squarer.sp, drawn minus stiff |
| Start-up trickle (XSTART.XMS1 to XMS20, It = 1.28 nA, and the clamp XSTART.XMK) | -0.4 | -0.1 | 0 | -0.27 | -0.08 | -0.03 | startup.sp |
| Ripple and averaging (XAVG.XMA1 to 8, XAVG.XCAV, XROOT.XCRF) | ±0.1 | ±0.1 | ±0.1 | +0.06 | +0.01 | 0.00 | ripple.sp |
| Signed sum of the lines | +4.6 ±3.1 | +1.4 ±2.6 | -3.2 ±2.4 | +0.41 | +4.32 | +3.55 | |
| Sum of magnitudes | 12.5 | 5.2 | 5.6 | 32.5 | 20.5 | 12.9 | |
| Lines through the loop equation, hand | | | | -1.61 | +3.67 | +3.34 | |
| Whole detector, extracted core | | | | -1.92 | +3.72 | +3.15 | convert, `signoff sim --samples 0`, tt |
| Whole detector, schematic | | | | -1.74 | +3.76 | +3.18 | convert, `signoff sim --schematic --samples 0`, tt |

The sums take the mirror total in place of its device lines, and count the 22nd unit of Rout as a line of its own. The sum mirror was then changed from one 40/10 device (ng=4) to two series 28/7 units. `make budget` was rerun on the new mirror, and the table gives those figures. The rerun moved the sum mirror's line from +0.21, +0.12 and -0.02 % to the figures above and every other line by under 0.06 % points. The rows from "Lines through the loop equation" down, and the reconciliation below, were worked out again on the present circuit. The averager, the root mirror and the unit resistors of Rin and Rout were then enlarged for matching (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core"), `make budget` was rerun, and every figure of the table is from that run.

The squarer deck holds X at VCM and feeds Ib from ideal sources, then drives DRV so that the pair's channel current has the level's rms. It runs once with the capacitors as drawn and once with every capacitor of the squarer scaled by 100, so that the signal gates follow DRV exactly and DRVL keeps the signal off the rest gates. The stiff run gives the square-law line, and the difference gives the gate-restore line. The square-law line includes the replicas' copy gain. The rest replicas carry 6.6 to 7.4 % more than XSQ.XMNR (n) and 1.9 to 2.3 % more than XSQ.XMPR (p) at equal W/L (copy lines of mirrors.sp), and the replicas copy the pair in the same way, so about 2 % points of the line at 30 mV come from the series units rather than from the pair's law (hand, a quarter of the two copy gains). The squarer block bench (`make squarer`) read the law factor as +24.7, +15.3 and +5.8 % on this circuit, which is +11.7, +7.4 and +2.9 % at the output, close to this line. On the present circuit, with the OTA's reference on the input's DC, it reads +24.9, +15.5 and +6.1 % (make squarer at commit 609e225); the budget's tables were not run again on it.

The conveyor deck drives the real conveyor and squarer through Rs at the Ib of each level and compares the pair's channel current with Vrms / 21 kOhm. The residual on X is 25.6, 14.5 and 8.6 % of the input. The loop bench on the schematics gives T = 3.32 at -59.9 deg at the 30 mV bias and 11.3 at -61.4 deg at the 300 mV bias, which implies -15.2 and -4.3 %, so the deck and the bench agree within 0.3 % points. The loop gain at 1 MHz and the 30 mV bias was 5.64 on the first cut and is now 3.32, near the 3.5 that the architecture expected once the replicas' gate area loads GN and GP.

The mirror deck reads each ratio at the operating point, and the DC term as the current that SUM returns when it is held at the averager's gate voltage (+0.10, +0.04 and +0.003 % of 2 Ib). The four DC-term lines add to within 0.04 % points of the whole. The p replica and its rest replica agree within 1e-7, since their cascodes work into SUM and PREST, which sit within 30 mV of each other. The n replica's cascode XSQ.XMNC2 works into the sum mirror's diode while XSQ.XMNC3 works into SUM, which leaves +0.28 % at 30 mV. The resistor deck reads Rin as 20.0063 kOhm and Rout as 22.0068 kOhm, so the ratio error proper is about 0.001 % and the line is the 22nd unit alone. The start-up clamp carries under 1e-20 A at every level. The ripple deck drives the averager with an ideal sin^2 current at 2 MHz. Its output still drifts by -0.07 % from the window 20 to 30 us to the window 30 to 40 us at 30 mV, which is the size of the line there.

## Mismatch at 100 mV rms

The gain spread is sigma/mean of the conversion gain over 30 mismatch samples at tt. We estimate each group's share by hand as weight x (gm/I) x A_Vt / sqrt(W L) per device, root-summed over the group's devices. The weights come from the sensitivities above: a DC-term device moves the output by 2.25 times its current error, Ib by a half, and the root mirror one for one. gm/I is taken from a DC sweep of single 4/10 n and 20/10 p devices at tt (4.5 and 5.2 /V at 3.57 uA), and estimated for the other groups from their overdrive. A_Vt is the kit's 7 mV um (n) and 4.5 mV um (p).

Two runs give the ngspice column:

- `make core-mismatch` (tb/budget/core_mismatch.py) runs the core bench (tb/core.sp) on the extracted core at the 100 mV bias with 40 seeds, as operating points, with mm_ok=0 on every MOS but the group's, and gives the DC term's sigma times 4.5 at the output.
- `make mismatch` (tb/budget/mismatch.py) runs the whole detector's convert bench at 100 mV with 30 samples, with mm_ok=0 on every kit device outside the group, and reads the gain spread. It passes --schematic to `signoff sim`. Without it the core runs from its extraction, whose devices keep their mismatch whatever the edited schematics say.

| Group | Devices | Area per device (um2) | gm/I (1/V) | Weight | Per device, hand (%) | Output share, hand (%) | Output share, ngspice (%) | Run |
|---|---|---|---|---|---|---|---|---|
| n replica and rest replica | XSQ.XMNS2A to E, XSQ.XMNS3A to E | 1000 | 4.5 | 2.25 | 0.10 | 0.32 | 0.39 | make core-mismatch, extracted, 40 seeds, DC term |
| p replica and rest replica | XSQ.XMPS2A and B, XSQ.XMPS3A and B | 392 | 5.2 | 2.25 | 0.12 | 0.38 | 0.34 | make core-mismatch, extracted, 40 seeds, DC term |
| sum mirror | XSQ.XMPM1A and B, XSQ.XMPM2A and B | 392 | 5.4 | 2.25 | 0.12 | 0.38 | 0.37 | make core-mismatch, extracted, 40 seeds, DC term |
| cancellation mirror | XMIR.XMK1A to E, XMIR.XMK2A to E | 720 | 3.5 | 2.25 | 0.09 | 0.29 | 0.31 | make core-mismatch, extracted, 40 seeds, DC term |
| whole core, DC term | | | | | | 0.69 | 0.64 | make core-mismatch, extracted, 40 seeds, DC term |
| pair and reference diodes (law factor) | XSQ.XMNS, XMNR, XMPS, XMPR | 40 and 200 | 4.5 | 0.5 | 0.50 | 0.50 | 0.22 | make mismatch, schematic, 30 samples, tt, gain spread |
| averager | XAVG.XMA1 to 8, XMAF1 to 8, XMAO1 to 8, with the cascodes XMAFC2 and XMAOC2 | 560 a stack | 4 | 0.5 to 1 | 0.12 | 0.15 | 0.16 | make mismatch, schematic, 30 samples, tt, gain spread |
| root mirror | XROOT.XMRD1 to 4, XMRO1 to 4, with the cascode XMROC | 320 a unit | 3.3 | 1 | 0.09 | 0.12 | 0.13 | make mismatch, schematic, 30 samples, tt, gain spread |
| feedback mirrors | XMIR.XMPD, XMPN, XMPT, XMND, XMNP, with their cascodes | 40 | 5 | 0.25 | 0.43 | 0.24 | 0.39 (0.004 in the core's DC term) | make mismatch, schematic, 30 samples, tt, gain spread |
| resistors and capacitors | every rppd of the conveyor, squarer and root mirror, every cmim of the squarer, averager and root mirror | | | 1 | | | 0.12 | make mismatch, schematic, 30 samples, tt, gain spread |
| of which Rin and Rout | XCONV.XRI1 to 20, XROOT.XRO1 to 22 | 15 a unit | | 1 | | | 0.14 | make mismatch, schematic, 30 samples, tt, gain spread |
| Root sum | | | | | | 0.91 | 0.87 | hand, over the rows above except the whole core's DC term and the Rin and Rout row |

The whole detector read 0.93 and 0.92 % on the schematics and 1.28 and 1.55 % on the extracted core, each over 30 samples (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core"). The sum mirror led the core's DC term at 0.51 % as one 40/10 device (ng=4, gm/I 7.3 /V), and the whole core then read 1.00 %. As two series 28/7 units of the same area (W/L 2, gm/I 5.4 /V from a DC operating point at 3.57 uA) it reads 0.37 %, and the whole core 0.64 % against a root sum of its four groups of 0.71 %.

The core rows were run on the series sum mirror, and the averager, root mirror and resistor rows on their enlarged devices. The groups outside the core's DC term were first run with stacks of four 3.5/10 units in the averager, two 4/10 devices a unit in the root mirror and rppd units of 1/3.62 um, and read 0.36, 0.20 and 0.27 % (0.30 % for Rin and Rout alone). Each of these devices now has four times the area at the same W/L or resistance, and the three groups read 0.16, 0.13 and 0.12 %.

- The feedback mirrors read 0.39 %, 1.6 times the hand figure, although they carry only 0.004 % in the core's DC term. Their share reaches the output through Ib. The kit also drew near twice the A_Vt estimate for the replicas at 490 um2 (note in ip/squarer.spice), which may be the same cause. It is not traced. They sit in the drawn core.
- The pair and reference diodes read 0.22 %, under half the hand figure, which took 0.5 dVt / Vov for the law factor.
- The resistors and capacitors read 0.12 %, and Rin with Rout alone 0.14 %, which is the same within the spread of a 30-sample estimate. The architecture allows 0.1 % for Rout against Rs + Rin.

The root sum of the ngspice column is 0.87 %, or 0.82 % with the whole core's 0.64 % in place of its four groups, against the 1.0 % we size for. A 30-sample estimate of sigma is good to about 13 %, so the averager and root-mirror rows are consistent with their hand figures, and the feedback and pair rows are not. Each group ran on three cores in about 6 minutes. Whole-detector estimates of 30 samples read more than this root sum (0.95 to 1.19 % on the netlist before the three groups were enlarged), and depend on the draws of every device after an added one, so they cannot resolve a change of 0.1 % points (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core").

## Reconciliation

The convert bench on the present circuit with the core extracted (`signoff sim --samples 0`, tt, the netlist that CI runs) reads gains of 0.98082, 1.0372 and 1.0315 at 30, 100 and 300 mV, which is -1.92, +3.72 and +3.15 %. The decks run the schematics, and the same bench on the schematics (`signoff sim --schematic --samples 0`, tt) reads 0.98264, 1.0376 and 1.0318, which is -1.74, +3.76 and +3.18 %, so the extraction moves the output by -0.18 % points at 30 mV and by under 0.05 % points at 100 and 300 mV. The lines add to +0.41, +4.32 and +3.55 %. At 30 mV the lines are large enough that their products matter, and adding them is not the loop's own arithmetic. Put through the loop's equation,

    x^2 F (1 - 9 d F) = g,   F = (1 + aF + t) (1 + eb)
    Vout / Vrms = (1 + c) (1 + aO) (1 + k) (1 + r) (1 + p) x

they give -1.61, +3.67 and +3.34 %. Here x is Iav over its ideal value for the current that reaches the squarer, g comes from the squarer line as drawn, c is the conveyor line, d the DC term, eb the mean Ib error, t = It / Iav, aF, aO and k are the ratio errors of XAVG.XMAF, XAVG.XMAO and XROOT.XMRO, r is the resistor line with the 22nd unit and p the ripple line. That leaves -0.13, +0.09 and -0.16 % points unassigned against the schematics that the decks run, and -0.31, +0.05 and -0.19 % points against the extracted core. The decks hold Ib at its ideal value, while the loop runs it 5.2, 0.7 and 1.3 % lower (x F (1 + c) is 0.948, 0.993 and 0.987), and the remainder is of the size of that approximation.

The signed totals meet the specification's rows at tt, but only by cancellation of three large lines. The conveyor line is 7.8, 16 and 22 times its allocation, the square-law line, of the opposite sign, is 1.6 and 3.8 times its own at 30 and 100 mV (at 300 mV it is +3.4 % where -3 % was allocated), and the 22nd unit of Rout adds +4.76 % at every level. The conveyor and square-law lines both grow as Ib falls, because the pair's inversion level and its gm fall together. The conveyor error is set by the in-phase part of the loop gain (cos 59.9 deg / 3.32 = 15 % at 30 mV) and not by |T| alone, which the allocation assumed. The mirror lines now meet the allocation, with +0.25 % in total at 30 mV. The DC term of +0.10 % of 2 Ib at 30 mV is within the 0.15 % that the architecture sets. The sum of magnitudes is 32.5 % at 30 mV and 20.5 % at 100 mV (27.8 and 15.7 % without the 22nd unit), against the architecture's 12 % and 5.9 %. The allocation itself already sums to 12.5 % at 30 mV.

## Not yet measured

- Corners. The decks ran at tt only. Copies of two decks with the corner libraries swapped (under build/, not committed) read the trickle as 1.04 nA at ss_cold and 1.48 nA at ff_hot (-0.22 and -0.31 % at 30 mV), and the resistor ratio as -0.49 % at res_bcs and +0.41 % at res_wcs, and -0.02 and +0.03 % at -40 C and 85 C. Whether the square-law, conveyor and 22nd-unit lines still cancel at ss with -40 C and at ff with 85 C is the main open question, since the first two are 11 and 15 % at 30 mV. The whole detector stays within 0.65 dB at ss_cold, ff_hot and the three crossings (README and doc/crossings.md), which are runs on the extracted core.
- Mismatch. The block decks use the typical libraries only. The sensitivities above apply to random ratio errors as well, and the DC term's gain of 4.5 makes the sum mirror, the replicas and the cancellation mirror the devices to watch (dulrms architecture, section Mismatch budget).
- Closed loop. The block decks run with the loop open at the ideal Iav, and ripple.sp drives the averager with an ideal sin^2 current. Interactions through the real loop are only seen in the remainder above.
- Frequency and supply. Every line is at 1 MHz and 3.3 V. The conveyor line will grow towards 5 MHz.

## Running the decks

Each deck prints its figures as `name = value` lines, named by line, device and level (for example `out_xmir_xmnp_pct_30m`). The six decks take about 2.5 minutes together on one core.

    make budget
