# Copy error, attempt 3: OTA and cascode sizing, one change at a time (sweep)

| Change from attempt 2 | Error at 4 uA (%) | Error at 100 uA (%) | Worst margin at 100 uA (mV) |
|---|---|---|---|
| none | 67.3 | -4.4 | 0.5 |
| load L 9 to 18 um, W doubled | 69.3 | -4.1 | 0.1 |
| tail and follower sinks 11/11 to 22/22 um | 67.3 | -4.4 | -0.2 |
| input pair W doubled | 69.6 | -6.8 | -32 |
| cascode W ten times (W/L 80) | 19.3 | -8.1 | -32 |
| level shifters W/L 1/4 (7 um by 28 um) | 58.7 | -3.2 | 108 |
| level shifters W/L 1/10 (4 um by 40 um) | 52.4 | -2.9 | 4 |

Gain changes (load, tail, pair) left the error at 4 uA where it was, so the residual offset of about 2 mV is not set by the OTA's gain. Its cause was not isolated. The wide cascode moves the zero-offset point down to about 10 uA but takes the input device out of saturation at 100 uA. The level shifters at W/L 1/4 were kept, since they restore 108 mV of OTA margin at 100 uA.
