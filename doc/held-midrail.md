# Loop held at mid-rail

With vq held at mid-rail and the pump frozen, the ring, the skew at its mid-rail setting and the buffers with their trims set the four phases' quadrature and duty alone. These runs record that open-loop result at every corner, so that you can compare the running loop with it. Where the running loop ends further from quadrature than the same deck held at mid-rail, the detector and pump are moving the skew the wrong way.

## Runs

Each run is the whole deck (ourquad with four lane samplers) started from the bias operating point as the loop bench starts it, with the ring let go at 1.5 ns. The bench switch ties vq to vdd/2 and `qhold` stays high for the whole run, because the deck's release is set at its stop. The run stops at 16 ns, and the figures are read over the last 16 output cycles after 11.5 ns, 10 ns after the ring's release, with the loop bench's measure functions (`measure.duty`, `measure.quadrature`, `measure.lock`, `measure.phase_order`). The pulse-centre error is the I-to-Q spacing of the pulse centres off a quarter period, reckoned from the rising-edge spacing and the two duties as the loop bench's two-run form does.

The first run at each corner uses the state and the model's trims of the loop bench in the CI run of commit ba2f521. The duty loop's algorithm (`trims_from_duty`, as in the bench's duty run) then finds the trims from that run's duty, with the buffer trim steps of the same CI run, and the second run uses them. A third run is made only where a code moves by more than one from the second run. Run it with `python3 design/held_midrail.py --corner tt` (add `--band 4` for the other ff_cold band). Every run simulates the schematic, with ngspice's largest step at 2 ps, and none stalled on its time step.

## tt, range 4 band 5, vq 0.350 V

| | Model's trims | Trims from the first run's duty |
|---|---|---|
| Run | held_r4_b05_1 | held_r4_b05_2 |
| Trims I, Q, Ib, Qb (rise/fall) | 18/14, 22/10, 18/14, 22/10 | 23/9 on every phase |
| Duty I, Q, Ib, Qb | 51.810, 50.294, 51.789, 50.290% | 49.971, 49.922, 49.958, 49.920% |
| Rising-edge spacings I-Q, Q-Ib, Ib-Qb, Qb-I off a quarter period | +1.956, -1.859, +1.892, -1.989 ps | +0.069, +0.013, +0.017, -0.100 ps |
| Rising-edge error | 1.989 ps | 0.100 ps |
| Pulse-centre error, I to Q | +0.061 ps | +0.008 ps |
| Period ratio, drift over 16 cycles | +39.9 ppm, 0.039 ps, locked | +38.8 ppm, 0.034 ps, locked |
| Phase order | correct | correct |
| Analysis time for 16 ns | 390 s | 382 s |

The second run's duty gives 23/9 again, so no third run was made.

## ss_hot, range 6 band 6, vq 0.3325 V

| | Model's trims | Trims from the first run's duty |
|---|---|---|
| Run | held_r6_b06_1 | held_r6_b06_2 |
| Trims I, Q, Ib, Qb (rise/fall) | 16/16, 17/16, 16/16, 17/16 | 18/15 on every phase |
| Duty I, Q, Ib, Qb | 50.498, 50.255, 50.470, 50.238% | 49.840, 49.829, 49.819, 49.813% |
| Rising-edge spacings I-Q, Q-Ib, Ib-Qb, Qb-I off a quarter period | +0.620, -0.506, +0.543, -0.657 ps | +0.036, +0.064, -0.029, -0.071 ps |
| Rising-edge error | 0.657 ps | 0.071 ps |
| Pulse-centre error, I to Q | +0.317 ps | +0.022 ps |
| Period ratio, drift over 16 cycles | +26.6 ppm, 0.034 ps, locked | +26.6 ppm, 0.034 ps, locked |
| Phase order | correct | correct |
| Analysis time for 16 ns | 391 s | 361 s |

The second run's duty gives 18/15 again, so no third run was made.

## ff_cold, range 2 band 6, vq 0.3675 V

| | Model's trims | Trims from the first run's duty |
|---|---|---|
| Run | held_r2_b06_1 | held_r2_b06_2 |
| Trims I, Q, Ib, Qb (rise/fall) | 20/13, 29/3, 20/13, 29/3 | 30/2, 31/2, 30/2, 31/2 |
| Duty I, Q, Ib, Qb | 53.437, 50.391, 53.447, 50.403% | 50.104, 49.937, 50.112, 49.949% |
| Rising-edge spacings I-Q, Q-Ib, Ib-Qb, Qb-I off a quarter period | +3.790, -3.756, +3.749, -3.783 ps | +0.418, -0.385, +0.379, -0.412 ps |
| Rising-edge error | 3.790 ps | 0.418 ps |
| Pulse-centre error, I to Q | -0.018 ps | +0.209 ps |
| Period ratio, drift over 16 cycles | +44.2 ppm, 0.060 ps, locked | +44.3 ppm, 0.060 ps, locked |
| Phase order | correct | correct |
| Analysis time for 16 ns | 439 s | 383 s |

At this state the codes sit at the top of the rise trim. From the first run the duty loop's search found 31/2 for Q and Qb, and from the second run 31/2 on every phase, so its search ends at the end of its range, where the chip flags a duty fail. The second run's codes moved by one at most (I and Ib from 30/2 to 31/2), so no third run was made. One rise step is 0.165% of duty here, so the algorithm's own linear estimate puts I and Ib at 31/2 near 49.94%. That estimate was not run.

## ff_cold, range 2 band 4, vq 0.3675 V

Band 4 is the band that the band search picked at ff_cold before the search of the CI run of commit ba2f521.

| | Model's trims | Trims from the first run's duty |
|---|---|---|
| Run | held_r2_b04_1 | held_r2_b04_2 |
| Trims I, Q, Ib, Qb (rise/fall) | 20/13, 29/3, 20/13, 29/3 | 27/6, 27/5, 27/6, 27/5 |
| Duty I, Q, Ib, Qb | 52.259, 49.210, 52.244, 49.209% | 50.019, 49.857, 50.007, 49.856% |
| Rising-edge spacings I-Q, Q-Ib, Ib-Qb, Qb-I off a quarter period | +3.696, -3.672, +3.664, -3.688 ps | +0.020, +0.001, -0.007, -0.014 ps |
| Rising-edge error | 3.696 ps | 0.020 ps |
| Pulse-centre error, I to Q | -0.115 ps | -0.182 ps |
| Period ratio, drift over 16 cycles | +43.2 ppm, 0.055 ps, locked | +41.8 ppm, 0.050 ps, locked |
| Phase order | correct | correct |
| Analysis time for 16 ns | 376 s | 437 s |

From the second run the duty loop's algorithm found 27/5 on every phase, one fall code from I's and Ib's, so no third run was made. Every code is inside its range here.

## Against the design review's runs

The design review's runs of the same kind (design review of the repair work, finding 63) gave at tt, with the model's trims, duty 51.79, 50.30, 51.72 and 50.25% and rising edges 1.98 ps off, and with 23/9 on every phase, duty 49.88 to 49.96%, rising edges 0.10 ps off and a centre error of 0.04 ps, locked at +22 ppm. These runs agree within 0.07% of duty and 0.01 ps of rising-edge error, and found the same 23/9. The centre errors differ by up to 0.05 ps (0.061 and 0.008 ps here against 0.008 and 0.04 ps), and the period ratio reads +39 ppm against +22 ppm. The review does not say how it reckoned the centre error or over how many cycles, so these figures were not compared further.

At ss_hot the review gave 0.40 ps, a centre error of 0.006 ps and duty 49.80 to 49.94% with the trims it found, against 0.071 ps, 0.022 ps and 49.81 to 49.84% here with 18/15. The review does not give its ss_hot trims or its vq level. These runs hold vq at vdd/2 of the corner (0.3325 V at ss_hot and 0.3675 V at ff_cold), and a level of 0.35 V at every corner would move the skew, so the 0.33 ps difference in rising-edge error is not explained by these runs.

At ff_cold the review ran range 2 band 4 and gave 0.02 ps, a centre error of 0.21 ps and duty 49.83 to 50.00%. The band 4 runs here gave 0.020 ps, a centre error of -0.182 ps and duty 49.86 to 50.02%, in agreement within 0.03 ps of centre error if the review gave its magnitude. At band 6, the band of the CI run, the rising edges are 0.418 ps off with the trims at the end of their range.

## Against the running loop

The loop bench in the CI run of commit ba2f521 ran the same states with the model's trims and the pump running, and read its figures over 64 cycles.

| Corner | Running loop, CI run of commit ba2f521 | Held at mid-rail, model's trims | Held at mid-rail, duty loop's trims |
|---|---|---|---|
| tt | quad_error 5.37 ps, duty 48.23 to 51.78%, vq 0.06 V | 1.989 ps, duty 50.29 to 51.81%, locked | 0.100 ps, duty 49.92 to 49.97%, locked |
| ss_hot | quad_error 0.77 ps, duty 49.73 to 50.29%, vq 0.13 V | 0.657 ps, duty 50.24 to 50.50%, locked | 0.071 ps, duty 49.81 to 49.84%, locked |
| ff_cold | ring out of lock, duty 41.22 to 58.00%, vq 0.46 V | 3.790 ps, duty 50.39 to 53.45%, locked | 0.418 ps, duty 49.94 to 50.11%, locked |

With the same trims, the running loop ends further from quadrature than the deck held at mid-rail at every corner: 5.37 against 1.99 ps at tt, 0.77 against 0.66 ps at ss_hot, and out of lock against locked at ff_cold. The loop takes vq from mid-rail to 0.06 V at tt, 0.13 V at ss_hot and 0.46 V at ff_cold, and ends further from quadrature than the deck held at mid-rail, which is the loop making things worse. With the trims found at mid-rail, the held deck is within 0.42 ps of quadrature and 0.19% of 50% duty at every corner.

The skew that the loop applies also moves the duty. At tt the running loop's duty was I 48.23, Q 51.78, Ib 48.24 and Qb 51.78%, against 51.81, 50.29, 51.79 and 50.29% held at mid-rail with the same trims, so I and Ib lost 3.6% and Q and Qb gained 1.5%. At ss_hot it was 50.29, 49.73, 50.27 and 49.74% against 50.50, 50.26, 50.47 and 50.24%. The vq figures of the running loop are its means over the CI run's power window, read from that run's log.

## Gains about mid-rail

The same held deck, with the trims found at mid-rail kept fixed, was run with vq held 50 mV below and above mid-rail (`python3 design/held_midrail.py --corner tt --trims 23/9 --offset -50 --offset 50`, and likewise with 18/15 at ss_hot and I=30/2,Q=31/2,Ib=30/2,Qb=31/2 at ff_cold). The gains are the differences over the 100 mV between the two runs.

| Corner | vq | Duty I, Q | I-to-Q rising edges off a quarter period | I-to-Q pulse centres off a quarter period | Lock |
|---|---|---|---|---|---|
| tt | 0.300 V | 48.42, 50.86% | -3.532 ps | -0.481 ps | +47.3 ppm, locked |
| tt | 0.400 V | 50.93, 48.30% | +3.760 ps | +0.468 ps | +34.8 ppm, locked |
| ss_hot | 0.2825 V | 49.86, 49.68% | -0.525 ps | -0.747 ps | +29.4 ppm, locked |
| ss_hot | 0.3825 V | 49.70, 49.85% | +0.616 ps | +0.807 ps | +24.9 ppm, locked |
| ff_cold | 0.3175 V | none, 15 cycles of I in the 16-cycle window | | | out of lock, slow |
| ff_cold | 0.4175 V | none | +17.919 ps | | +81,893 ppm, out of lock |

At the outputs the rising-edge gain is +73 ps/V at tt and +11.4 ps/V at ss_hot, and the pulse-centre gain +9.5 ps/V at tt and +15.5 ps/V at ss_hot. The centre gain, which the detector reads, has the same sign at both corners, and it is the opposite of the model's fitted -31 and -7.1 ps/V. The model takes its centre gain from the ring bench's node duty and rising edges. At the nodes the duty moves about 3.4% per 100 mV at tt (the model bench's skew table at ±30 mV), and through the buffers only about 2.5%, so the duty term no longer outweighs the rising-edge term at the outputs and the sign turns over. At ff_cold the deck leaves lock 50 mV either side of mid-rail, as the ring bench's 30 mV lock span at that state foretells.

So on transistors a higher vq moves Q's pulse centre later at tt and ss_hot, and a loop whose sign was chosen from the model's gain is positive feedback there. The loop's polarity and the model's centre gain must therefore be taken at the outputs, with the buffers.

Every figure here comes from design runs of the schematic. Nothing here is from the model or from an extracted layout.
