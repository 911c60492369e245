# Model 0.25 to 3.5 dB below the transistors at 5 MHz

The model's frequency sweep (make model-sweeps) follows the transistors of the frequency record within 0.3 dB from 100 kHz to 1 MHz, but reads 0.25 to 3.5 dB low at 5 MHz, most at 30 mV rms (-5.36 against -2.29 dB at tt, -7.07 against -3.58 dB at ff_hot). The model_agreement row at 1 MHz is not affected. These figures are from the first run of both sweeps; on the present circuit (make freq and make model-sweeps at commit 609e225) the model reads 0.20 to 3.41 dB low at 5 MHz (-5.36 against -2.36 dB at tt, -7.07 against -3.67 dB at ff_hot, 30 mV) and up to 0.43 dB high at 100 kHz (record "Behavioural model").

## Cause

The first fit took DRV's load as one capacitor and the pair's transconductance as real, both from the small-signal runs of tb/model/law.sp at the three fixed biases. At the 30 mV bias and 5 MHz that model put the conveyor's current transfer at 0.53 against the transistors' 0.72, and the loop read -7.65 dB there. The transistors' DRV load has Cz behind a resistor, which isolates it above a few MHz, and the pair's transconductance from DRV rises by 8 % and lags by 19 deg at 5 MHz, more at low bias. In the loop the gap grows, because a lower transfer gives a lower output, a lower bias and a lower transfer again.

## Fix

The fit now gives DRV's load a series branch (cz, rz) and the pair a feed-through from DRV into X (cff), both fitted to the same runs. That took the 30 mV point at tt from -7.65 to -5.36 dB and the 2 MHz points to within 0.65 dB. The rest of the gap is not traced: a transfer fitted at the three biases does not follow the transistors below the 30 mV bias, where the loop settles at 5 MHz. The model is not used above 2 MHz, and the datasheet and the record "Behavioural model" say so.
