Design review
=============

The plan of the detector was reviewed before design, and a second review of the plan added three cases (C1 to C3). The first cut was then reviewed (R1 to R7), and the revised cancellation was read by one reviewer (RV1, RV2). A further reading of the revision by a reviewer with no part in it, by hand analysis and no simulation, gave A1 to A5. A reviewer with no part in the design then read the change of the sum mirror to two series units (B1, B2), by hand analysis, small numerical models and waveforms of earlier runs. The drawn detector was read whole and run outside CI at other frequencies and at five crossings (D1 to D4). The detector with its model and datasheet was then read, run on a clean clone and set up as a new user would (E1 to E6). The revised architecture, in which the OTA's reference follows the input's DC (record "dulrms architecture"), was last read by one reviewer with no part in it, given only that note and the specification, by hand analysis and small numerical models of its own (F1 to F8), before the circuit changed. The note then gained a rest-gate network that opens 100 kHz, and a second reviewer with no part in it read that version in the same way (G1 to G6), again before the circuit changed. That network was built with the G1 fix, met 100 kHz and the start-up, raised the floor to 5 to 7 mV in CI, and was taken out, so the G rows describe a circuit that is no longer carried. The landed revision was then read and run outside CI with `signoff sim` (H1 to H6). The architecture note was revised with the pair's imbalance traced to unequal gate restores, and one reviewer with no part in it, given only that note and the specification, worked cases through it by hand analysis and small numerical models of its own, with no circuit simulation (J1 to J9), before the circuit changed. The table keeps each finding with its failing case, its severity, the fix that the circuit carries and the run that covers it today. Runs named here are ngspice runs, on the extracted core where the core is named so and on the transistor-level schematics otherwise, and "pending" means the row is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, status today
   * - DR1
     - Two OTA outputs into megohm gate resistors turn any DC current difference into translinear offset (12 mV at 6 nA, a floor near 9 mV).
     - serious
     - One OTA output (DRV) drives both gates through 1 pF cmim couplings. Each gate is restored to its reference diode through an R-C-R tee that carries no DC current, and DRV has its own 1 MOhm DC path.
     - floor bench after a supply ramp (0.0002 mV at tt, 2.6 mV at ff_hot, met), squarer block bench (tb/squarer.sp), gain_spread (missed, pending).
   * - DR2
     - The gate restore delays the pair's DC term while the cancellation follows Iav at once, so settling from 30 to 300 mV takes 35 to 100 us.
     - serious
     - The cancellation mirror's gate is lagged through 1 MOhm and 5.4 pF, close to the restore tee's time constant.
     - step bench at every corner: settle_up 15.4 us at tt and 16.7 us at ss_cold, settle_down 72 us at tt and 80 us at ss_cold (met). startup bench.
   * - DR3
     - With N = 4 the square-law range of 2.83 barely covers a crest factor of 2.8.
     - serious
     - N = 9/2, K = 6 and Rout of 21 units against Rin's 20 units.
     - Crest-factor run not built yet (pending, together with C1).
   * - DR4
     - A 20 nA start-up trickle costs 3.9 % at 30 mV.
     - serious
     - A trickle of 1.28 nA at tt from 20 series 0.3/20 devices gated by the reference (tb/budget/startup.sp). A minimum-current clamp in the start-up cell holds Ib near 72 nA at rest (ss_cold) and is off once the loop carries more than about 15 nA, because the trickle alone left the loop idle for 65 us after the supply ramp at ss_cold (design failure note "Slow start from the trickle alone at ss and -40 C").
     - startup bench at every corner, convert at 30 mV, and the clamp loop's margin in the loop bench.
   * - DR5
     - The pair sits in moderate inversion at 30 mV and reads 7 to 9 % high, while mobility reduction pulls 300 mV low.
     - serious
     - The error budget has signed columns at 30, 100 and 300 mV, and the conveyor's level-dependent loss is set against the square-law excess.
     - convert at three levels at every corner (+0.34, +0.16 and -0.08 dB at tt, met), error budget with its ngspice column.
   * - DR6
     - The conveyor loop gain at 1 MHz and 30 mV was short of the budget.
     - minor
     - OTA with a 50 uA tail and a 1.2 pF integrating capacitor at DRV. Loop gain at 1 MHz is 5.6 at the 30 mV bias at tt.
     - loop bench at every corner (pm_deg and t1mhz).
   * - DR7
     - The wideband goal at 30 mV needs more OTA gm than the phase margin allows.
     - minor
     - None now. The stretch row is printed.
     - wideband bench (-0.19 dB at 100 mV and -1.25 dB at 30 mV at tt; the 30 mV case is missed and listed as wideband-30m).
   * - DR8
     - CI time adds up to about 27 minutes if runs are sized in microseconds.
     - minor
     - Runs are sized by their settling need (80 us, 150 us at 30 mV, 280 us for the step).
     - CI wall time, recorded in the README with each bench's run time and accepted time points (7 min 46 s on 8 cores).
   * - DR9
     - A p-input OTA pair at VCM has 0.17 V of headroom at ss_cold.
     - minor
     - The OTA has an n-input pair.
     - loop and convert at ss_cold.
   * - C1
     - A 300 mV rms input with a crest factor of 2.8 needs twice the DRV swing of a sine, and no transistor run shows it.
     - serious
     - Not built yet. At tt the sine needs DRV from 1.62 to 2.49 V, and the crest case needs about 1.19 to 2.93 V against an OTA range of roughly 1.1 to 2.95 V.
     - Pending (crest-factor).
   * - C2
     - Long matched devices add channel delay that the loop budget left out, so the margin at the 300 mV bias falls below 45 degrees.
     - serious
     - Held for the plan. The loop bench now includes the pair's own delay, and a 5 kOhm zero in series with the DRV capacitor restores the margin (59.6 degrees at the 300 mV bias at tt, 54.9 at ss_cold). The pair is still smaller than the mismatch budget asks, so the trade is open.
     - loop bench at every corner, gain_spread (pending).
   * - C3
     - One NCAS and one PCAS line cannot hold both the replicas at X's drain voltage and the mirrors' cascodes at ss_cold.
     - serious
     - Shared lines kept. Lines of their own cannot hold both replicas at X, because the n rest replica's cascode (XMNC3) sinks from SUM while the p replica's (XMPC2) sources into it, so SUM would have to sit both above and below X. At tt the n replica drains sit at 1.23 V and the p replica drains at 2.15 V against X at 1.65 V. A DC operating point of single pair devices at the reference gate voltage gives 0.21 % (n) and 0.08 % (p) more current at X's drain voltage than at the replicas'. That scales the law factor by about 0.15 % and the output by under 0.1 %, and the rest replicas sit within 9 mV of their replicas, so the DC term does not see it. A schematic copy of the crest bench at ss_cold, with the nodes probed, shows XMNC3 at 0.04 V from drain to source at the crest peaks (SUM down to 1.20 V), while the rest replica below it keeps 1.16 V and stays saturated. The crest_factor row reads -0.01 dB there.
     - crest_factor at every corner in CI. The operating point and the probed crest run are recorded here and were not repeated after later changes.
   * - R1
     - The first cut's gain spread is 3.5 % sigma/mean against 1.33 %, led by the 9 Iav cancellation chain and the small replica against reference pairs.
     - serious
     - Rest-replica cancellation with long replicas (n 1000 um2, p 392 um2), a long DC-only cancellation mirror (720 um2), the 9 Iav chain removed. The n replica pair alone read 0.93 % at 490 um2, so its area was doubled (design failure note "Gain spread led by the n replicas").
     - gain_spread in CI (30 samples at tt, extracted core), the per-group runs of tb/budget/core_mismatch.py, and the table in doc/error_budget.md.
   * - R2
     - floor at ff_hot with 30 mismatch samples reads 1.5 to 6.1 mV, with a slow decay after power-up.
     - serious
     - Rest gates that copy the signal gates, with their capacitors returned to a low-passed DRV (DRVL). Without DRVL the floor read 26.8 mV at tt (design failure note "Floor of 27 mV after the rest replicas went in").
     - floor at every corner and floor_mismatch (30 samples at ff_hot, every sample at most 3 mV) in CI.
   * - R3
     - floor at ff, 3.6 V, 85 C with wcs passives reads 4.37 mV without mismatch.
     - serious
     - As R2.
     - The crossing run recorded in doc/crossings.md (ff_hot_wcs).
   * - R4
     - 100 mV rms with the input's DC 20 mV off VCM reads 1.04 dB low, because DRV has no defined DC level.
     - moderate
     - DRV's DC path (1 MOhm to OA) stays, and the input pair is 40/0.5. Sensing X through a capacitor removed the shift but slowed the start-up (design failure note "Floor of 27 mV after the rest replicas went in"), so it was not kept.
     - input_offset (VCM -10 and +10 mV, within 0.25 dB of the centred error) at every corner in CI. At 20 mV above VCM the conversion reads 0.83 dB low at tt. Three attempts at a DC level for DRV (two level servos, and the OTA's reference input on X's own DC) held +-20 mV within 0.07 dB and each made the start-up miss (design failure note "Conversion 0.81 dB low with the input's DC 20 mV above VCM", pending as drv-dc-level).
   * - R5
     - Ripple at 500 kHz and 300 mV rms reads 14.4 % at ff, 3.6 V, -40 C.
     - moderate
     - The root mirror's output filter (7.8 pF on its diode with the mirror's own gates, see B1).
     - convert at 300 mV at 500 kHz, recorded in the README.
   * - R6
     - pip install stops with externally-managed-environment where Debian's Python is first on PATH.
     - minor
     - .ci/run installs into a virtual environment under build/venv and puts it first on PATH.
     - .ci/run on a clean clone with an empty HOME.
   * - R7
     - tests/cases/ holds harness.py, which is test code.
     - minor
     - Moved to tests/harness.py. tests/cases/ holds the case generators only.
     - make test.
   * - RV1
     - Identical tees do not make identical lags when the gate nodes differ (6.9 pF against 1.6 pF), and the supply ramp kicks GN only.
     - serious
     - Each rest gate carries a cmim equal to the coupling capacitor plus the signal device's gate (XCGN3, XCGP3), returned to DRVL.
     - step (both directions), startup and floor at every corner in CI.
   * - RV2
     - A slow sum mirror lets the n replica's 500 kHz fundamental into the averager, 18 to 27 % of ripple.
     - serious
     - The sum mirror (two series 28/7 units, ng=4, 392 um2 a device) is sized for matching, so its pole is not at the 7.5 MHz of the plan. An output filter on the root mirror's diode, outside the loop, takes the fundamental that leaks through. The squarer bench reads 56 % of one replica's fundamental at SUM at 500 kHz and the 100 mV bias (tt, schematic). A copy of the bench with the three currents probed splits it into 39 % from the mirror's 22 deg lag (a pole near 1.2 MHz) and 16 % from the n and p replicas' own fundamentals, which differ by 7 % and 8.5 deg. The earlier mirror (40/10, ng=4) read 47 %, of which 29 % from a 17 deg lag.
     - ripple at every corner in CI, make squarer (sum_leak_500k_pct). The filter in place of the fast mirror is a change to the plan, read by a reviewer as B1 and B2. That reading also found that a mirror with the plan's 7.5 MHz pole would still pass 21 % of the fundamental, from the replicas' own lags.
   * - A1
     - The OTA's DC gain is only set by its output resistance and the 1 MOhm DC path, and the 40/0.5 input pair has 1.6 mV of threshold spread a device, so 3 sigma of offset may move DRV by 0.7 to 1 V, against little headroom at a crest factor of 2.8.
     - moderate
     - None kept. A crest-factor run at ss_cold with 30 mismatch samples reads -0.22 to +0.15 dB, with DRV at 2.99 V, the 3.0 V rail, at the peaks in every sample and no lower than 1.81 V. Two level servos and a reference input on X's own DC each set DRV's level but made the power-up miss the startup row, and were taken out (design failure note "Conversion 0.81 dB low with the input's DC 20 mV above VCM").
     - crest_factor at every corner in CI (no mismatch). The mismatch run (crest, --corner ss_cold --samples 30, extracted core) was made once, outside CI. DRV's level stays pending (drv-dc-level).
   * - A2
     - The comment on Rz and Cz no longer held: with the coupled gate load Rz gives only 5 to 7 deg.
     - minor
     - Comment corrected. The margin is set by the OTA's 50 uA tail.
     - loop at every corner in CI.
   * - A3
     - DRVL's pole is set by the rest gates' capacitors too, between 6 and 19 us, and lags power-up edges.
     - minor
     - Comment corrected, and XRLP cut from 1 MOhm to 330 kOhm, which also brought the start-up forward.
     - startup and floor at every corner in CI.
   * - A4
     - The n restore tee with 11 pF on GN has a slow mode near 12 us, above the architecture's 8 us.
     - minor
     - None. settle_up and settle_down are met at every corner.
     - step at every corner in CI.
   * - A5
     - XCGN3 is wired with its top plate on GN3, the reverse of XCCN.
     - minor
     - None. The bottom plate's parasitic is under 1 % of the gate node, and the layout matches the schematic as it is.
     - lvs of the core in CI.
   * - B1
     - The series sum mirror lets 56 % of one replica's fundamental into SUM at 500 kHz against 47 %. A phasor model fitted to the probed squarer run and the CI output's harmonics puts the ripple at 300 mV rms and 500 kHz near 10 % at ss with bcs passives, and above 10 % below about 490 kHz.
     - moderate
     - The crossing run (convert, ss_cold_bcs, 300 mV, 500 kHz, extracted core) read 10.2 %. With XCRF at 8 pF it read 7.4 %, but the CI run then missed the startup row at ss_cold (-1.54 dB, the output began 90 us after the ramp), because the filter's pole follows Iav and is slow while Iav is small. XCRF then went to 6 pF, and the crossing run read 9.1 %, and the startup bench +0.47, -0.11 and -0.75 dB at ss_cold, tt and ff_hot (+0.64 and -0.76 dB at ss_cold and ff_hot with 5 pF). The root mirror's units were later enlarged for matching, and their gates now carry most of the node's 7.8 pF, with XCRF at 0.68 pF. The crossing run then reads 8.3 % and the startup bench +0.46 dB at ss_cold.
     - ripple and startup at every corner in CI. The crossing run was made once, outside CI.
   * - B2
     - ripple_pct is the peak-to-peak over the whole 20 us window, so at 100 mV and 500 kHz it counts 2 to 3 % of settling drift, and the 6.2 % read in one mismatch sample at ss_cold is drift, not mismatch.
     - minor
     - The figure is kept as it is, since it can only read high. The README gives the one-period figure beside it (2.8 to 3.3 % in every run).
     - ripple at every corner in CI.
   * - D1
     - The 1 dB band is narrow. At tt, 30 mV reads -1.38 dB at 100 kHz and -0.69 dB at 2 MHz, and at ff_hot 100 kHz reads -2.28 dB at 30 mV. At 100 kHz DRVL carries half of DRV's swing, so the rest gates swing half as far as the signal gates and the rest replicas cancel part of the square. Above 2 MHz the conveyor's transfer falls.
     - serious
     - None in the circuit, because DRVL's corner is tied to the start-up (A3). The datasheet states the band (300 kHz to 1 MHz of the points run, every corner and level within 1 dB), and the model carries the rest gates' share through DRVL's low-pass (design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz").
     - make freq (convert at 0.1, 0.3, 1, 2 and 5 MHz, three levels, three corners, extracted core, record "Conversion against frequency"). The model's frequency sweep (make model-sweeps) follows it within 0.3 dB from 100 kHz to 1 MHz and misses at 5 MHz (record "Behavioural model").
   * - D2
     - After the step from 30 to 300 mV the output overshoots to 2.4 to 2.6 times its final value, and after the step back it undershoots by 3 to 7 dB.
     - moderate
     - None now. The step bench prints overshoot and undershoot_db, and the datasheet gives them with the step plot. The model takes the gates' lag behind the reference diodes and overshoots 1.7 to 2.0 times.
     - step at every corner in CI (2.58, 2.40 and 2.38 times, -5.2, -7.3 and -3.4 dB at tt, ss_cold and ff_hot in a signoff sim run of the same bench). The model's step in make model-sweeps.
   * - D3
     - At power-up with 30 mV present the output stays below 1 mV for 52 to 65 us after the supply ramp and is within 1 dB only from 66 to 91 us.
     - moderate
     - None now. The startup bench prints powerup_us, the time after the ramp from which the output stays within 1 dB of the input rms, and fails when the run ends outside that band. The datasheet gives it at every corner.
     - startup at every corner in CI (71.1, 91.1 and 66.2 us at tt, ss_cold and ff_hot in a signoff sim run of the same bench).
   * - D4
     - CI took 154 min of CPU time for 21 min of wall time on 8 cores, and must finish in 120 min on 2 cores.
     - moderate
     - The wideband bench steps 50 points a period at 5 MHz in place of 100 (-1.22 against -1.21 dB at tt and 100 mV). The model bench runs its law transient with a 10 ns step (the law moves by 0.002 % points against 5 ns).
     - CI: 21 min 9 s of wall time and 145 min of CPU time on 8 cores with the model bench and its fault in (README, CI time).

   * - E1
     - The band within 1 dB at every corner is 300 kHz to 1 MHz. 100 kHz reads -0.92 to -1.38 dB at tt and down to -2.27 dB at ff_hot, because DRVL, kept fast for the start-up, passes half of DRV's swing to the rest gates.
     - serious
     - None kept. The architecture traces DRV's drift to the conveyor's slow mode and the pair's DC imbalance. A DC level for DRV (route a) met 100 kHz at tt but missed the start-up, a slower DRVL (XRLP at 1.5 to 3 times) gained at 100 kHz only what it lost in the start-up at ff_hot, and a slower DRVL returned to VDD with the rest couplings cut by 10 % met 100 kHz and the start-up but raised the floor to 5 to 7 mV (design failure note "A slower DRVL opened 100 kHz and raised the floor").
     - make freq at commit 609e225 on the present circuit (100 kHz column, record "Conversion against frequency": -0.42 to -2.44 dB). Pending as drv-drift.
   * - E2
     - +20 mV of input DC costs 0.82 dB at tt, so the input must sit within ±10 mV of VCM.
     - serious
     - The OTA's reference input Y follows the input pin's DC through 5 MOhm of rhigh and 5 pF of cmim to VCM, so DRV's level no longer moves with the input's DC.
     - offset at every corner in CI: input_offset (±10 mV) and input_offset_50 (±50 mV), within 0.25 dB.
   * - E3
     - 5 MHz reads 0.95 to 3.13 dB below 1 MHz, from the conveyor's transfer.
     - serious
     - None. Holding 0.5 dB needs about three times the OTA's gm at 30 mV and three times its tail at 300 mV, some 270 uA of supply against 240 uA, and a conveyor with current gain is a new block ahead of X (record "dulrms architecture").
     - wideband at every corner in CI (stretch, printed). Pending as wideband.
   * - E4
     - The step from 30 to 300 mV overshoots 2.4 to 2.6 times, partly because the gate restore follows a new Ib 8 to 11 us late.
     - moderate
     - None. The revision leaves the gates' restore as it is, so the overshoot stays, and the goal of 3 dB is missed.
     - step at every corner in CI, which prints overshoot and undershoot_db.
   * - E5
     - The model reads +20 mV of input DC as nothing, where the transistors lost 0.67 to 0.82 dB.
     - moderate
     - The model carries the OTA's reference node (RY, CY), and the transistors now read ±50 mV within 0.01 dB too.
     - model_agreement at every corner in CI. The offset bench run once on the fitted model at each corner (outside CI, record "Behavioural model", section Input DC): the model's shift at ±10 and ±50 mV is under 1e-8 dB, the transistors' under 0.004 dB.
   * - E6
     - On a fresh clone, make test stopped without pytest, and make sim found no core GDS and also started 30 mismatch samples at 100 mV.
     - serious
     - make test builds the Python environment first, and make sim the environment, the core's GDS and the compiled model, and runs one conversion at tt without mismatch samples. .ci/run calls make test.
     - The README's two commands on a fresh clone with an empty HOME, outside CI. .ci/run runs make test. The CI run of the revised circuit then took 300 min of CPU time; the benches were sized again (10 ns step, 20 ns for offset and step, 50 ns for floor, the crest wave as a behavioural source, no gmin stepping), and the CI run of commit cc8e92e took 26 min 25 s and 167 min (README, CI time; design failure note "CI at 300 min of CPU time against 180").
   * - F1
     - At the 300 mV crest DRV reaches the rail at ss_cold (1.84 to 2.99 V on 3.0 V), and DRV's level still follows OA and the pair's imbalance, which mismatch and the fast and hot crossing at 3.0 V can only make worse.
     - moderate
     - None in this revision, which moves no DC level with the input centred (as A1). A level of its own for DRV is left with route a.
     - crest_factor at every corner in CI. A crest run with 30 mismatch samples at ss_cold was made once before (-0.22 to +0.15 dB). Pending as drv-drift.
   * - F2
     - With input DC at power-up, Y settles with 25 us and then with the conveyor's slow mode, so the estimated 60 to 75 us of added power-up time is short, and DRVL's lag behind a falling DRV could open 75 mV between the signal and the rest gates.
     - moderate
     - None needed in the runs made. A common move of both gates costs only second order. The startup bench with the input's DC at VCM ±50 mV reads -0.27 and -0.26 dB at tt with a 10 us ramp, as centred, and +0.63 and -0.85 dB at ss_cold and ff_hot with a 2 us ramp for either sign (schematic core). The note's estimate was replaced by these runs.
     - startup with ±50 mV of input DC, outside CI (scratch copy of the startup bench, schematic core, present circuit): tt with a 10 us ramp, ss_cold and ff_hot with a 2 us ramp.
   * - F3
     - Any capacitance from Y to the rails forms a divider with CY, so with the input centred Y does not quite follow VCM's ramp.
     - moderate
     - None needed. The kit's rhigh and cmim models carry their parasitics, and the startup bench with Y in place reads as before.
     - startup at every corner in CI, with 2 and 50 us ramps outside CI.
   * - F4
     - A common lag of the rest gates costs only second order, so E1's premise that DRVL must stay fast is overstated, and slowing DRVL two to three times might cut the 100 kHz error to 0.1 to 0.3 dB.
     - moderate
     - Swept, not kept. The n and p gates do not move alike, so part of the lag enters in first order, and at ff_hot every XRLP from 1.5 to 3 times either misses 100 kHz or leaves the start-up at the row's edge (-0.98 dB at 660 kOhm, -1.22 dB at 1 MOhm).
     - XRLP sweep (convert at 100 kHz and startup, tt and ff_hot, schematic core), outside CI, in the record "dulrms architecture".
   * - F5
     - The note's conveyor figures did not explain the measured gain, it gave the 22nd unit of Rout the wrong role, and it asked for a loop gain of 5 at 5 MHz where 3 would do.
     - minor
     - Note corrected: the 22nd unit sets the conveyor's loss against the pair's law excess, 3 times the gm at 30 mV and the tail at 300 mV are needed, and the supply total is compared.
     - The error budget (record "Error budget") holds the split of the 1 MHz error.
   * - F6
     - 330 kOhm and 3 pF alone give DRVL a 1 us pole, not the 3 us that E1 rests on.
     - minor
     - Note corrected: the rest gates' capacitors in series with their tees load DRVL too.
     - The probe of DRVL's swing in design failure note "Conversion within 1 dB only from 300 kHz to 1 MHz".
   * - F7
     - RY's loading of IN is 0.02 %, twice the note's figure.
     - minor
     - Note corrected. The effect is 0.002 dB.
     - convert at every corner in CI.
   * - F8
     - The note mixed the stretch row, a band goal of our own and the specification's rows, and closed drv-dc-level while DRV still drifts with the pair's imbalance.
     - minor
     - Note corrected. input_offset and input_offset_50 are our own rows, E1 is a goal for the datasheet's band, the wideband stretch row is printed and gates nothing, and DRV's drift stays in signoff/pending as drv-drift.
     - signoff/pending, printed by CI.

   * - G1
     - Rest coupling capacitors cut by 10 % with nothing in their place make the rest tees about 10 % faster than the signal tees. The cancellation then runs ahead of the DC term after a level step, and a loop model puts settle_up at 25.0 to 25.6 us, with 1 % of the tees' mismatch moving it between 16 and 25 us.
     - serious
     - Capacitors from the rest gates to the rails (0.83 pF on GN3, 1.06 pF on GP3) were added to give back the cut's capacitance, so each rest node held its signal node's capacitance. Without them the transistors read settle_up 21.1, 22.0 and 20.0 us, and with them 19.3, 21.4 and 17.6 us (step, extracted core). The network was then taken out for its floor.
     - step at every corner in CI.
   * - G2
     - The 0.1 dB of margin at 100 kHz, 30 mV and ff_hot does not cover the passives' spread, and the crossings of passives against transistors and of fast and hot at 3.0 V were not run.
     - moderate
     - The matched tees moved the point to -0.80 dB (extracted core). The network was taken out before the crossings were run.
     - None now, since the circuit keeps the first network.
   * - G3
     - The 10 % cut holds near one drift time constant only. It overcorrects by some 5 % at 200 us and beyond and undercorrects by 37 % at 25 us, the time constant with which the OTA's reference takes up a new input DC, and the runs with input DC were made before the change.
     - moderate
     - The note stated the range. With no signal the cut's error was not second order, and the floor rose to 5 to 7 mV, so the network was taken out.
     - floor and floor_mismatch in CI.
   * - G4
     - The note gave the first rest capacitors both as the coupling capacitors and as the coupling plus the gate, so the size of the cut was unclear.
     - moderate
     - Note corrected: 8.1 and 5.1 pF before, 7.3 and 4.1 pF now, 10 % below the coupling capacitors, with 0.83 and 1.06 pF to the rails.
     - LVS of the core in CI against ip/squarer.spice.
   * - G5
     - DRV sits 1.67 V below VDD 15 us after the ramp, not 1 V, and with a 2 us ramp DRVL overshoots DRV. After power-up a supply step moves the rest and the signal gates by different shares, 2 mV for 100 mV without the capacitors to the rails.
     - minor
     - Note corrected for the ramp. With the capacitors to the rails the two shares match (0.08 mV for 100 mV in the reviewer's model). No row covers supply steps.
     - startup with 2, 10 and 50 us ramps at every corner.
   * - G6
     - The core grows by 9.9 pF of new capacitance, not 14 pF.
     - minor
     - Note corrected with the drawn area.
     - core.area_um2 in signoff/core.toml.

The rows below come from the review of the band revision (H) and of the revised note (J). Runs named "schematic" are on the schematic core; the core's layout was redrawn for the revision and CI runs it extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, status today
   * - H1
     - DRV's level follows the signal level. X - Y reads 0.08, 0.30, 1.0, 2.7 and 5.0 mV at 0, 10, 30, 100 and 300 mV rms (130 to 150 us, tt), and DRV 2.273 to 2.465 V while OA stays at 2.270 V.
     - serious
     - Traced by the pair alone (tb/budget/pair_step.sp): the n gate node restores in 13.1 us and the p node in 7.9 us, so each change of Ib puts 23 % of the change into X for some 30 us, which the slow mode carries. The n tees were scaled to the p tees' time constant and the n coupling trimmed by 8 %. The step's imbalance falls to 2.8 to 3.3 %, and DRV's largest move between 30 and 300 mV to 20, 22 and 21 mV (schematic, 130 to 150 us) from 157, 167 and 129 mV.
     - make pair at the three corners; DRV and X - Y from scratch copies of the convert bench. drv-drift stays in signoff/pending while DRV moves by more than 20 mV at any corner or settles slower than 10 us.
   * - H2
     - 10 of 30 mismatch samples at ff_hot are more than 1 dB low at 110 us in the startup bench, and the others read -0.58 to -0.97 dB.
     - serious
     - The matched restore removes the sample-dependent imbalance of Ib's rise. 30 samples at ff_hot read -0.83 to -0.13 dB and are within 1 dB from 56 to 60 us after the ramp (schematic).
     - Own row startup_mismatch (30 samples at ss_cold and ff_hot in CI), and the record of the rows over mismatch (30 samples at every corner).
   * - H3
     - The 30 mV conversion at ff_hot reads -1.11 to -0.48 dB over 30 mismatch samples.
     - serious
     - The corner spread at 30 mV is the conveyor's loop gain at 1 MHz, which falls with temperature (pair runs at every corner within 1.2 % points of the same law excess). The OTA's tail now follows absolute temperature (59, 46 and 73 uA). 30 samples at ff_hot read -0.87 to -0.26 dB (schematic), so the goal of ±0.75 dB is missed by 0.12 dB.
     - Own row conversion_30m_mismatch on the startup bench's settled reading (30 samples at ss_cold and ff_hot in CI), and the record; the goal is in signoff/pending.
   * - H4
     - Multitones of crest factor 2.8 and 3.2 at 300 mV read -0.27 and -0.85 dB 100 to 120 us after the start, +0.19 dB once settled, and DRV's peaks reach the rail.
     - serious
     - The reading is now within 0.17 to 0.22 dB of its settled value over 80 to 100 us after power-up (schematic, crest factor 3.2). DRV's peaks still come within 10 to 22 mV of VDD, because that crest lies beyond the square-law range of 3.0 and the pair rectifies. A DC level for DRV or a wider square-law range is needed.
     - crest_high bench (crest factor 3.2 from a supply ramp) in the record; headroom in signoff/pending.
   * - H5
     - The low end moved down with the OTA's reference: 20 mV reads -0.59 dB at tt, 30 mV at 100 kHz -1.49 and -2.45 dB at tt and ff_hot.
     - moderate
     - The tail that follows temperature and the matched restore move the 30 mV reading at 1 MHz by +0.06, -0.05 and +0.18 dB at tt, ss_cold and ff_hot (schematic).
     - make freq and the crossings run again on the revised circuit.
   * - H6
     - The fitted model sees neither DRV's slow level nor the crest's clipping.
     - moderate
     - The model carries DRV's level and swing.
     - model bench and the model's record, against the crest_high and step benches.
   * - J1
     - DRV's peak at the 300 mV crest with a crest factor of 2.8 is 0.10 V below VDD at ff_hot, under the goal of 0.2 V, and 2.6 mV of OTA offset or 0.13 uA of imbalance through Rs + Rin uses that up, so some mismatch samples can put the crest on the rail.
     - serious
     - None in this revision. The headroom needs a DC level for DRV with a low gain from X - Y. The note lists it with the crest factor of 3.2, and the crest row runs with mismatch at every corner.
     - crest row with 30 samples at every corner in the record; headroom in signoff/pending.
   * - J2
     - A DC-cancellation error is multiplied by 4.5 in the gain at every level, and the note gave no mismatch figure at 100 mV and tt for the 4 % row.
     - moderate
     - The revision does not touch the replicas or the cancellation mirror. The gain_spread row runs 30 samples at tt in CI.
     - gain_spread in CI.
   * - J3
     - The 30 mV reading at ff_hot, -0.59 dB with a standard deviation of 0.16 dB, reaches -1.07 dB at three sigma, and the 100 us start-up reading follows it.
     - moderate
     - None beyond the tail that follows temperature. The two own rows hold every sample within 1 dB, and the goal of ±0.75 dB is listed as missed.
     - startup_mismatch and conversion_30m_mismatch in CI; signoff/pending.
   * - J4
     - The highest start-up reading is at ss_cold with a 2 us ramp (+0.52 dB), where DRVL lags GN3's coupling by 0.69 V at the end of the ramp; with mismatch it may pass +1 dB, and the mismatch rows run only at ff_hot with a 10 us ramp.
     - moderate
     - The record of the rows over mismatch adds the startup bench at ss_cold with a 2 us ramp and 30 samples. It reads +0.08 to +1.24 dB, 3 samples above 1 dB, so the finding holds. Restores at 5 us bring the case to -0.07 dB without mismatch but lower the 30 mV conversion at ff_hot to -0.76 dB, so they were not kept.
     - record "Rows over mismatch"; signoff/pending (startup-ss-cold-2us). The startup row's 10 us ramp holds every sample.
   * - J5
     - At fixed rppd the tail cell moves only from some 51 to 65 uA over temperature, so most of its spread is the resistor corner. At ss, -40 C with bcs passives the tail is some 59 uA and the phase margin at the 300 mV bias may fall to 45 to 48 deg.
     - moderate
     - The note states the sensitivity. The crossings, ss_cold_bcs among them, are run again with the loop bench.
     - loop at the crossings, in the record "Corner crossings".
   * - J6
     - The slow mode was given with the landed restore's figures, and DRV's jump of 60 to 70 mV after a level step cannot come from a 3 % residual.
     - minor
     - Note corrected (60 to 200 us with the revised restore; the jump comes from the pair clipping while Ib is low).
     - the note.
   * - J7
     - Without the trim the n node restores in 7.57 us against 7.9, and a square-law or EKV model leaves far less than the 3 % residual that the note quotes.
     - minor
     - pair_step with a 10 % step leaves 1.3 % of the step (18.5 % landed), so part of the residual is a restore mismatch of 1 to 2 % from bias-dependent gate capacitance. Note corrected.
     - make pair.
   * - J8
     - At 100 kHz the n tee passes 0.88 of its drive in place of 0.94, not 1 % less; DRVL's own time constant is 1 us; the pair's steady parting is 0.02 to 1.5 % of irms; "50 us with 50 us ramps" had no figure, and the start-up times did not say where they count from.
     - minor
     - Note corrected: 0.88 against 0.94 (the p tee's 0.88 already), DRVL 1 us plus the rest couplings' share, the pair tables' range, 48, 68 and 43 us, counted from the end of the ramp.
     - the note, make freq.
   * - J9
     - The mismatch rows took 10 to 30 samples as time allowed, so a fixed-seed row could change between landings, and the note gave no CPU time per bench.
     - minor
     - Fixed at 30 samples at ss_cold and ff_hot in CI, the record's seeds, once a CI run with 10 samples took 75 min of CPU time; the README gives each check's time.
     - README, CI time.
