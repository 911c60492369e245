# Gain spread of 1.55 % in the first CI run of the drawn core

The schematics read 0.93 % and 0.92 % sigma/mean in two 30-sample runs at tt, and the first CI run on the extracted core read 1.55 % against the 1.333 % of the row.

## Cause

The drawn core splits every multi-finger device into single-finger instances, and the kit draws each instance on its own. That changes every draw of the 30 seeds, not the spread that the areas allow: the kit scales its threshold and current-factor draws with 1/sqrt(W L) of the instance, so one device of ng fingers and ng devices in parallel have the same sigma but for the 3 nm width and length draws. A 40-seed run of the core's DC term alone (tb/core.sp at the 100 mV bias, operating points) read 0.233 % on the schematic and 0.222 % on the extracted core, which is 1.05 and 1.00 % at the output. Four 30-sample estimates of the whole detector, two on each netlist, read 0.93, 0.92, 1.28 and 1.55 %. Their mean, 1.17 %, is what the sizes give, and 30 samples estimate sigma only within some 13 %, so the first two runs were low.

## Fix

The sum mirror, which led the core's DC term, went from 40/10 (ng=4, W/L 4, gm/I of 7.3 /V) to two series 28/7 units (W/L 2, 5.4 /V) of the same area. Its share fell from 0.51 to 0.37 % and the whole core's from 1.00 to 0.64 % (make core-mismatch, 40 seeds at tt, extracted). The root sum of the four groups fell only from 0.79 to 0.71 %, so part of the whole core's drop is the spread of a 40-seed estimate itself. The price is a slower mirror: 56 % of one replica's 500 kHz fundamental now reaches SUM against 47 % (make squarer, tt, schematic), and the ripple at 500 kHz and 100 mV rms at ss_cold rose from 4.5 to 5.0 % with the 5 pF output filter of that time (convert, extracted core). The filter is now 6 pF (design review, B1).

Two 30-sample estimates of the whole detector with the new mirror read 0.95 % and 1.19 % (convert at tt with --samples 30, extracted core), the second on a netlist with a DRV level servo that was later taken out again. The root sum of the groups in doc/error_budget.md is 0.97 %. The sizes therefore sit at the 1.0 % that we size for rather than below it, and signoff/pending keeps gain-spread-margin.

## Second and third attempts, outside the core

The averager and the root mirror are schematic blocks outside the drawn core, so their sizes could change without a new layout.

- Second attempt: every stack of the averager went from four series 3.5/10 units to eight series 7/10 units, and the root mirror's units from two series 4/10 devices to four series 8/10 devices, both at the same W/L and four times the area. The added gates load ISQ with 3.5 pF and IAVO with 5.3 pF more (AC at 1 kHz, tt, 100 mV rms), so XCAV was cut from 19.9 to 16.3 pF and XCRF from 6 to 0.68 pF to keep both nodes' capacitance. The group runs (make mismatch, 30 samples, tt, schematic) read 0.16 % for the averager against 0.36 %, and 0.13 % for the root mirror against 0.20 %.
- Third attempt: the group of Rin and Rout alone (XCONV.XRI1 to 20 and XROOT.XRO1 to 22) read 0.30 % with units of 1/3.62 um. Units of 2/7.47 um, four times the area at the same 1 kOhm, read 0.14 %.

Both were kept. The step, startup, convert and loop rows hold at tt, ss_cold and ff_hot with them (signoff sim, extracted core, no mismatch), and the lowest phase margin at ss_cold fell from 58.7 to 57.6 deg with the wider input resistor.

A whole-detector run cannot resolve a change of this size. The kit draws mismatch in netlist order, so adding devices changes the draws of every device after them. A copy of the previous netlist padded with 16 unconnected devices, which shares the later draws with the second attempt's netlist, read 1.185 % where the unpadded netlist read 0.95 %, and the second attempt read 1.109 % on those shared draws (convert, tt, 30 samples, extracted core). One 30-sample run therefore reads the same circuit anywhere from 0.95 to 1.19 %.

The CI run with all three changes read 1.05 % (convert, tt, 30 samples, extracted core), within the row's 1.33 % but above the 1.0 % that we size for. The groups' root sum of 0.87 % is below it, and the largest shares left sit in the drawn core. signoff/pending keeps gain-spread-margin.
