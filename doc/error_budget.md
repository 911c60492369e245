# Error budget

The detector's gain is Vout against the source rms. In the ideal loop Iav = irms / 6 with irms = Vrms / (Rs + Rin), and Vout = 6 Iav Rout, so the gain is exactly Rout / (Rs + Rin) = 1. Every error below is a departure from that law, given in percent of the output with its sign. The budget columns are the allocation in the dulrms architecture (section Error budget). Where the architecture gives one figure for a line, we split it over the line's devices by hand. The ngspice columns come from the block decks in tb/budget at tt, 27 C and 3.3 V. The mirror, start-up and ripple decks open the loop at the averager and hold Iav at its ideal value for the level (Vrms / 126 kOhm, which is 0.238, 0.794 and 2.381 uA), with the neighbouring blocks of the real circuit as loads. The squarer and conveyor decks feed Ib = 4.5 times that value from ideal sources.

## Sensitivities

Solving the loop with small errors gives the rules that turn a block figure into an output error. A DC-term error d, taken against 2 Ib, raises the output by 4.5 d. A relative error eb in Ib lowers it by eb / 2, and the trickle lowers it by It / (2 Iav). The squarer's law factor g, the ratio of the mean excess of Isum over its rest value to mean(i^2) / (8 Ib), counts as sqrt(g). The conveyor's current gain, the root mirror and Rout / (Rs + Rin) count one for one. From which currents each mirror device sets, its ratio error e moves the output by:

| Device | Output change |
|---|---|
| XMIR.XMPN, XMIR.XMNP | +2 e |
| XMIR.XMPT | -2.5 e |
| XMIR.XMNC | -4.5 e |
| XSQ.XMNS2, XSQ.XMPS2, XSQ.XMPM2 | +2.25 e |
| XAVG.XMAF | -0.5 e |
| XAVG.XMAO, XROOT.XMRO | +e |

## Budget at tt

The block lines of this table were measured on the first cut (9 Iav cancellation chain, small replicas) and have not been rerun on the rest-replica core, because the decks in tb/budget still wire the first cut's squarer and mirrors. They are kept as the record of that design.

All figures are in percent of the output. "Hand" marks figures that are arithmetic on simulated numbers, not simulations.

| Line and devices | Budget 30 mV | Budget 100 mV | Budget 300 mV | ngspice 30 mV | ngspice 100 mV | ngspice 300 mV | Run |
|---|---|---|---|---|---|---|---|
| Square-law deviation (XSQ.XMNS and XSQ.XMPS, with the replicas and XSQ.XMPM1 and XSQ.XMPM2 under signal) | +7 | +2 | -3 | +8.77 | +5.12 | +1.44 | squarer.sp, stiff coupling |
| Body effect (no loop device has its source off a rail) | ±0.5 | ±0.5 | ±0.5 | 0 | 0 | 0 | netlist, by inspection |
| Feedback N, XMIR.XMPN | ±0.1 | ±0.1 | ±0.1 | +0.14 | +0.03 | -0.14 | mirrors.sp |
| Feedback N, XMIR.XMPT | ±0.1 | ±0.1 | ±0.1 | -0.19 | -0.06 | +0.14 | mirrors.sp |
| Feedback N, XMIR.XMNP | ±0.1 | ±0.1 | ±0.1 | +1.59 | +0.48 | -0.30 | mirrors.sp |
| Feedback N, XAVG.XMAF | ±0.05 | ±0.05 | ±0.05 | -0.76 | -0.39 | -0.15 | mirrors.sp |
| Cancellation 2N, XMIR.XMNC | ±0.15 | ±0.15 | ±0.15 | +0.15 | +0.18 | +0.96 | mirrors.sp |
| DC term, XSQ.XMNS2 | ±0.1 | ±0.1 | ±0.1 | +0.97 | +0.30 | -0.17 | mirrors.sp |
| DC term, XSQ.XMPS2 | ±0.1 | ±0.1 | ±0.1 | +0.24 | +0.07 | -0.21 | mirrors.sp |
| DC term, XSQ.XMPM2 | ±0.1 | ±0.1 | ±0.1 | +0.30 | +0.15 | -0.06 | mirrors.sp |
| Root K, XAVG.XMAO | ±0.1 | ±0.1 | ±0.1 | +1.51 | +0.78 | +0.29 | mirrors.sp |
| Root K, XROOT.XMRO | ±0.1 | ±0.1 | ±0.1 | +0.07 | +0.01 | -0.08 | mirrors.sp |
| Mirror ratios, total | ±1.0 | ±1.0 | ±1.0 | +4.03 | +1.56 | +0.28 | mirrors.sp |
| Resistor ratio (XROOT.XRO1 to XRO21 against Rs and XCONV.XRI1 to XRI20) | ±0.5 | ±0.5 | ±0.5 | 0.00 | 0.00 | 0.00 | resistors.sp |
| Conveyor (XCONV.XM1 to XM4, XCONV.XCZ and XRZ, divider of XSQ.XCCN and XCCP) | -2 | -0.5 | -0.2 | -8.13 | -4.05 | -2.25 | conveyor.sp |
| Conveyor from the loop bench's T, hand | | | | -7.6 | not run | -2.2 | loop, then \|T / (1 + T)\| - 1 |
| Gate restore (XSQ.XRN1, XRN2, XCMN, XRP1, XRP2, XCMP) | ±1.0 | ±0.5 | ±0.3 | -0.04 | +0.07 | +0.10 | squarer.sp, drawn minus stiff |
| Start-up trickle (XSTART.XMS1 to XMS20, 0.3/20, It = 1.28 nA) | -0.4 | -0.1 | 0 | -0.27 | -0.08 | -0.03 | startup.sp |
| Ripple and averaging (XAVG.XMA, XAVG.XCAV) | ±0.1 | ±0.1 | ±0.1 | +0.03 | 0.00 | 0.00 | ripple.sp |
| Signed sum of the lines | +4.6 ±3.1 | +1.4 ±2.6 | -3.2 ±2.4 | +4.39 | +2.62 | -0.47 | |
| Sum of magnitudes | 12.5 | 5.2 | 5.6 | 21.3 | 10.9 | 4.1 | |
| Lines through the loop equation, hand | | | | +3.66 | +2.37 | -0.53 | |
| Whole detector | | | | +3.54 | +2.15 | -0.63 | convert, 150 us |
| Whole detector, present circuit | | | | +4.00 | +1.84 | -0.97 | convert in the CI run of signoff run, tt |

The squarer deck holds X at VCM and feeds Ib from ideal sources, then drives DRV so that the pair's channel current has the level's rms. It runs once with the coupling as drawn and once with the coupling and restore capacitors scaled by 100, so that the gates follow DRV exactly. The stiff run gives the square-law line, and the difference gives the gate-restore line. Body effect enters only through the cascodes, which set the drain voltages that the mirror lines already carry. The conveyor deck drives the real conveyor and squarer through Rs at the Ib of each level and compares the pair's channel current with Vrms / 21 kOhm. The mirror deck reads each ratio at the operating point, and the DC term as the current that SUM returns when it is held at the averager's gate voltage (+0.76, +0.27 and +0.03 % of 2 Ib). The loop bench gives T = 5.64 at -66.6 deg at the 30 mV bias and 18.9 at -65.9 deg at the 300 mV bias. That implies a residual on X of 16.4 % of the input at 30 mV, where conveyor.sp reads 17.3 %. A copy of conveyor.sp at a tenth of the amplitude reads 17.4 % and -8.19 %, so the difference is not a large-signal effect. It has not been traced.

## Mismatch at 100 mV rms

The gain spread is sigma/mean of the conversion gain over 30 mismatch samples at tt. We estimate each group's share by hand as weight x (gm/I) x A_Vt / sqrt(W L) per device, root-summed over the group's devices. The weights come from the sensitivities above: a DC-term device moves the output by 2.25 times its current error, Ib by a half, and the root mirror one for one. gm/I is taken from a DC sweep of single 4/10 n and 20/10 p devices at tt (4.5 and 5.2 /V at 3.57 uA), and estimated for the other groups from their overdrive. A_Vt is the kit's 7 mV um (n) and 4.5 mV um (p).

The ngspice column for the core comes from tb/budget/core_mismatch.py (`make core-mismatch`). It runs the core bench (tb/core.sp) on the extracted core at the 100 mV bias with 40 seeds, as operating points, with mm_ok=0 on every MOS but the group's, and gives the DC term's sigma times 4.5 at the output.

| Group | Devices | Area per device (um2) | gm/I (1/V) | Weight | Per device, hand (%) | Output share, hand (%) | Output share, ngspice (%) |
|---|---|---|---|---|---|---|---|
| n replica and rest replica | XSQ.XMNS2A to E, XSQ.XMNS3A to E | 1000 | 4.5 | 2.25 | 0.10 | 0.32 | 0.39 |
| p replica and rest replica | XSQ.XMPS2A and B, XSQ.XMPS3A and B | 392 | 5.2 | 2.25 | 0.12 | 0.38 | 0.34 |
| sum mirror | XSQ.XMPM1, XSQ.XMPM2 | 400 | 6.5 | 2.25 | 0.15 | 0.47 | 0.51 |
| cancellation mirror | XMIR.XMK1A to E, XMIR.XMK2A to E | 720 | 3.5 | 2.25 | 0.09 | 0.29 | 0.31 |
| whole core, DC term | | | | | | 0.79 | 1.00 |
| pair and reference diodes (law factor) | XSQ.XMNS, XMNR, XMPS, XMPR | 40 and 200 | 4.5 | 0.5 | 0.50 | 0.50 | not run |
| averager | XAVG.XMAA to D, XMAFA to D, XMAOA to D | 140 | 4 | 0.5 to 1 | 0.24 | 0.29 | not run |
| root mirror | XROOT.XMRDA and B, XMROA and B | 80 | 3.3 | 1 | 0.17 | 0.23 | not run |
| feedback mirrors | XMIR.XMPD, XMPN, XMPT, XMND, XMNP | 40 | 5 | 0.25 | 0.43 | 0.24 | 0.004 in the DC term |
| Root sum | | | | | | 0.99 | |

The whole detector read 0.93 and 0.92 % on the schematics and 1.28 and 1.55 % on the extracted core, each over 30 samples (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core"). The core's own DC term gives 1.00 %, more than the root sum of its four groups (0.79 %). The difference is not traced. The sum mirror leads, because its size is held down by the pole that the 500 kHz ripple asks for. The groups outside the core have no run of their own. `make mismatch` (tb/budget/mismatch.py) runs the whole detector by group on the schematics, 30 samples each, and took some 20 minutes a group on a loaded machine. Its one run so far, the n replicas at their earlier 490 um2, read 0.93 %.

## Reconciliation

This reconciliation was made with the first trickle of 2.82 nA and before the minimum-current clamp was added, so its whole-detector figures and its sums carry the old trickle line (-0.59, -0.18 and -0.06 %). The last line of the table gives the convert figures of the CI run of the present circuit; the block lines other than the trickle were not rerun after the start-up change. The convert bench at tt (150 us, schematic) gives +0.302, +0.185 and -0.055 dB at 30, 100 and 300 mV, which is +3.54, +2.15 and -0.63 %, with 77.3, 98.7 and 157.8 uA of supply. The lines add to +4.07, +2.52 and -0.50 %, so 0.53, 0.37 and 0.13 % points too high. At 30 mV the lines are large enough that their products matter, and adding them is not the loop's own arithmetic. Put through the loop's equation,

    x^2 (1 + aF + t) (1 + eb) (1 - 9 d (1 + aF + t)) = g
    Vout / Vrms = (1 + c) (1 + aO) (1 + k) x

they give +3.66, +2.37 and -0.53 %, once the small resistor and ripple lines are multiplied in. Here x is Iav over its ideal value for the current that reaches the squarer, g comes from the squarer line as drawn, c is the conveyor line, d the DC term, eb the mean Ib error, t = It / Iav, and aF, aO and k are the ratio errors of XAVG.XMAF, XAVG.XMAO and XROOT.XMRO. That leaves -0.12, -0.22 and -0.10 % points unassigned. The decks hold Ib at its ideal value, while the loop runs it about 5 % higher at 30 mV. Copies of squarer.sp and conveyor.sp with Ib raised by 4.7 %, and the squarer's current cut to the 0.92 of ideal that the conveyor passes, moved the squarer line by +0.18 and the conveyor line by +0.22 % points. The remainder is therefore of the size of this approximation, and we do not assign it.

The signed totals meet the specification's rows at tt, but only by cancellation. The conveyor line is four and eight times its allocation at 30 and 100 mV, and the square-law line, of the opposite sign, is 1.3 and 2.6 times its own (at 300 mV it is +1.4 % where -3 % was allocated). Both grow as Ib falls, because the pair's inversion level and its gm fall together. The conveyor error is set by the in-phase part of the loop gain (cos 66.6 deg / 5.64 = 7 % at 30 mV) and not by |T| alone, which the allocation assumed. The mirror line is four times its allocation at 30 mV. The diodes XMIR.XMND, XSQ.XMNR and XAVG.XMA run at their own Vgs (near 0.82 V at 30 mV) while XMIR.XMNP and XSQ.XMNS2 sit at 1.28 V and the uncascoded XAVG.XMAF and XAVG.XMAO at 2.45 V. The DC term of +0.76 % of 2 Ib at 30 mV is five times the 0.15 % that the architecture sets for matching alone. The trickle was 2.82 nA with 20 series 0.3/10 devices, above the 1 to 2 nA of the architecture. It is now 1.28 nA from 20 series 0.3/20 devices. The sum of magnitudes is 21.6 % at 30 mV and 11.0 % at 100 mV, against the architecture's 12 % and 5.9 %. The allocation itself already sums to 12.5 % at 30 mV.

## Not yet measured

- Corners. No budget deck has been run beyond tt. Two quick checks were made by swapping the corner library in a copy of a deck. The 0.3/20 chain reads 0.93 nA at ss_cold in an operating point of the loop bench, and has not been run at ff_hot. The minimum-current clamp of the start-up cell (XSTART.XMK) carries less than 1e-29 A at each level in a copy of startup.sp at tt, and nothing measurable at ss_cold at the 30 mV bias. The resistor ratio is -0.49 % at res_bcs and +0.41 % at res_wcs, and -0.02 and +0.03 % at -40 C and 85 C. Whether the square-law and conveyor lines still cancel at ss with -40 C and at ff with 85 C is the main open question, since each is near 8 % at 30 mV.
- Mismatch. The decks use the typical libraries only. The sensitivities above apply to random ratio errors as well, and the DC term's gain of 4.5 makes XMIR.XMNC and the replicas the devices to watch (dulrms architecture, section Mismatch budget).
- Closed loop. The block decks run with the loop open at the ideal Iav, and ripple.sp drives the averager with an ideal sin^2 current. Interactions through the real loop are only seen in the remainder above.
- Frequency and supply. Every line is at 1 MHz and 3.3 V. The conveyor line will grow towards 5 MHz.

## Running the decks

Each deck prints its figures as `name = value` lines, named by line, device and level (for example `out_xmir_xmnp_pct_30m`). The six decks take about 75 s together on one core.

    make budget
