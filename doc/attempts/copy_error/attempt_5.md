# Copy error, attempt 5: load and cascode sized for balance at the onset copy

At the onset the copy equals the bleeder current, and that and the OTA tail come from the same reference, so the copy at the onset is twice the load current at every corner. The load went from 12 um by 9 um to 72 um by 6 um (W/L 12) and MC from 12 um by 0.5 um to 72 um by 1.5 um (W/L 48), so the load runs at twice MC's current density and the OTA is balanced near the onset copy. MC at 1.5 um tracks the load over temperature better than at 0.5 um, and the wider MC raises gc at 100 uA, which gives the output-side input device its margin back. Both are drawn in 12 um fingers, because a single finger wider than about 20 um leaves the kit model's width scaling (a 32 um finger reads 37 mV more V_SG at ff_hot than two 16 um fingers at the same current).

With the larger load the operating point in power-down at ss_cold failed (gmin and source stepping, nan) on three of four mismatch samples, and on one of sixteen with the old load. A clamp on the load node like xmpd on gc (xmpl, 1 um by 0.13 um on pdb) fixed it on all of them. The two clamps leak alike at ff_hot, so their currents cancel in the mirror. With xmpd alone the ff_hot error read 1.3% lower.

Six other sizings were compared on the sense offset bench and the loop bench first (runs outside CI). A shorter load (32 um by 4 um) left ff_hot at 6.7% at 20 uA, and an MC of 96 um by 1.5 um moved the 100 uA errors inward but ff_hot to 6 to 7% at 20 uA.

| Corner | 4 uA (%) | 10 uA (%) | 20 uA (%) | 50 uA (%) | 100 uA (%) | Worst OTA margin (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 41.5 | 3.6 | 0.8 | -2.1 | -3.1 | 170 | 60.8 |
| ss_cold | 27.6 | 0.5 | -0.7 | -2.6 | -2.9 | 102 | 63.0 |
| ss_hot | 41.8 | -5.2 | -3.4 | -1.4 | -2.0 | 54 | 64.3 |
| ff_cold | 48.3 | 12.0 | 3.0 | -1.7 | -2.4 | 197 | 58.5 |
| ff_hot | 74.5 | 15.3 | 4.9 | -1.1 | -3.0 | 50 | 60.2 |

The copy at 20 uA is within 5% at every corner, 4.9% at ff_hot being the closest. At ss_hot the loop has not settled 2 us after the step, where gc still moves at about 6 mV/us. The copy held at 20 uA for 12 us reads -0.3% against -3.4% at 2 us (sense offset bench with a longer step). The larger MC adds gate capacitance to gc, so the loop's unity-gain frequency at 4 uA fell from 0.11 to 0.07 MHz there. The copy at 50 uA is within 2.6%, and at 100 uA within 3.0% except at tt, where it reads -3.1%. The worst OTA margin rose from 40 to 54 mV at ss_hot and 100 uA, and from 45 to 49.7 mV at ff_hot and 4 uA, still 0.3 mV short of 50 mV. The worst phase margin rose from 53.4 to 58.5 degrees. The row's figure, the worst magnitude at 4 uA, fell from 137.4% to 74.5% at ff_hot.
