# dulrms architecture

dulrms computes the rms value of a 30 to 300 mV rms baseband signal with an implicit loop. A class AB MOS translinear squarer divides the square of the input current by its own bias current, and that bias is the averaged output, so the loop settles on the square root without a rectifier. With input current i = v / (Rs + Rin) and averaged current Iav,

    Ib   = N Iav                    feedback mirror, N = 9/2
    Isum = 2 Ib + i^2 / (8 Ib)      squarer, while |i| <= 4 Ib
    Isq  = Isum - 2 Ib              rest replicas through the cancellation mirror
    Iav  = mean(Isq) = irms / 6
    Vout = 6 Iav Rout               Rout = 22 units of 1 kOhm

The square-law range 4 Ib is 3.0 times the rms current, so a crest factor of 2.8 stays in range. Rout holds 21 units against Rin's 20 for Rs + Rin, and a 22nd that sets the conveyor's loss at 1 MHz against the pair's law excess (+25, +14 and +5 % at the 30, 100 and 300 mV bias), which centres the error band. Every ratio is a ratio of whole units.

This note describes the detector, the cause of DRV's movement with the signal level, and the revision that answers it: gate restores that settle alike on the n and p sides, a small trim of the n coupling, and an OTA tail that follows absolute temperature. Figures are ngspice runs on the schematics (the core included) unless a run names the extracted core. The runs named "scratch" are copies of the named bench that save more nodes or use the candidate netlists, and are not committed.

## Block diagram

    IN --Rin--> X ==(class AB pair)== squarer --Isum--> SUM --Isq--> averager --Iav--+--> rootmirror --Irms--> Rout --> OUT (2 pF)
     \          ^      ^ DRV (AC)        ^ IBN, IBP       | rest replicas            |
      `-RY--> Y-+- OTA                mirrors <-----------+--------------------------+
          CY to VCM                      ^ trickle
                                      startup            (IREF biases conveyor, cascodes and startup)

| Block | Contents | Ports |
|---|---|---|
| conveyor | rppd Rin of 20 units from IN to X, the OTA (n pair) whose output DRV drives the squarer's gates, its reference network RY and CY, the 1.2 pF compensation, DRV's DC path to OA, the bias generator fed by IREF, and the tail generator | VDD VSS IN VCM X DRV IREF NCAS PCAS NBIAS |
| squarer | signal pair on the rails with drains at X, reference diodes, coupling from DRV to each gate, R-C-R gate restore, long replicas into SUM, long rest replicas on copies of the gate nodes returned to DRVL, sum mirror | VDD VSS X DRV IBN IBP SUM PREST NCAS PCAS |
| mirrors | cascoded feedback mirror (Ib = 9/2 Iav) and the cancellation mirror that takes the p rest replica's current out of SUM | VDD VSS IAVF IBN IBP SUM PREST NCAS PCAS |
| averager | long n diode with 21 pF on its gate, cascoded outputs to the mirrors and the root mirror | VDD VSS ISQ IAVF IAVO NCAS |
| rootmirror | 6:1 p mirror into Rout, output filter on its diode | VDD VSS IAVO OUT PCAS |
| startup | trickle of about 1.3 nA into the mirrors' input and the minimum-current clamp | VDD VSS IAVF NBIAS SENSE |

The squarer and the mirrors are drawn as one core. The revision changes sizes in the squarer and adds the tail generator inside the conveyor. No port of any block changes.

## Gate drive

The pair sits on the rails, so each device has no body effect and keeps half of the supply on its drain side. The translinear condition holds when both gates move by one common voltage, and the OTA's single output DRV drives both through cmim couplings (8.6 pF to GN, 4.5 pF to GP, each a divider near 0.7). Each gate is restored to its reference diode through an R-C-R tee that carries no DC current, so at DC the pair rests at exactly Ib and any DC at the input or in the OTA is kept off the squarer. The detector reads the AC rms of its input.

The rest replicas carry the DC term alone. Their gates GN3 and GP3 are copies of the signal gate nodes, with the same tees and a capacitor equal to the coupling plus the signal device's gate, so the DC term and its cancellation lag together when Ib changes. These capacitors return to DRVL, DRV low-passed by 330 kOhm against 3 pF to VSS, so that the rest gates follow DRV's slow movements while the 1 MHz signal stays off them.

DRV itself has no DC role at the pair. Its level is OA + A0 (X - Y), where OA is the OTA's mirror node (VDD less a p device's Vsg) and A0 = 39 is the OTA's gain at DC, and X - Y is what the pair's DC imbalance drives through Rs + Rin. Every change of DRV's level reaches both signal gates through the couplings and the rest gates through DRVL, 330 kOhm against 3 pF (1 us) and the rest couplings' share. The conveyor's loop (OTA, DRV, couplings, pair, X) is a band-pass, and its lower crossover gives it a slow mode of some T_mid times the gate restore's time constant, 100 to 300 us with the landed restore (13.1 us) and 60 to 200 us with the revised one (7.9 us), at midband loop gains of 7 to 25.

## The pair's imbalance and DRV's level

### Mechanism

The review of the band revision found DRV moving with the signal level, by up to 0.19 V at 130 to 150 us after the start of a run, and X - Y growing with the level (record "Design review", H1). A DC run of the pair showed that the drain voltage does not explain it. Two runs of the pair alone do.

The first (tb/budget/pair_step.sp, `make pair`) holds X at VCM and DRV at a fixed level, so that the source at X reads In - Ip directly, and steps Ib from its value at 30 mV rms (1.07 uA) to its value at 300 mV (10.7 uA). Each gate node then follows its diode through its tee. The n node holds the 8.0 pF coupling and the n devices' gates, some 11.6 pF, and restores in 13.1 us. The p node holds 4.5 pF and some 1.9 pF of gates and restores in 7.9 us. For the time in between the n device carries less of the new Ib than the p device, and the difference flows into X:

| Circuit | Corner | Peak In - Ip, % of the Ib step | GN below its diode 10 us after the step | GP above its diode |
|---|---|---|---|---|
| landed | tt | 23.1 | 240 mV | 133 mV |
| landed | ss_cold | 23.9 | 243 mV | 140 mV |
| landed | ff_hot | 22.7 | 228 mV | 118 mV |
| revised (below) | tt | 2.8 | 149 mV | 133 mV |
| revised | ss_cold | 3.3 | 161 mV | 140 mV |
| revised | ff_hot | 2.8 | 132 mV | 118 mV |

Every change of Ib therefore puts a transient of a fifth of the change into X. The conveyor answers it by moving DRV, and because the couplings pass no DC the answer becomes a level that the slow mode carries for hundreds of microseconds. That is H1. The convert bench starts each run from the rest state, so Ib steps from the clamp's 0.25 uA to its final value in its first 30 to 60 us, and DRV's offset at 130 to 150 us is the tail of that step.

The second run (tb/budget/pair.sp) drives the pair from the conveyor at the five levels of H1 with Ib fixed at each level's value (0.75 irms, and the 10 mV value at 0 mV), so that Ib never steps. X - Y then stays small at every corner, which is the pair's own steady imbalance:

| Circuit | Corner | X - Y at 0, 10, 30, 100, 300 mV, 280 to 300 us | DRV at the same levels |
|---|---|---|---|
| landed | tt | 0.00, 0.15, 0.44, 0.83, 0.61 mV | 2.270, 2.276, 2.287, 2.303, 2.296 V |
| landed | ss_cold | 0.03, 0.24, 0.57, 0.81, -0.03 mV | 1.910, 1.919, 1.932, 1.942, 1.910 V |
| landed | ff_hot | -0.01, 0.09, 0.35, 0.95, 1.51 mV | 2.632, 2.636, 2.645, 2.668, 2.686 V |
| revised | tt | -0.07, 0.07, 0.39, 0.67, 0.07 mV | 2.232, 2.238, 2.250, 2.262, 2.240 V |
| revised | ss_cold | 0.03, 0.23, 0.54, 0.73, -0.52 mV | 1.902, 1.910, 1.923, 1.931, 1.883 V |
| revised | ff_hot | -0.02, 0.09, 0.29, 0.74, 0.84 mV | 2.565, 2.570, 2.577, 2.594, 2.597 V |

The steady part is a rectification of a pair whose two halves do not carry the signal equally. At 1 MHz the n device's share of the signal current is 0.87 to 0.94 of the p device's (scratch run of the pair with the conveyor, tt), so their second-order terms differ. Their mean currents part by 0.02 to 1.5 % of the input's rms current in the table above, and the whole detector's figures below (1.7 to 3.3 % in the landed circuit) hold the tail of Ib's step as well. The steady part moves DRV by 20 to 50 mV from 30 to 300 mV rms.

In the whole detector (scratch copy of the convert bench, 1 MHz, averaged over 130 to 150 us) both parts show:

| Circuit | Corner | X - Y at 0, 10, 30, 100, 300 mV | DRV at 30, 100, 300 mV | DRV's largest move between 30 and 300 mV |
|---|---|---|---|---|
| landed | tt | 0.08, 0.30, 1.00, 2.70, 5.04 mV | 2.309, 2.376, 2.465 V | 157 mV |
| landed | ss_cold | 0.10, 0.44, 1.25, 2.95, 5.32 mV | 1.960, 2.030, 2.127 V | 167 mV |
| landed | ff_hot | 0.06, 0.18, 0.79, 2.47, 4.68 mV | 2.662, 2.724, 2.791 V | 129 mV |
| revised | tt | 0.08, 0.27, 0.70, 1.21, 0.86 mV | 2.263, 2.283, 2.272 V | 20 mV |
| revised | ss_cold | 0.10, 0.39, 0.91, 1.45, 1.33 mV | 1.938, 1.961, 1.958 V | 22 mV |
| revised | ff_hot | 0.06, 0.18, 0.56, 1.12, 0.66 mV | 2.587, 2.608, 2.591 V | 21 mV |

At 230 to 250 us the revised circuit reads 21, 23 and 22 mV, so its level has settled. The landed circuit is still moving there, by 126, 136 and 102 mV.

### Revision

**Matched gate restore.** The n tees are scaled in impedance so that both gate nodes restore with one time constant. The n node's resistors fall from 500 to 262 kOhm each (rppd 0.5 by 516 um) and its middle capacitor rises from 3.0 to 5.7 pF (cmim 61.7 um square), which keeps the tee's inner corner R C at 1.5 us and brings the node's restore to 7.9 us, the p node's. The rest n tee changes alike. A matched pair of tees removes the first-order imbalance of an Ib change, because each device then lacks the same share of its new current at every instant. What remains is 2.8 to 3.3 % of a tenfold step and 1.3 % of a 10 % step (tt, against 18.5 % in the landed circuit), so part of it is a restore mismatch of 1 to 2 % from the gates' bias-dependent capacitance and part the pair's non-linearity. The p tees, not the n tees, set the common time constant, since slowing the p side to 13.1 us (tried first, p resistors at 906 kOhm) delayed the start-up at tt and ss_cold by 10 to 20 us and left the output more than 1 dB high at 100 us there.

**n coupling trim.** XCCN grows by 8 %, from 8.0 to 8.64 pF, and XCGN3 with it (the coupling plus MNS's gate), so that the n device's share of the drive rises to the p device's. Each is drawn as two halves (53.7 and 54.1 um square), since the kit's largest MIM device is 75 um square. Without the trim the revised detector moves DRV by 26, 31 and 28 mV between 30 and 300 mV (130 to 150 us), and with it by 20, 22 and 21 mV. A 15 % trim was also run. It settles DRV a little lower at 300 mV but changes the n node's capacitance enough to need the tee scaled again, and gains nothing at 130 us.

**A tail that follows absolute temperature.** The 30 mV conversion is set by two terms of opposite sign, the pair's law excess and the conveyor's loss at 1 MHz (scratch run of the pair with the conveyor, Ib fixed at 1.07 uA, 1 MHz):

| Corner | Law excess at the 30 mV bias | In the reading | Conveyor's transfer | Sum | Convert bench, 30 mV, landed |
|---|---|---|---|---|---|
| tt | +25.7 % | +0.99 dB | 0.840 (-1.52 dB) | -0.52 dB | -0.26 dB (CI, extracted core) |
| ss_cold | +25.1 % | +0.97 dB | 0.885 (-1.06 dB) | -0.09 dB | +0.18 dB |
| ff_hot | +26.3 % | +1.01 dB | 0.787 (-2.09 dB) | -1.07 dB | -0.77 dB |

The law excess is the same at every corner within 1.2 % points. The corner spread of the 30 mV reading, 0.95 dB, is the conveyor's. Its loop gain at 1 MHz and the 30 mV bias is 3.9 at ss_cold and 2.5 at ff_hot (loop bench), because the OTA's input pair and the signal pair both run near weak inversion, where gm / I falls as 1 / T, and the bcs resistors lower Rs + Rin. The sum column sits some 0.27 dB below the bench at each corner, which is the 22nd unit of Rout less the loop's other terms.

The OTA's tail therefore comes from a ΔVgs cell. A 2.5 uA branch of the bias generator feeds a diode (40 / 2 um), whose gate drives a device four times wider with 15.6 kOhm of rppd in its source. In weak inversion the resistor holds n Vt ln 4, near 50 mV, so the cell's current rises with absolute temperature, and a p mirror and an n mirror take it twenty times to the tail. The tail is 59 uA at tt, 46 uA at ss_cold and 73 uA at ff_hot (operating point), against 50, 45 and 55 uA from IREF before. The loop gain at 1 MHz and the 30 mV bias becomes 3.5, 4.2 and 3.0. The tail depends on IREF with a sensitivity near 0.45 (the logarithm, and XMQ1's share of the degeneration), and on rppd's spread inversely. At the locked corners the resistor's corner runs the same way as temperature and supplies much of the spread. At the crossing of ss at -40 C with bcs passives the tail is 52.5 uA and the margin at the 300 mV bias 63.2 deg, because the loop gain there is lower than at ss_cold (record "Corner crossings").

### Routes compared

| Route | What was run | Result | Taken |
|---|---|---|---|
| Matched gate restore | lag run and convert, startup, step at the three corners | imbalance of a step 23 % to 3 %; DRV's move 129 to 167 mV to 20 to 22 mV; startup and step faster | yes |
| A DC level for DRV (an active load, gain 4 to 10 below 10 kHz) | the earlier revision's runs (design failure note "A DC level for DRV opened 100 kHz but missed the start-up") | 100 kHz met; start-up 1.1 dB low at ff_hot, because the 20 % imbalance of Ib's rise still moved DRV | no. With the matched restore its cause is mostly gone, and the route is left for the band (see below) |
| n and p laws matched by the coupling | XCCN at +8 and +15 % | steady move 20 to 22 mV; the 15 % step needs the tees rescaled | +8 % |
| Imbalance taken up at X by a servo | hand analysis | a second high-pass inside a loop of midband gain 7 to 25 puts a pair of poles near the lower crossover, with little damping | no |
| OTA tail falling with Iav (80 uA less 12.5 Iav, from the mirrors' diode) | convert at the three corners, loop | 30 mV +0.17 to +0.32 dB, margin at the 300 mV bias kept; but OA follows the tail, and DRV moves 30 to 84 mV with the level | no |
| Gates held at their diodes by switches through the ramp (to 20 us after it, and while the clamp acts) | startup at the three corners | the loop still starts 45 to 60 us after the ramp and overshoots to +2 to +3.5 dB at ss_cold | no |
| A follower that pre-charges the averager's gate | startup at the three corners | starts 5 to 10 us earlier; keeps 1 nA in the averager at rest, 0.13 mV on OUT | no |
| A tail that follows temperature | convert, loop | 30 mV at ff_hot -0.73 to -0.58 dB (with the restore), ss_cold 100 mV +0.53 to +0.57 dB, margin at the 300 mV bias 54.5 to 51.6 deg at ss_cold | yes |
| Both restores at 5 us in place of 7.9 us | startup, convert, loop, step at the three corners, after the review | start-up with a 2 us ramp at ss_cold +0.52 to -0.07 dB, overshoot 2.3 to 2.5 to 2.0 to 2.2 times; but 30 mV at 1 MHz lower by 0.15 to 0.17 dB (-0.76 dB at ff_hot) and 100 kHz lower by 0.28 dB at tt | no |

### What the revision does not reach

- DRV's level after a level step is not settled within 10 us. After a step from 30 to 300 mV rms DRV jumps by 60, 70 and 32 mV (tt, ss_cold, ff_hot; the landed circuit 230, 218 and 228 mV) and comes back within 20 mV of its final level over some 100 to 150 us, along the slow mode. A residual of 3 % of the step would move DRV by only 20 to 57 mV at the two biases, so most of the jump comes from the pair clipping and rectifying while Ib is still far below its new value, in the first microseconds after the step. Only a lower DC gain of the OTA removes the slow mode, and below the band's 100 kHz edge that means an active load. After power-up DRV is still 0.14, 0.04 and 0.23 V below its settled level 50 us after the ramp, and keeps rising for more than 100 us.
- DRV's headroom at the 300 mV crest with a crest factor of 3.2. That crest lies beyond the square-law range of 3.0, the pair rectifies at the peaks, X - Y reaches 19 mV and DRV's level rises by 0.5 V. DRV's peaks come within 10 to 22 mV of VDD over 80 to 100 us after power-up and within 28 to 195 mV once settled, at every corner, before and after the revision (scratch copy of the crest bench from a 10 us ramp, tb/stimulus/crest_3p2.inc). A DC level for DRV, or a wider square-law range, is needed for the goal of 0.2 V. The reading holds. Over 80 to 100 us it is within 0.17, 0.22 and 0.09 dB of the same signal's settled reading at 280 to 300 us (revised circuit before the coupling trim).
- DRV's headroom at the 300 mV crest with a crest factor of 2.8 is 0.10 V at ff_hot (1.59 to 3.50 V), below the goal of 0.2 V. DRV's level is OA + 39 (X - Y), so 2.6 mV of OTA offset or 0.13 uA of imbalance through Rs + Rin takes the rest of it, and with mismatch some samples may put the crest on the rail. The crest row runs with 30 mismatch samples at every corner in the record of the rows over mismatch.
- The 30 mV error is not within ±0.25 dB at every corner. With the revision it reads -0.20, +0.13 and -0.59 dB (schematic core), and 30 mismatch samples at ff_hot read -0.87 to -0.26 dB (standard deviation 0.16 dB), so the goal of every sample inside ±0.75 dB is missed by 0.12 dB. The conversion at 100 mV reads +0.28, +0.56 and +0.00 dB, so the error band from 30 to 300 mV is -0.59 to +0.56 dB.

## Start-up

The revision changes the start-up in two ways. The matched tees remove the imbalance of Ib's rise, so the loop's start no longer depends on the sample's draws as much, and the faster n restore shortens the wait for the gates after the supply ramp. Most of the remaining time is the averager's gate charging across its weak-inversion range from the clamp's state, some 50 us at ss_cold with the squarer's 0.3 uA at the clamp bias.

Output 100 us after the supply ramp, 30 mV rms, startup bench with 2, 10 and 50 us ramps (the input's DC at VCM):

| Corner | 2 us | 10 us | 50 us | Within 1 dB from (10 us ramp) |
|---|---|---|---|---|
| tt | -0.10 dB | -0.18 dB | -0.12 dB | 76 us |
| ss_cold | +0.52 dB | +0.29 dB | +0.15 dB | 89 us |
| ff_hot | -0.51 dB | -0.51 dB | -0.44 dB | 58 us |

The times count from the end of the ramp. The landed circuit read -0.17, +0.62 and -0.88 dB with a 10 us ramp (CI, extracted core), and within 1 dB from 75, 94 and 69 us. With 30 mismatch samples at ff_hot the revised circuit reads -0.83 to -0.13 dB, within 1 dB from 56 to 60 us in every sample, where the landed circuit had 10 samples more than 1 dB low at 110 us. The goal of 50 us is met only with 50 us ramps at tt and ff_hot (48 and 43 us; 68 us at ss_cold).

## Headroom

| Path at ss_cold (3.0 V, -40 C) | Budget |
|---|---|
| X at VCM ± 50 mV | one device of the pair loses 50 mV of the 0.6 V that it keeps beyond 0.9 V of Vds at the crest |
| OTA input pair at VCM ± 50 mV | the tail node moves with it, from near 0.75 V to 0.70 V at VCM - 50 mV, against the 0.2 V that the tail device needs (hand estimate); the tail is 46 uA here |
| DRV at 300 mV rms, crest factor 2.8 | 1.22 to 2.58 V at the peaks (crest bench, revised); 1.59 to 3.50 V at ff_hot, 0.10 V from its rail, and 1.41 to 3.06 V at tt |
| DRV at 300 mV rms, crest factor 3.2 | within 10 to 195 mV of VDD at every corner, see above |
| the ΔVgs cell | 2.5 uA through the 40 / 2 um diode; the wide device keeps 2.0 V of Vds at ss_cold |

## Band

The matched restore moves the n tee's corner from 12 to 20 kHz. At 100 kHz the n gate then takes 0.88 of its 1 MHz share of DRV in place of 0.94, as the p gate already did (0.88), and at 1 MHz 0.994 in place of 0.997 (hand calculation of the tees with the gate nodes' capacitance). DRV's move after a change of level is a quarter of what it was, but it still moves after power-up, so DRVL keeps its 330 kOhm and 3 pF, and the band's lower edge stays where the rest gates pass half of DRV's swing at 100 kHz (E1). `make freq` is run again on the revised circuit and its record gives the band. Before the revision it was 300 kHz to 1 MHz within ±1 dB at every corner, with 100 kHz at -0.42 to -2.44 dB (record "Conversion against frequency", commit 609e225).

## Stability

The tail that follows temperature moves the conveyor's upper crossover at the 300 mV bias to 22.2, 26.4 and 18.8 MHz (tt, ss_cold, ff_hot) with phase margins of 56.8, 51.6 and 61.2 deg (loop bench, schematic core; the landed circuit 64.7, 54.5 and 71.6 deg on the schematic core, 66.6, 57.9 and 72.8 deg in CI with the core extracted). At the 30 mV bias the margins are 79, 75 and 83 deg, and the start-up clamp's loop keeps 82 to 84 deg. The ΔVgs cell has no loop of its own, since IREF feeds its diode.

## Supply current

At 300 mV rms and tt the supply current is 188 uA (convert, schematic core) against 240 uA, some 19 uA more than before for the tail at 59 uA and the cell's 8 uA.

## Verification

| Bench | Change | Rows |
|---|---|---|
| startup | runs to 160 us after the ramp and prints the settled 30 mV reading at 150 to 160 us besides the reading at 100 us | startup at every corner; own rows over 30 mismatch samples at ss_cold and ff_hot for both figures, within 1 dB in every sample |
| crest_high | new: crest factor 3.2 at 300 mV rms from a supply ramp, read at 80 to 100 us and 270 to 290 us after the ramp, with DRV's room to the nearer rail | outside CI (tb/sweeps/mismatch.toml adds it to the configuration for the record), since the goal is missed on DRV's headroom and each run takes some 2 min alone; listed in signoff/pending |
| convert, loop, step, floor, crest, offset | unchanged | as before |
| pair, pair_step | new decks in tb/budget, `make pair` at the three corners | the mechanism above |
| a make target of its own | startup, crest and crest_high with 30 samples at each corner, and startup at ss_cold with a 2 us ramp | record in doc/ |

The own rows over mismatch run 30 samples at ss_cold and ff_hot in CI, with signoff's fixed seeds, which are those of the record. The startup bench steps 20 ns (50 points a period), which moves its readings by 0.006 dB at ff_hot against 10 ns and halves its run to some 33 s alone. The wideband bench (a stretch row) runs its 5 MHz part at 25 points a period in place of 50. At tt its figures moved by -0.06, +0.01 and +0.09 dB and its CPU time fell by some 20 %. A first CI run of the revision with 10 samples at ff_hot took 12 min of wall time and 75 min of CPU time on 8 cores, so CI's time allows the 30 samples at two corners, and the README gives the run's time.

## Earlier revisions

### The input's DC level

The OTA's reference input Y follows the input pin's DC instead of VCM. RY, 5 MOhm of rhigh, runs from IN to Y, and CY, 5 pF of cmim, from Y to VCM. Below about 6 kHz Y sits at the input's DC, and above it at VCM plus a small part of the signal, so DRV's level does not depend on the input's DC. The offset bench holds the shift within 0.004 dB at ±50 mV (CI). Y carries v / (1 + j w RY CY) of the input, which lowers the input current by 0.2 % in quadrature at 100 kHz, and RY takes 0.4 % of the current in Rin, 0.002 dB through the 1 kOhm source.

### Rest-gate network, tried and withdrawn

A slower copy of DRV for the rest gates (DRVL's capacitor 14 pF to VDD, rest couplings cut by 10 % with capacitors to the rails making up the node) opened 100 kHz to -0.80 dB at ff_hot but raised the floor to 5.4 to 6.9 mV in CI, because with no signal the cut left the rest replicas short of the DC term while DRV drifted (design failure note "A slower DRVL opened 100 kHz and raised the floor", review rows G1 to G6). With the matched restore DRV's drift after a level change is small, but it remains after power-up, so the network is not brought back.

### DC-coupled gate drive and a faster conveyor

Gates driven through a translinear level shift would carry the input's DC into the pair and need level shifts matched to about 0.2 mV (review finding DR1). A faster conveyor for 5 MHz needs some three times the OTA's gm at 30 mV and three times its tail at 300 mV, some 270 uA of supply against the 240 uA row (E3). Neither is taken, and the wideband row stays a printed stretch miss.
