# Model settled a step with no overshoot

The first fitted model took the step from 30 to 300 mV rms with an overshoot of 1.001 and settled in 7 us at tt, while the transistors overshoot to 2.58 times the final value and settle in 18.5 us.

## Cause

The model's squarer used the feedback current Ib as its bias at every instant. In the circuit the reference diodes follow Ib at once, but the signal and rest gates follow them only through their restore tees. After a step up the pair squares the larger signal with the old, lower bias, so Isq and the output rise far beyond the final value until the gates catch up.

## Fix

The squarer now works with Ibg, Ib through one pole (taugate), which the fit takes from the gates' response to the reference diodes in tb/model/law.sp (9.5 us at tt). The model overshoots to 1.66 to 1.95 times against 2.38 to 2.58 and settles 4 to 7 us sooner than the transistors after the step up (record "Behavioural model", section Step against the transistors).
