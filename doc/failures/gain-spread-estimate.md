# Gain spread of 1.55 % in the first CI run of the drawn core

The schematics read 0.93 % and 0.92 % sigma/mean in two 30-sample runs at tt, and the first CI run on the extracted core read 1.55 % against the 1.333 % of the row.

## Cause

The drawn core splits every multi-finger device into single-finger instances, and the kit draws each instance on its own. That changes every draw of the 30 seeds, not the spread that the areas allow: the kit scales its threshold and current-factor draws with 1/sqrt(W L) of the instance, so one device of ng fingers and ng devices in parallel have the same sigma but for the 3 nm width and length draws. A 40-seed run of the core's DC term alone (tb/core.sp at the 100 mV bias, operating points) read 0.233 % on the schematic and 0.222 % on the extracted core, which is 1.05 and 1.00 % at the output. Four 30-sample estimates of the whole detector, two on each netlist, read 0.93, 0.92, 1.28 and 1.55 %. Their mean, 1.17 %, is what the sizes give, and 30 samples estimate sigma only within some 13 %, so the first two runs were low.

## Fix

The sum mirror, which led the core's DC term, went from 40/10 (ng=4, W/L 4, gm/I of 7.3 /V) to two series 28/7 units (W/L 2, 5.4 /V) of the same area. Its share fell from 0.51 to 0.37 % and the whole core's from 1.00 to 0.64 % (make core-mismatch, 40 seeds at tt, extracted). The root sum of the four groups fell only from 0.79 to 0.71 %, so part of the whole core's drop is the spread of a 40-seed estimate itself. The price is a slower mirror: 56 % of one replica's 500 kHz fundamental now reaches SUM against 47 % (make squarer, tt, schematic), and the ripple at 500 kHz and 100 mV rms at ss_cold rose from 4.5 to 5.0 % with the 5 pF output filter of that time (convert, extracted core). The filter is now 6 pF (design review, B1).

Two 30-sample estimates of the whole detector with the new mirror read 0.95 % and 1.19 % (convert at tt with --samples 30, extracted core), the second on a netlist with a DRV level servo that was later taken out again. The root sum of the groups in doc/error_budget.md is 0.97 %. The sizes therefore sit at the 1.0 % that we size for rather than below it, and signoff/pending keeps gain-spread-margin.
