# Copy error, attempt 2: level shifters at W/L 1 (14 um by 14 um)

| Sensed (uA) | 4 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| Copy error (%) | 68.3 | 17.7 | 5.2 | -2.0 | -4.4 |
| Worst OTA margin (mV) | 85 | 89 | 96 | 72 | 0.7 |

The DC loop gain was 15 dB at 4 uA and the phase margin 68 degrees. The sweep read an input offset of 2.2 mV at 4 uA and -4.0 mV at 100 uA.
