# Error at 5 MHz 1 to 3 dB below the error at 1 MHz

The wideband bench (stretch row) reads the error at 5 MHz less the error at 1 MHz as -2.13, -1.23 and -2.69 dB at 30, 100 and 300 mV rms at tt on the extracted core, against 0.5 dB. DR7 expected the miss at 30 mV only.

## Cause

We split the loss with a copy of the squarer bench (tb/squarer.sp at tt, schematic), run at 1 and 5 MHz at the 100 and 300 mV bias. It reads the current that the conveyor passes into the pair against Vrms / 21 kOhm, and the pair's law.

| Bias | Conveyor, 1 MHz | Conveyor, 5 MHz | Law, 1 MHz | Law, 5 MHz | Predicted shift |
|---|---|---|---|---|---|
| 100 mV | -7.9 % | -16.8 % | +15.5 % | +12.6 % | -0.99 dB |
| 300 mV | -4.4 % | -19.1 % | +5.9 % | +6.7 % | -1.41 dB |

The conveyor is the main loss. At the 100 mV bias it follows the loop gain, which falls about five times from 1 to 5 MHz. At the 300 mV bias the loss is larger although the pair's gm is three times higher. The OTA there sees some 80 mV of error at X and slews DRV at up to 9.9 V/us, which is 36 uA of its 50 uA tail into the 3.6 pF of coupled gate load, so its gm compresses at the peaks. The law moves by under 3 % points.

The two lines predict -0.99 and -1.41 dB of the -1.23 and -2.69 dB that CI measures. The rest is not traced. The extracted core's wiring on X, DRV and the gates is not in the schematic copy and is the likely remainder, but no extracted run of the split was made.

## Fix

None. A flat response to 5 MHz needs about five times the OTA's gm and tail at the same phase margin, which DR7 ruled out at 30 mV, and the supply row leaves 70 uA for it. The row stays a printed stretch miss, listed in signoff/pending.
