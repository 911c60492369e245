# Corner crossings

Before the corners count as closed, each block's shortest bench ran once at crossings of the specification's ranges that the three locked corners leave out. The runs used a scratch copy of the configurations with three extra corners, which is not committed, and `signoff sim` on the revised circuit with the core extracted from its layout. They are not part of CI.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ff_hot_lowv | ff | 3.0 V | 85 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs |

## Results

The runs below are of the present circuit (series sum mirror, 6 pF output filter), one `signoff sim` run per bench and crossing with no mismatch, and the core extracted. The core row comes from signoff/core.toml with the same three corners added.

| Bench and figure | Limit | ss_cold_bcs | ff_hot_lowv | ff_hot_wcs |
|---|---|---|---|---|
| floor, vout_mv | at most 3 mV | 0.00003 | 0.0002 | 0.0004 |
| loop, pm_deg (lowest of the three loops) | at least 45 deg | 68.9 | 73.6 | 64.8 |
| loop, t1mhz at the 30 mV bias | | 3.25 | 2.48 | 3.05 |
| convert, error_db at 30 mV rms | within 1 dB | -0.15 | -0.65 | -0.14 |
| convert, error_db at 100 mV rms | within 1 dB | +0.31 | +0.01 | +0.17 (+0.31 settled) |
| convert, error_db at 300 mV rms | within 1 dB | +0.25 | +0.00 | +0.30 |
| convert, ripple_pct at 500 kHz, 30 mV rms | at most 10 % | 1.8 | 1.2 | 0.8 |
| convert, ripple_pct at 500 kHz, 100 mV rms | at most 10 % | 4.9 | 4.1 | 6.8 (2.1 settled) |
| convert, ripple_pct at 500 kHz, 300 mV rms | at most 10 % | 9.1 | 7.5 | 5.0 |
| core, dc_term_pct (extracted core alone) | within 0.15 % | 0.009 to 0.028 | 0.025 to 0.037 | 0.052 to 0.075 |

Every block works at the crossings and every figure holds its row, so no crossing was added as a row. The case that the first cut missed (floor at ff, 3.6 V, 85 C with wcs passives, 4.37 mV) reads 0.0004 mV. The loop gain at 1 MHz and the 30 mV bias is lowest at ff with a 3.0 V supply, which is also where the conversion at 30 mV reads lowest. The ripple at 300 mV rms is highest at ss with bcs passives, where the averager and the output filter are both fastest.

At ff_hot_wcs and 100 mV the output was still rising by some 2 % per 10 us in the bench's window (60 to 80 us), after an undershoot near 50 us, so the 80 us run reads the conversion low and the ripple high. A copy of the run with tstop = 200 us (`--at tstop=200u`) reads +0.31 dB with 0.76 % ripple at 1 MHz and 2.1 % at 500 kHz. The same 200 us run at ff_hot reads -0.006 dB against the CI run's +0.01 dB, so the window is long enough at the locked corners. The slow tail comes with the wcs resistors of the restore tees.

After the sum mirror went to two series units, the ripple at 300 mV rms at ss_cold_bcs read 10.2 %, over the 10 % that the table holds it to. The root mirror's output filter XCRF was raised from 5 to 6 pF, and the run then read 9.1 %. At 8 pF it read 7.4 %, but the start-up at ss_cold missed its row (design failure note "Start-up missed at ss_cold with an 8 pF output filter").

The averager, the root mirror and the unit resistors of Rin and Rout were then enlarged to four times their area for matching, with XCAV and XCRF cut to keep their nodes' capacitance (design failure note "Gain spread of 1.55 % in the first CI run of the drawn core"). Of this table only the ripple at 300 mV rms at ss_cold_bcs was run again on that circuit, and it reads 8.3 %.
