# CI at 300 min of CPU time against 180

The .ci/run of commit 709aec8, on a clean clone with an empty HOME and 8 cores, passed with SIGNOFF PASS on both configurations but took 42 min 46 s of wall time and 300 min of CPU time (18003 s user), against the 30 min and 180 min that CI is held to. The landed CI run of that revision (commit e83e3c6, documents and one comment after it) took 39 min of wall time. The run before the revision of the OTA's reference (commit 245c647) had taken 21 min and 145 min.

## Cause

Most of the rise is the machine's speed, not the circuit. The convert bench at tt and 100 mV rms took the same time on the circuit before and after the OTA's reference moved onto the input's DC (232 and 238 s of CPU for its two runs, `signoff sim` one after the other on one machine), while every bench that the revision left unchanged took about twice its earlier run time in CI for the same accepted time points. The rest is the offset bench's two more transients at each corner (±50 mV).

Every transient bench stepped 5 ns at most, 200 points a period at 1 MHz, and the crest bench's stimulus, a PWL source with a point every 10 ns, made each point a breakpoint that cut the step: 44249 time points in its 100 us run. The floor bench, which has no signal, stepped 10 ns at most.

## Fix

The runs were sized again by what each figure needs, with the limits and the rows unchanged:

- convert, wideband at 1 MHz, startup: 10 ns at most, 100 points a period at 1 MHz (50 a period at 2 and 5 MHz). Against 5 ns the conversion at tt read 0.02 dB lower at 30 mV and 0.01 dB lower at 100 mV (convert bench at both steps, schematic core), and the frequency record on the present circuit was made at the new step.
- floor: 50 ns at most, the step shortening where the power-up needs it; at tt the floor read 0.0874 uV at 10, 20 and 50 ns.
- offset and step: 20 ns at most, since their rows compare runs or levels of the same run at the same step. At tt the shifts moved by under 0.00001 dB, settle_up by 0.01 us, settle_down by 0.04 us, the overshoot from 2.576 to 2.571 and the undershoot by 0.04 dB against the CI run at 10 ns.
- crest: the same wave as a behavioural source of time modulo its period, whose points are not breakpoints, 10311 time points in place of 44249 and 79 s of CPU in place of 286 s at tt (copies of the CI run's deck, run side by side); the error moved from +0.340 to +0.338 dB.

- every deck: ngspice's gmin stepping skipped (gminsteps=0 in the configuration's ngspice options). It failed on 48 of the 96 transient decks of a CI run and cost some 4 s an operating point. With source stepping alone every one of the 96, mismatch samples included, found its operating point, within 0.1 mV of the default's at every node (operating points only, from the decks of the CI run of commit e3bbbd3).

A CI run with the 10 ns step and the 50 ns floor alone (commit a6b7355) took 31 min 7 s and 201 min (12089 s user), still above both. With the crest source and the 20 ns offset and step benches as well (commit e3bbbd3) it took 26 min 36 s and 175 min (10521 s user), within both by less than we hold for a machine that may be slower, and the wideband bench was then 37 % of the spec check's run time. KLU in place of ngspice's own sparse solver saved 2 % on the offset bench at tt and was not taken. A 20 us run at tt showed 3 Newton iterations a time point and 78 % of the time in the devices' evaluation, and reltol at 1e-3 in place of 1e-4 saved nothing there. The run of the final commit is in the README, section CI time.
