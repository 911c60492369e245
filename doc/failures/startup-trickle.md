# Start-up trickle above its budget, then no operating point at ss and -40 C

The first chain of 20 series sg13_hv_nmos 0.3/10 devices, gated by NBIAS, gave 2.82 nA in tb/budget/startup.sp at tt. That is above the 1 to 2 nA of the architecture, and its error line read -0.59 % at 30 mV rms against the -0.4 % allocated. It had been sized by hand as one 200 um long device against the IREF diode's W/L of 5, which predicts about 1.5 nA. The difference from the models was not traced.

## Forty devices

A chain of 40 of the same devices gave 1.41 nA at tt. In the first CI run with it, ngspice found no operating point at ss_cold. Dynamic gmin, true gmin and source stepping all failed, and the transient fallback left the 40 chain nodes and the mirrors' gates unsettled (0.10 nA entered the top of the chain and 1.68 nA left its bottom). The loop bench at the 30 mV bias then measured a dead loop (|T| = 0.03 at 100 kHz), and the wideband bench started its 5 MHz run from a state with no bias and never converted (-125 dB at 30 mV and -127 dB at 100 mV). A copy of the loop bench's operating point with the chain cut back to 20 devices converged at once by dynamic gmin stepping.

## Fix

Twenty 0.3/20 devices in series keep the W/L of the 40 chain with half the nodes. The operating point at ss_cold then converges by dynamic gmin stepping, and tb/budget/startup.sp reads 1.28 nA at tt (-0.27, -0.08 and -0.03 % at 30, 100 and 300 mV rms). A copy of the loop bench at ss_cold reads 0.93 nA.
