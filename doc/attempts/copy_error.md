# Copy error: attempts

The row of the project's own asks for the sense copy within 2% of one tenth of the domain current from 4 to 100 uA sensed, at every corner. Each figure below is from the schematic, at tt unless a corner is named. The loop bench figures come from `signoff sim signoff/hardfaultsense.toml loop --corner tt --samples 0`, and the sweep figures from an operating-point sweep of the whole analog top (10 x I(xms) / I(xmh) - 1 and each OTA device's V_DS - V_DSAT), run outside CI with the same models.

## Analysis

At 4 uA sensed the header drops about 3.5 mV at tt. A copy within 2% needs the sense loop to hold sd within 70 uV of vdd_dom there, while gc moves by about 0.2 V over the current range and the input common mode falls by 0.1 V. The copy error at 4 uA is the input offset over 3.5 mV, so every 0.1 mV of offset is about 3% of error.

## Attempt 1: strong-inversion pair straight on the inputs

Recorded in doc/attempts/copy_error/attempt_1.md.

## Attempt 2: level shifters at W/L 1 (14 um by 14 um)

Recorded in doc/attempts/copy_error/attempt_2.md.

## Attempt 3: OTA and cascode sizing, one change at a time (sweep)

Recorded in doc/attempts/copy_error/attempt_3.md.

## Attempt 4: headroom at the corners

Recorded in doc/attempts/copy_error/attempt_4.md.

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

## Offset at 20 uA

The loop bench read the copy at +10.8% at 20 uA at tt and +17.3% at ff_hot, so the untrimmed onset sat near 17 uA at tt instead of the 20 uA that the bleeder sets. The figures below are from the schematic. The operating points come from the sense offset bench, a transient on the loop bench's current steps that averages each quantity over the last 0.1 us of the step (run outside CI at each corner), and the copy errors from the loop bench corner runs.

### Cause

| Quantity at 20 uA | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vdd_dom - sd (mV) | 1.75 | 1.00 | 1.81 | 1.54 | 2.60 |
| Header drop (mV) | 16.6 | 15.6 | 22.4 | 12.5 | 17.0 |
| load, the balanced output (V) | 0.727 | 0.558 | 0.600 | 0.863 | 0.898 |
| gc that MC needs (V) | 0.813 | 0.610 | 0.683 | 0.946 | 1.023 |
| gc - load (mV) | 86 | 52 | 83 | 84 | 126 |
| Input pair V_DS mismatch (mV) | -86 | -52 | -83 | -84 | -126 |
| OTA gain, gm / (gds of the output device and its load) | 58 | 62 | 54 | 62 | 48 |
| (gc - load) / gain (mV) | 1.48 | 0.85 | 1.54 | 1.34 | 2.62 |
| Offset at the pair's gates (mV) | 1.57 | 0.89 | 1.55 | 1.38 | 2.32 |
| Follower currents (uA) | 2.441, 2.440 | 2.002, 2.002 | 2.059, 2.057 | 2.984, 2.983 | 3.121, 3.120 |
| Follower V_GS difference (mV) | 0.2 | 0.1 | 0.3 | 0.2 | 0.2 |
| Gate current into vdd_dom and into sd (nA) | 0.09 | 0.01 | 0.03 | 0.21 | 0.61 |
| Bypass leakage into vdd_dom (nA) | 1.1 | 0.0 | 5.8 | 0.1 | 68 |
| 10 x I(MS) / I(MH) - 1 (%) | 10.4 | 6.3 | 7.9 | 12.2 | 15.2 |
| Offset over header drop (%) | 10.5 | 6.4 | 8.1 | 12.3 | 15.3 |
| Loop bench copy error (%) | 10.8 | 6.4 | 8.1 | 13.3 | 17.3 |

The suspect is confirmed. The five-transistor OTA's output has to sit at the gc that MC needs, 52 to 126 mV above the diode-side load voltage, and that difference over the OTA gain is 94 to 113% of the offset seen at the pair's gates. The followers match within 0.3 mV, the gate currents are below 1 nA against a 2.2 uA copy, and the bypass leakage at ff_hot moves the copy by -0.3%. The same holds at every step: at 100 uA gc sits 39 to 122 mV below the load voltage, which is the -1 to -2.5% there.

The gain can't be raised by sizing. The kit's NMOS has an intrinsic gain gm/gds of 59 to 82 at 1 uA for every geometry from 40 um by 6 um to 5.6 um by 84 um (operating points at tt), and at tt the output device's gds is four times the load's. From 4 to 100 uA MC's V_SG rises by 134 mV and the header drop by 84 mV, so the OTA can be balanced at one current only.

At ff_cold and ff_hot the loop bench reads 1 to 2% more than the device ratio, since its copy is vdd's current less the sensed current, and that holds the gate tunnelling of the ten header units and of MS to vss, about 40 nA at ff_hot. The loop bench now also prints the ratio of the channel currents.

### Attempt 5: load and cascode sized for balance at the onset copy

Recorded in doc/attempts/copy_error/attempt_5.md.
