# Loop: model settles earlier than the settling runs

## What failed

In the whole sign-off run the model, started from each run's first phase error on the period lines fitted at the
corner, settled within ±25 ps earlier than the transistor-periphery settling runs:

| run | tt | ss | ff |
|---|---|---|---|
| 2 ns phase step, run / model settling cycle | 24 / 19 | 40 / 19 | 22 / 12 |
| +0.3% fine-code step, run / model settling cycle | 26 / 27 | none in 30 / 15 | 22 / 12 |

Only the frequency step at tt is inside ±20%.

## Cause

Not established. Two differences show in the per-cycle logs. At ss both runs hold a static error of about
+30 ps after lock, which the model, with no detector offset at that corner, does not have; the detector bench
measures only +2.8 ps there, so the offset belongs to the settling deck, where the behavioural divider's fb edge
meets the transistor detector and lock detector. At ff the runs overshoot to about +130 ps around cycle 15 and
come back more slowly than the model, which points at the loop delay or the gain of the fine step that the model
takes from the fitted line.

## Fix

Open. The next runs are the settling deck with the transistor divider's output stage in place of the
behavioural fb edge, and the model with the detector offset and the decision latency read from the run's log.
