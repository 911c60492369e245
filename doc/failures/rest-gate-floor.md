# A slower DRVL opened 100 kHz and raised the floor

The revised rest-gate network of the record "dulrms architecture" gave DRVL 14 pF returned to VDD (two 7 pF cmim units) in place of 3 pF to VSS, cut the rest couplings XCGN3 and XCGP3 to 7.3 and 4.1 pF, 10 % below XCCN and XCCP, and added 0.83 and 1.06 pF from the rest gates to the rails so that each rest node kept its signal node's capacitance. The core was redrawn with it, and signoff/core.toml passed (DRC, LVS, dc_term, the layout fault).

Outside CI (signoff sim, extracted core) it met what it was built for:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 mV rms at 100 kHz | -0.23 dB | +0.21 dB | -0.80 dB |
| startup bench, 2, 10 and 50 us ramps | -0.49, -0.41, -0.22 dB | -0.45, -0.40, -0.04 dB | -0.73, -0.72, -0.73 dB |
| settle_up | 19.3 us | 21.4 us | 17.6 us |

`make freq` held every level and corner within 1 dB from 100 kHz to 1 MHz (record "Conversion against frequency", last section).

The CI run of the whole configuration then read the floor, the output with the input at VCM 100 us after power-up, at 5.4 to 6.2 mV at the three corners, and 4.5 to 6.9 mV in the 30 mismatch samples at ff_hot, against 3 mV. The first network reads under 0.001 mV. The floor bench had not been run on the revised network before CI.

## Cause

With no signal the rest replicas must cancel the DC term exactly while DRV drifts after power-up. The 10 % cut of the rest couplings was sized to take back DRVL's lag behind a drift of some 100 us, and it holds the loop's start with a signal present, where a common error of both rest gates costs only second order against the signal's square. With no signal there is nothing to set against it. The cut leaves the rest gates 10 % short of the signal gates' share of DRV's remaining drift, both rest replicas carry less than the replicas, Isq is positive, and the loop settles at a level of its own. The mechanism is inferred from the figures and the design, and the waveforms of the floor runs were not read.

## Fix

The network was taken out, and the squarer and the core's layout are back to the first rest-gate network, with the 100 kHz row that came with it. The band stays 300 kHz to 1 MHz, and E1 stays listed as drv-drift in signoff/pending. A network that follows DRV's drift exactly needs DRV to stop drifting, which is route a of the record "dulrms architecture".
