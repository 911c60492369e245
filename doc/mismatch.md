# Rows over mismatch

CI holds the start-up and the 30 mV conversion at ss_cold and ff_hot over 30 seeded mismatch samples (own rows startup_mismatch and conversion_30m_mismatch), the floor over 30 samples at ff_hot and the gain spread over 30 samples at tt. This record runs the benches of the rows that move most with mismatch on 30 samples at every corner, so that each row is seen over corners and mismatch together.

## Runs

`make mismatch-rows` runs, with signoff's fixed seeds (samples 1 to 30 at each corner),

    signoff sim tb/sweeps/mismatch.toml startup --corner tt,ss_cold,ff_hot --samples 30
    signoff sim tb/sweeps/mismatch.toml startup --corner ss_cold --at tramp=2u --samples 30
    signoff sim tb/sweeps/mismatch.toml crest --corner tt,ss_cold,ff_hot --samples 30
    signoff sim tb/sweeps/mismatch.toml crest_high --corner tt,ss_cold,ff_hot --samples 30
    signoff sim tb/sweeps/mismatch.toml crest_high --corner tt,ss_cold,ff_hot --samples 0

and then tb/sweeps/mismatch.py, which reads every run's figures, writes build/mismatch/mismatch.csv and prints the table below. tb/sweeps/mismatch.toml is signoff/dulrms.toml with the crest_high bench added, which no row of CI holds.

- Every figure comes from one run of these commands on the circuit of commit c5e08be (matched gate restores, n coupling trimmed, OTA tail that follows temperature). The last command ran on commit a438c53, whose circuit is the same. The core is simulated from its extracted capacitance and the conveyor, averager, root mirror and start-up cell as schematics. `signoff sim` labels its rows "on the schematic" for the blocks that are.
- The runs took 104 min of wall time and 307 min of CPU time with `-j 3`, while other simulations shared the machine.
- The startup bench ramps the supply in 10 us (2 us in the second command), reads the output 95 to 100 us after the ramp (error_db) and 150 to 160 us after it (settled_db), and gives the time after the ramp from which the output stays within 1 dB (powerup_us). The crest bench reads a seeded multitone of crest factor 2.8 at 300 mV rms over 80 to 100 us from a DC start. The crest_high bench reads one of crest factor 3.2 from a 10 us supply ramp, 80 to 100 us and 270 to 290 us after the ramp, and gives the shift between the two and DRV's least room to either rail.

## Results

| Bench and figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup, error_db (100 us after a 10 us ramp) | within 1 dB | -0.59 to +0.29 (-0.19) | -0.14 to +0.96 (+0.34) | -0.89 to -0.17 (-0.54) |
| startup, settled_db (150 to 160 us after the ramp) | within 1 dB | -0.50 to +0.20 (-0.14) | -0.23 to +0.54 (+0.16) | -0.84 to -0.22 (-0.52) |
| startup, powerup_us | | 65 to 84 (78) | 85 to 97 (90) | 57 to 60 (58) |
| startup with a 2 us ramp, error_db | within 1 dB | | +0.08 to +1.24 (+0.60), 3 samples above 1 dB | |
| startup with a 2 us ramp, settled_db | within 1 dB | | -0.21 to +0.56 (+0.17) | |
| crest, error_db | within 1 dB | +0.31 to +0.49 (+0.42) | +0.46 to +0.68 (+0.58) | -0.07 to +0.28 (+0.19) |
| crest, DRV's peaks (V) | goal 0.2 V from either rail | 1.14 to 3.24 (1.39 to 3.05) | 0.95 to 2.84 (1.20 to 2.57) | 1.33 to 3.57 (1.56 to 3.49) |
| crest_high, shift_db | goal within 0.5 dB | -0.26 to +0.03 (-0.15) | -0.48 to +0.15 (-0.12) | -0.10 to -0.06 (-0.08) |
| crest_high, settled_db | | -0.43 to -0.19 (-0.30) | -0.11 to +0.17 (+0.00) | -0.98 to -0.72 (-0.82) |
| crest_high, DRV's room to a rail (mV) | goal at least 200 mV | 14 to 20 (16) | 10 to 11 (10) | 20 to 30 (24) |

Each cell gives the least and greatest of the 30 samples in dB, us or V, and in parentheses the run without mismatch. The standard deviations over the samples are 0.17 to 0.27 dB for the start-up reading, 0.15 to 0.19 dB for the settled 30 mV reading, 0.06 to 0.09 dB for the crest and 0.01 to 0.13 dB for the crest_high shift.

- The start-up and the settled 30 mV conversion hold within 1 dB in every sample at every corner with the bench's 10 us ramp. The goal of ±0.75 dB in every sample is missed at ff_hot (-0.89 and -0.84 dB) and by the start-up reading at ss_cold (+0.96 dB).
- With a 2 us ramp at ss_cold, 3 of 30 samples read more than 1 dB high 100 us after the ramp (+1.03 to +1.24 dB). The output there is still on the tail of its start-up overshoot, whose timing moves with the draws (design review J4). It is listed in signoff/pending.
- The crest row holds in every sample at every corner, with DRV's peaks within 32 mV of VDD in the worst sample at ff_hot.
- With a crest factor of 3.2 the reading 80 to 100 us after power-up is within 0.48 dB of its settled value in every sample, but DRV's peaks come within 10 to 30 mV of a rail in every sample, against our goal of 0.2 V, because that crest lies beyond the square-law range. The settled reading at ff_hot is 0.82 dB low.
- CI's own rows run the same 30 samples at ss_cold and ff_hot (signoff's seeds are fixed, and a CI run read samples 1 to 10 at ff_hot to the last digit of this record).
