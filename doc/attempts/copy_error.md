# Copy error: attempts

The row of the project's own asks for the sense copy within 2% of one tenth of the domain current from 4 to 100 uA sensed, at every corner. Each figure below is from the schematic, at tt unless a corner is named. The loop bench figures come from `signoff sim signoff/hardfaultsense.toml loop --corner tt --samples 0`, and the sweep figures from an operating-point sweep of the whole analog top (10 x I(xms) / I(xmh) - 1 and each OTA device's V_DS - V_DSAT), run outside CI with the same models.

## Analysis

At 4 uA sensed the header drops about 3.5 mV at tt. A copy within 2% needs the sense loop to hold sd within 70 uV of vdd_dom there, while gc moves by about 0.2 V over the current range and the input common mode falls by 0.1 V. The copy error at 4 uA is the input offset over 3.5 mV, so every 0.1 mV of offset is about 3% of error.

## Attempt 1: strong-inversion pair straight on the inputs

The NMOS input pair took vdd_dom and sd directly. Its gates sat at the top rail, the pair and its load went into triode, and the OTA gain was about 1.7. The copy error was tens of percent at every current. Fix: matched NMOS source-follower level shifters on both inputs.

## Attempt 2: level shifters at W/L 1 (14 um by 14 um)

| Sensed (uA) | 4 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|
| Copy error (%) | 68.3 | 17.7 | 5.2 | -2.0 | -4.4 |
| Worst OTA margin (mV) | 85 | 89 | 96 | 72 | 0.7 |

The DC loop gain was 15 dB at 4 uA and the phase margin 68 degrees. The sweep read an input offset of 2.2 mV at 4 uA and -4.0 mV at 100 uA.

## Attempt 3: OTA and cascode sizing, one change at a time (sweep)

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

## Attempt 4: headroom at the corners

The loop bench at the five corners then put the OTA tail 37 mV out of saturation at ss_hot and 100 uA. The tail, its diode and the follower sinks went to W/L 3, the followers to W/L 0.6 and the cascode to W/L 24, and footers were added under the tail and sinks for power-down. The wider cascode raises gc, which gives the output-side input device its margin back at 100 uA, but moves the zero-offset point of the OTA up, so the error at 4 uA grew.

## Result

The loop bench at the five corners (corner runs, schematic) reads:

| Corner | 4 uA (%) | 10 uA (%) | 20 uA (%) | 50 uA (%) | 100 uA (%) | Worst OTA margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 88.3 | 28.4 | 10.9 | 0.9 | -1.4 | 118 | 56.2 |
| ss_cold | 57.2 | 18.9 | 6.5 | -0.4 | -1.8 | 100 | 58.7 |
| ss_hot | 77.1 | 20.0 | 8.1 | 0.3 | -2.5 | 40 | 60.8 |
| ff_cold | 99.9 | 34.2 | 13.5 | 2.3 | -0.8 | 179 | 53.4 |
| ff_hot | 137.4 | 44.8 | 17.3 | 2.7 | -0.6 | 45 | 55.5 |

The row's figure is the worst magnitude, 137.4% at ff_hot and 4 uA. The copy is within 2.7% from 50 to 100 uA at every corner, which spans the frequency rows. Below the onset the copy reads high, which moves the onset down. The onset rows hold that effect, since the onset bench senses through the same loop.

The best figure of the four attempts is the 52.4% of attempt 3 (level shifters at W/L 1/10), which put the tail 4 mV inside saturation at tt and out of it at ss_hot. With a five-transistor OTA at 1.08 V, a copy within 2% at 4 uA would need about thirty times less offset than any of the attempts reached, and the row stays on the pending list as unmet.
