# Conversion 0.81 dB low with the input's DC 20 mV above VCM

The offset bench at tt with its 20 mV runs (signoff sim, extracted core, far=1) read shifts of +0.00 and -0.03 dB at VCM -10 and +10 mV, which held the input_offset row, but -0.01 and -0.81 dB at VCM -20 and +20 mV.

## Cause

The pair is restored to its reference at DC, so X carries the input's DC offset and the OTA sees it. DRV's DC level was then set by the OTA's DC gain, which its output resistance and the 1 MOhm path to OA make about 37. A probe copy of the run gave DRV's mean as 1.64, 2.02, 2.40, 2.77 and 2.96 V at -20, -10, 0, +10 and +20 mV. At +20 mV the top of DRV's 0.5 V swing reached 3.20 V, which left XM4 only 0.1 V from drain to source. We take its fall out of saturation at the peaks, which cut the drive to the pair, as the cause. Below VCM the same gain moved DRV away from the rail, and the pair's gates were still driven in full. DRV also rested 0.13 V above OA with the input centred, which took that much more of the upper range. The OTA's own offset (1.6 mV a device) moved DRV in the same way.

## Fix

DRV now has a DC level of its own. A servo in the conveyor compares DRV, low-passed by 3.2 MOhm of rhigh and 10 pF of cmim (a pole near 5 kHz), with VLEV = 5/9 VDD from a divider of nine rhigh units. It sinks the difference from X through a 2 uA n-pair with a p-mirror load (XMS1 to XMS4). Through Rs + Rin and the OTA's DC gain the servo's loop gain is 8.7 at DC, so a DC offset at X now moves DRV 5 to 6 times rather than 37 times. XRL stays as the OTA's load, since the compensation was sized with it.

The servo's current goes into X rather than into DRV or OA. At 1 MHz the low-passed path lags by nearly 90 deg. At DRV it would add straight to the load's reactance, and by hand the same servo there would move the conveyor's loop gain at 1 MHz by 2.0 % in magnitude (servo gain times filter pole times the OTA's output pole near 450 kHz, over 1 MHz squared). At X it stands in quadrature with the pair's feedback, about 0.6 % of it at the 30 mV bias, and changes mostly the phase. The loop bench at tt reads the conveyor's loop gain at 1 MHz 0.4 % lower at both bias levels and 0.5 deg later in phase (3.137 to 3.125 at the 30 mV bias, 10.68 to 10.65 at the 300 mV bias). At ss_cold and ff_hot it moves by at most -0.5 and -0.1 %, and by 0.3 and 0.9 deg (loop bench, old conveyor against new). These figures include the change of the OTA's operating point with DRV's new level.

The servo forms a loop of its own, which meets the conveyor's loop where the gate restore lets the conveyor act (near 10 kHz). We took the restore as a first-order high-pass at 10 kHz and the conveyor's mid-band loop gain T0 as 7 to 25 (the loop bench's figures at the two bias levels). The two slow poles then have a damping of 0.74 to 0.82 and a slowest time constant of 27 to 45 us. For the same servo bandwidth (gain times filter pole, 43 kHz), a servo gain of 30, which the OTA's VCM-side input would give, lowers the damping to 0.42 and slows the tail to 91 us, and an integrating servo gives 0.25 and 154 us. The loop bench now measures the servo's loop gain with the conveyor closed (loop_level_lo and loop_level_hi). It takes the servo's current into X over the current that Rin and the pair take, from the run that already cuts the conveyor at X.

The filter capacitor is split between VDD and VSS in VLEV's ratio. With it returned to VDD alone, DRVF started near VDD after the supply ramp, the servo held X low at full current, and the loop began only 75 to 80 us after the ramp. The startup bench then read -1.19, +2.35 and -1.13 dB at tt, ss_cold and ff_hot.

The servo adds 3 uA (2 uA of tail and 1 uA of divider), 10 pF of cmim (6,700 um2), 2,200 um of rhigh at 0.5 um width (3.2 MOhm for the filter and 3.3 MOhm for the divider) and five small MOS devices, about 7,800 um2 of device area in all.

## Results

Each figure comes from one `signoff sim` run of signoff/dulrms.toml with `--samples 0`, on the extracted core with the conveyor, averager, root mirror and start-up cell as schematics. Every run was made on this revision's netlists.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Shift at VCM -10 and +10 mV | +0.011 and -0.017 dB | -0.001 and +0.004 dB | +0.013 and -0.026 dB | offset, --at far=1 |
| Shift at VCM -20 and +20 mV | +0.015 and -0.036 dB | -0.001 and +0.015 dB | +0.018 and -0.068 dB | offset, --at far=1 |
| Conversion error at 30, 100 and 300 mV rms | -0.16, +0.32, +0.24 dB | +0.32, +0.47, +0.43 dB | -0.66, +0.09, +0.07 dB | convert |
| Ripple at 500 kHz, 100 mV rms | 4.2 % | 6.0 % | 4.1 % | convert |
| Supply current at 300 mV rms | 170.6 uA | 156.9 uA | 186.0 uA | convert |
| Floor, 100 us after power-up | 0.00005 mV | 0.00004 mV | 0.0003 mV | floor |
| Settling, 30 to 300 mV rms | 17.5 us | 20.3 us | 15.5 us | step |
| Settling, 300 to 30 mV rms (stretch) | 76.8 us | 90.5 us | 43.7 us | step |
| Error 100 us after the supply ramp, 30 mV rms | -0.16 dB | +0.10 dB | -0.87 dB | startup |
| Error at 300 mV rms, crest factor 2.8 | +0.41 dB | +0.58 dB | +0.23 dB | crest |
| DRV at the crest-factor peaks | 1.13 to 2.85 V | 1.10 to 2.53 V | 1.18 to 3.23 V | crest |
| Conveyor phase margin, 30 and 300 mV bias | 84.4 and 67.4 deg | 78.1 and 59.0 deg | 90.6 and 73.2 deg | loop |
| Level servo phase margin, 30 and 300 mV bias | 73.7 and 76.7 deg | 66.1 and 69.2 deg | 82.4 and 86.0 deg | loop |
| Level servo crossover, 30 and 300 mV bias | 7.3 and 3.2 kHz | 5.2 and 2.4 kHz | 10.3 and 4.3 kHz | loop |

The crest-factor error rose by about 0.6 dB at every corner, because DRV no longer reaches the rail at the peaks (3.29 V at tt and 3.59 V at ff_hot in the last CI run).

The planted fault with XCZ at a tenth of its size still fails the stability row, at 40.2 deg at ss_cold and the 300 mV bias (a copy of the loop run with the patch applied).

DRV's mean with the input centred at 100 mV rms comes from probe copies of the offset bench that save DRV (extracted core, mean over the last 20 us).

| DRV mean | tt | ss_cold | ff_hot |
|---|---|---|---|
| old conveyor | 2.40 V | 2.05 V | 2.76 V |
| with the servo | 1.89 V | 1.72 V | 2.08 V |
| with the servo, VCM +20 mV | 2.00 V | 1.81 V | 2.21 V |

## Still open

- The ripple figures at 500 kHz rose from 3.4 and 4.5 % at tt and ss_cold (probe copies of the convert runs on the old conveyor) to 4.2 and 6.0 %. The bench takes peak to peak over its last 20 us, while the output still rises there by 0.9 % (tt) and 2.6 % (ss_cold). With the servo's filter capacitor made ten times larger, tt reads 3.5 %, so most of the rise is the servo's settling in the window, not ripple.
- The settling from 300 to 30 mV, a stretch row, is 23 us slower at tt and 15 us slower at ss_cold than in the last CI run (54 us at tt in a probe copy of the step run on the old conveyor), though still within 100 us.
- A 10 kHz filter (1.6 MOhm) brought that settling to 48, 84 and 43 us and the servo's margin to 78 deg at least (signoff sim at every corner, stopped before its crest runs). The same run read +0.40 dB at 100 mV and tt, and +0.80 dB at ss_cold in the startup bench, against +0.32 and +0.10 dB with the 5 kHz filter. We kept 5 kHz for the binding rows' sake.
- The startup bench at ff_hot reads -0.87 dB against -0.74 dB before.
- No crest-factor run with mismatch has been made. The 3-sigma offsets of the OTA and of the servo, about 7 mV each, are estimated to move DRV by some 40 mV at the crest. This stays listed in signoff/pending as drv-dc-level.
