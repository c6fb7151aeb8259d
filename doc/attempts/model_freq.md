# Model frequency: attempts

The row holds the model's ring frequency within 10% of the transistors at each corner. Its figure is now the worst of four steady runs of the whole circuit at the corner's own supply and temperature, at 25, 50 and 100 uA sensed and at the clamp with 300 uA sensed, and the model is fitted only on other supplies and temperatures of the corner's process. Each model below is fitted on three points: the nominal 1.2 V and 27 C, the corner's supply at 27 C and 1.2 V at the corner's temperature (at tt, 1.08 and 1.32 V at 27 C and 1.2 V at 85 C). Every run is the model bench, `signoff sim signoff/hardfaultsense.toml model`, on the extracted core, on the shared machine with other work running. Figures are the error at 25, 50 and 100 uA and at the clamp.

## Analysis

The old model fitted a shape s and a period offset t_0 per corner from a staircase of the ring alone at 4.5 to 10 uA of copy, and was judged at 50 uA, inside that span. Across supply and temperature the fitted pair does not follow the physics of the static figures. At ff the offset is -2 to -3.5 ns and s falls with the trip voltage, from 0.67 at 27 C to 0.48 at 85 C, so the period hardly follows the trip voltage at all. A staircase of the ring alone at ss_cold from 1.15 to 7 times the onset stage's bleeder showed the ring near its onset running up to twice as fast as the law C V_trip / (m (I - I_bleed)) gives from the bleeder current at the trip voltage. The bleeder draws less while the node is still low, in triode. A law with 0.79 of the bleeder current fitted the staircase from 2.4 to 14 uA within 0.7% at ss_cold (s 1.00, t_0 0.76 ns), but not at tt, ss_hot or ff_cold, where no single fraction fitted within 10%.

The 25 uA point sits 7% above the onset at ff_hot, where the ring is still finding its period 1.5 us after its release. The same deck read 6.09 MHz with the SPARSE solver and 3.13 MHz with KLU in that window.

## Attempt 1: statics on the grid, one staircase

Bleeders, mirror, trip voltage, stage capacitance, clamp and copy error as planes in supply and temperature over the grid, s and t_0 from one staircase at the grid point of the corner's supply. ss_cold: 24.1, 9.6, 7.7 and 17.7%, with the clamp window 0.9 us after the step.

## Attempt 2: a staircase at every grid point

s and t_0 as planes too, from a staircase at each grid point. ss_cold: 6.7, 7.4, 3.8 and 28.4% (clamp window 0.6 us after the step, still in the clamp's burst). ff_hot: 49.3, 4.6, 2.9 and 14.7%.

## Attempt 3: the bleeder's knee

The bleeder's current falls linearly to zero under a knee voltage fitted with s and t_0, staircases from 1.3 to 5 times the onset stage's bleeder and a plateau at 40 uA of copy, whose frequency gives the clamped ring current through the law. ss_cold worst 10.1% (25 uA), tt 11.4% (50 uA, the law's fit residual 5.4%), ff_hot stopped: the fitted offset gave no period at 40 uA of copy.

## Attempt 4: the knee with one staircase

As attempt 3 with one staircase at the grid point of the corner's supply, and the clamp following the onset stage's bleeder. ss_cold 13.8, 11.9, 8.2 and 4.5%; ff_cold 46.0, 26.2, 31.1 and 21.0%; ff_hot 66.3, 36.5, 35.8 and 46.8%. The ring's dynamics change with temperature, so one staircase can't serve both ends.

## Attempt 5: attempt 2 with settled windows

Attempt 2 with every window after the loop and the clamp settle, KLU as the solver. tt 6.3, 8.7, 3.8 and 3.0%; ss_cold 8.4, 6.1, 2.4 and 12.5%; ff_hot 7.5, 8.2, 5.0 and 17.6%. The model's clamp is the static clamp of the ring held with its nodes at the trip voltage, and the running clamp regulates to a different ring current: the model reads 102.6 against 117.3 MHz at ss_cold and 208.8 against 177.6 MHz at ff_hot.

## Result

Attempt 5 is the model in model/hfs_model.py. Within 10% at 25, 50 and 100 uA at the corners run, it misses the clamp by up to 17.6%, so the row stands on the pending list with that figure. A model of the running clamp, and of the ring near its onset, needs a law for the clamp loop's regulation with the ring running, which none of these attempts found.

Shorter windows were tried to save run time: 25 uA from 4.4 to 5.6 us, the others 1.5, 1.2 and 0.7 us after their steps. The transistors then read 146.6 MHz at the clamp at ss_hot, inside the clamp's burst, and the 25 uA point moved by 16%, so the windows stay as in attempt 5 (model bench at ss_hot and ff_cold).
