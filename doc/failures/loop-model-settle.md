# Model and settling run four times apart on the time constant

The loop bench compares the model's quadrature settling time constant with the settling run's, both at the bench's own state. In the design run at tt they disagreed by a factor of about four, against the specification's 20%.

| Run | Step at release | Time constant | Settled vq |
|---|---|---|---|
| settling run (transistor bias, skew, pump, detector and buffers around the behavioural ring fitted at range 4 band 5) | +11.02 ps, vq preset 0.4701 V | 1.581 ns | 0.3234 V |
| model settle case, parameters from the same bench's block, fit and state runs | 8.23 ps (the model's own preset, which stops at its skew table's end) | 6.042 ns | 0.3239 V |

T Cq / (4 |centre gain| I) with the pump's block figures (1.858 uA, 2.89 fF) gives about 3.2 ns with the fit's centre gain between 0.32 and 0.38 V (-30 ps/V), which is also what the model prints from its own centre gain (3.19 ns). The settling run is twice as fast as that estimate, and the model twice as slow.

## Open

The cause was not found. These are the differences that were read but not tested:

- The settling run's step starts at 0.47 V, where the fit's centre gain is -3.97 to -22 ps/V, and ends near 0.32 V. The fit of the time constant is taken from release to 10% of the step, so it weighs the steep part near the settled level.
- The behavioural ring follows vq at once, through the fit's tables, while the transistor ring follows the skew's outputs, which take 0.4 to 1.0 ns (63% of a step, skew block run at tt). The skew's outputs in the settling run drive only their wire loads, because the stages are not there.
- The model's step is 8.23 ps against the settling run's 11.02 ps, because its preset comes from its own skew table, which has five points (the fit's points at ±0.1 V from mid-rail are left out).

The figure stays pending with its value, and the first next step is a settling run started 30 mV from the balance, where the fit is nearly linear, beside the model's settle case with the same step.

With every run of the two-run form started from the bias operating point, and the trims of its third round (I and Ib 16/17, Q and Qb 26/6, balance 0.1899 V, not converged), the settling run's step was +9.951 ps from a preset of 0.4890 V and its time constant 1.585 ns, against the model's 5.846 ns, so model_settle_error_pct read 268.9% (design run of `python3 benches/loop.py --corner tt --two-run --workers 2`, schematic for the settling run and the model's Icarus run).

Every run named in this note is the loop bench's design run at tt (`python3 benches/loop.py --corner tt --two-run`, 3 workers), schematic for the transistor runs and the model's Icarus run.
