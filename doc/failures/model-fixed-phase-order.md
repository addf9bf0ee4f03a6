# Model checks that could not fail

The model's phase-order assertion and its lock-against-limit assertion both passed by construction, so neither tested an invariant (design review of the corners work, finding 40).

## Cause

The ring model advanced one phase a quarter cycle at a time and drove stage A's nodes at quarters 0 and 2 and stage B's at quarters 1 and 3. The skew only moved stage B's edges by the measured I-to-Q spacing at the present vq, so I, Q, Ib and Qb rose in that order whatever the skew did, and the phase-order check had nothing to catch.

The lock assertion compared the logic's own stored readings with the logic's own active limits, in the expression the monitor uses to form `in_limit`. A fault in that expression, or in the path from `in_limit` to `lock`, was repeated by the check.

## Fix

The ring is now two coupled Adler equations, one for each stage. Each stage is pulled by its own tail injection (stage B half a clock cycle after stage A) and by the other stage, and the skew sets the stages' frequencies apart by a fraction u, stage A up and stage B down. Their mean obeys the single Adler equation of the old model with the injection weakened by the cosine of the spacing error, so the lock range and the cold start are unchanged. The spacing error e (in cycles) obeys

de/dt = 2 f u - (2 H f cos 2 pi phi + 2 K) sin 2 pi e

where H is the measured lock half-range and phi the injection phase. The coupling K = 2 f / pi follows from the stage delay, a quarter of the free-running period: a stage running u faster then moves the other stage's switching by u / 4 of a period in a free ring. The skew's detune at each vq of the table is solved from the static form of these equations, at the state and clock of the skew's locked runs, so that the locked pulse-centre spacing (the measured rising-edge spacing plus half of Q's node duty less I's) and the duties come out as measured. The spacing then moves only through the stages' dynamics, and a detune beyond what coupling and injection hold makes the stages slip and the phase order fail.

The lock check now lives in the model testbench. It writes LIMIT_DUTY and LIMIT_QUAD after enable (26 and 32 unless a case asks otherwise), keeps its own copy, and reads MON_DUTY_I to MON_QUAD_QBI through the SPI port for the whole case, one register after another. Lock high at the end of a frame that returned a reading beyond the copied limit is counted in `assertion_failures`. The phase-order check also restarts at `kick` and `stop`, because the ring restarts from I after a kick and its common-mode state has no order.

## Attempts

Every figure below comes from the model (Icarus) with tt parameters from schematic block and ring runs.

| Attempt | Change | Result |
|---|---|---|
| 1 | coupled stages, testbench check through the port (`python3 benches/model.py --corner tt --reuse`, build/model-tt, parameters of the run in build/model-tt-before.log) | cold_start_us 2.903 (retry case), cold starts 2.763, 2.485, 2.273 and 2.490 us at 7.2, 8.0, 8.8 and 8.0 GHz midway, 0 assertion failures, settle time constant 7.229 ns; the settle case ended at range 4 band 5 with the same trims as before and vq 0.3294 V against 0.3299 V |
| 2 | attempt 1 with the phase order restarted at `kick` and `stop` | a stop and kick in the ring test bench gave one order failure at the restart before this change and none after it; the model bench at tt gave the figures of attempt 1 unchanged |

The ring test bench (tests/cases/ring_tb.sv, run by `python3 -m unittest tests.test_model`) holds vq at each point of the skew table at the skew's state. The worst difference from the table was 0.0007 ps of I-to-Q spacing and 0.0004% of duty. A forced stage detune of 0.3 held the order, and one of 1.5 gave 187 phase-order failures in 20 ns. A copy of the logic with lock and loss of lock ignoring `in_limit` (tests/cases/lock_ignores_monitor.patch), run as a cold start at 8 GHz with limits of 2 codes, locked at 2.485 us and gave 1 assertion failure, while the real logic never locked and gave none.

The Icarus CPU of the model bench's twelve cases at tt rose from 110.4 s to 129.6 s (17%), with the settle case that the loop bench runs going from 6.1 s to 6.5 s. The two cases at 17.6 GHz and beyond the span's top grew most, from 24.7 and 26.7 s to 31.3 and 31.7 s.

## What stays open

The port reads one register every 390 ns, so each reading is checked about every 3.1 us. A fault that holds lock high with an out-of-limit reading for less than that can pass unseen in a case that ends soon after lock, as the cold starts do.

The static match is exact at the skew's state and clock only. At other states the skew moves the spacing by the same fraction of the period, not by the same time, so at 7.2 GHz a spacing from the table is about 10% larger in ps. Between table points the detune is interpolated linearly, not the spacing.
