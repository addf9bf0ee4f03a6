# Two-run loop bench over its 30 minutes

The loop bench in the two-run form is held to 30 minutes a corner. Its design run at tt (`python3 benches/loop.py --corner tt --two-run`, 3 workers, the machine shared with other runs, schematic) needed well over an hour. Each step's cost from the bench's log:

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,595 | 60 s | 60 s | bias settling block run (27 s) |
| fit (7 locked runs, 2 parked) and the model's lock figures | 41,780 | 380 s | 295 s | block runs, trims round 1 |
| block runs | not counted | 364 s | 226 s | fit, trims round 1 |
| trims round 1, whole deck 39.3 ns | 83,737 | 809 s | 1,017 s | fit, block runs |
| trims round 2, whole deck 35.3 ns | 75,209 | 883 s | 885 s | |
| trims round 3, whole deck 35.3 ns | 75,209 | 898 s | 901 s | |
| settling run, 1,363 instances, 66.8 ns | 91,016 | 1,105 s | 1,108 s | model settle case (19 s of Icarus) |
| ten-cycle run, whole deck 49.0 ns | 104,524 | 1,219 s | 1,222 s | settled run |
| settled run, whole deck 53.8 ns | 114,651 | 1,291 s | 1,295 s | ten-cycle run |
| bench total | 592,723 | 7,058 s | 5,270 s (87 min 50 s) | |

## Cause

Two things dominate. Every whole-deck run starts from rest and holds the ring in reset until 1.2 times the bias's slowest settling (18.15 ns at tt, bias block run) after the 1 ns supply ramp, so 23 ns of each whole-deck run, and of the settling run's 25 ns hold, are start-up. The trims rounds also run one after another, and they did not converge in three (design failure "Trims that chase the loop's balance").

## Status

Not fixed. Sign-off keeps the closed run, and the two-run form is run by `make loop-two-run`. Cutting the start-up needs an operating point for the whole deck, or for the settling deck, which failed (design failures "Closed-loop deck that stalled at its start" and "Settling run that had no operating point"). A bias that settles faster, or a start that presets the bias's outputs, would shorten every run by about 20 ns.
