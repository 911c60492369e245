# Start-up missed on the extracted core

The first CI run of the drawn core (signoff run, extracted core) read -1.33 dB at tt and -1.62 dB at ff_hot on the startup bench, 100 us after the supply ramp at 30 mV rms. The schematics had read +0.11 dB at tt. The output began to rise only 60 to 75 us after the ramp and then rang about its final value.

## Cause

A probe copy of the ff_hot run showed three parts. Until about 30 us the rest gates sat above the signal gates (GN3 38 mV above GN at 20 us), because DRVL lags DRV through 1 MOhm and the rest gates' own capacitors, so the rest replicas cancelled more than the DC term and Isq stayed near zero. From 30 to 60 us the averager's 20 pF charged to its diode's threshold on some 0.3 uA, since the loop still ran at the clamp's minimum Ib of about 70 nA. And at ff_hot the conversion at 30 mV was itself -0.83 dB, which left little room for the ringing after the start.

## Fix

- XRLP is 330 kOhm, which shortens DRVL's lag. The 1 MHz signal reaching the rest gates rises to about 7 % of GN's swing, worth under 0.3 % of output.
- The start-up clamp's threshold Ipd is near 50 nA (XMKD1 to XMKD5 now 1.25/10), so the loop starts from a larger Ib and the pair delivers more current while C_AV charges. The clamp stays off at 30 mV rms, where Iav is 238 nA.
- Rout has a 22nd unit. The conveyor's loss at 1 MHz is 5 to 10 % at 30 mV and 1 to 3 % at 300 mV, and the extra unit centres the error band on zero.

With these the startup bench reads -0.07, -0.74 and +0.65 dB at tt, ff_hot and ss_cold, and the conversion at 30 mV -0.16 dB at tt and -0.63 dB at ff_hot (signoff sim, extracted core).
