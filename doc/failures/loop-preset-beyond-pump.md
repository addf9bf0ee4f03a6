# Closed-loop preset beyond the pump's range

The closed-loop transistor run presets vq for a quadrature offset of 10 ps from the model's skew gain at the corner, holds it 10 ns and releases the loop. The preset is never clipped. The skew's gain at the states that hold 7.2 to 8.8 GHz is too small at tt and ss_hot for 10 ps within the pump's range of mid-rail ±0.2 V, and at ff_cold the ring leaves lock or the duty loop fails before a preset means anything. The loop bench therefore stops after the model's calibration and says why, and lock_every_corner, lock_typical, model_agreement and the other loop rows stay pending.

These are the three recorded attempts at a skew that can give the preset with lock held:

| Attempt | Skew | Result | Run |
|---|---|---|---|
| 1 | plain skew on the NMOS tail, 8 to 24 uA pair tails, injection reference 50 or 70 kohm | 5.8 to 9.6 ps held with the ring barely locked; 39 ps/V in CI, so 10 ps asked for vq = 0.62 V | held-ring design runs of design/loop_behavioural.sp at tt and the CI run of the loop bench at tt (design failure "Skew range short of the 10 ps step") |
| 2 | both rails starved, quarter steering, three compensation pairs | ring 7 to 11% fast at the pump's ends and out of lock there; 10 ps asked for vq beyond the pump, and the closed-loop runs at tt stopped with fewer than 8 output cycles before release | ring bench at tt and ring.skew() design runs (design failure "Skew compensation tuned against the ring"), CI run of commit eb06eee |
| 3 | both rails starved, quarter steering, one compensation pair | frequency within 1.7% at the pump's ends at tt and ss_hot, but a locked reach of +0.08 / +0.24 ps at ss_hot range 6 band 6 (model bench) and +0.40 / -0.10 ps at range 6 band 7 (ring bench); at ff_cold a centre gain of -72.7 ps/V with duty fail in every cold start | model and ring benches at ss_hot and ff_cold (design failure "Skew compensation tuned against the ring") |

## The closed-loop run at tt in CI

In the CI run of commit 67a37f0 the tt preset fell just inside the pump's range: the model calibrated vq at 0.306 V with 47.5 ps/V of rising-edge gain, so the 10 ps preset asked for 0.516 V against a limit of 0.55 V, and the 43 ns closed-loop run was made. It gave no figure. vq read 0.60 V at the first time step and 0.67 V by 1.8 ns, while the pump was in hold: the deck starts with uic from the bias, skew, pump and receiver operating point, every other node at 0 V, and the 3.2 fF Cq takes the charge that the start couples into it. At 0.67 V the skew starves stage B so far that the ring stopped, with I and Ib high and Q and Qb low, and no cycle of I followed the release at 10 ns. Two short design runs of the same deck at tt (benches/loop.py's deck with the CI run's codes, schematic, in a design folder outside the project) show that the preset's size is not the cause. Started at vq = 0.516 V, vq read 0.603 V at the first time step; started at mid-rail, 0.35 V, it read 0.420 V at the first step and 0.439 V at 0.3 ns, still in hold. Without uic ngspice could not find the deck's operating point (gmin and source stepping failed). The start of the closed-loop deck therefore needs an operating point for the whole deck, or a hold that also clamps vq, before any preset can mean anything; neither is built.

The best closed-loop figure on transistors is still the first ring's at tt (locked = 1 with a clipped preset, CI run of commit b0ae907, schematic). No closed-loop run of the both-rail ring has locked, and no model_agreement figure exists for it.

The analysis in the design failure on the skew says where the fix lies: the skew's authority in the locked ring varies about 400:1 with the corner and the range code, because the injection pins the stage whose current is large and the doublet steers a fixed fraction of a small current into a stage that answers it steeply. A skew whose steering follows the stage's sensitivity, or a quadrature correction that acts on the injection phase rather than the starve, is the next attempt.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
