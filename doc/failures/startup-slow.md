# Slow start from the trickle alone at ss and -40 C

The startup bench at ss_cold read +5.39 dB at 30 mV rms, 100 us after the supply ramp, with the 40-device trickle (first CI run). The output began to rise only some 65 us after the end of the 10 us ramp.

## Cause

After the ramp the p mirrors' gate IAVF sits near VDD, and the trickle of about 1 nA moves it by some 2 mV/us against the mirror gates' capacitance. Ib stays near zero, so the reference diodes MN and MP sit at 0.28 V and VDD - 0.35 V and the restored gates with them. The OTA then drives DRV over 1.4 V peak to peak and the pair still conducts only near the peaks. The squarer returns about 0.2 uA, which charges the 20 pF averager to its diode's threshold in some 60 us. At tt the same sequence took about 30 us.

## Fix

The start-up cell now also holds a minimum-current clamp. XMKS copies the mirrors' diode current and compares it with Ipd from five 0.5/10 devices gated by NBIAS. While the diode carries less, KG stays low and XMK sinks from IAVF. Once the loop carries more than Ipd, KG rises to VDD and XMK is off. An operating point of the loop bench at ss_cold gives Ipd = 15 nA and Ib = 72 nA with no input, and at the 30 mV bias KG at VDD with XMK carrying nothing. The 1 pF on KG keeps KG low through the supply ramp and sets the clamp loop's crossover. With the clamp, the startup bench at ss_cold reads +0.22 dB (signoff sim, schematic), and the output begins to rise about 30 us after the end of the 10 us ramp (65 us before). The loop bench measures the clamp loop with the detector at rest (84.7 deg at 16 kHz at ss_cold).

The start-up cell gains a SENSE port, wired to IAVF at the top level, so that the loop bench can cut the clamp loop at XMKS's gate.

Still open: the 30 us before the output rises is the averager's charge to its diode's threshold, and it is the largest part of the start-up time at ss_cold.
