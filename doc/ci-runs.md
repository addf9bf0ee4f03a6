# CI runs

Each row is one run of `.ci/run` in a clean clone with an empty HOME on 8 cores. The README gives the figures of the latest run only. Every figure here simulates the schematic: the loop and ring benches on transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner. The spec and faults check times are the two parts of `signoff run`.

| Commit | Wall time | User CPU | Spec check | Faults check | Verdict | Headline figures |
|---|---|---|---|---|---|---|
| 67a37f0 | 60 min 54 s | | | | SIGNOFF OPEN | first run with the loop bench at tt only |
| 507fe45 | 58 min 58 s | | | | SIGNOFF OPEN | the same benches as 67a37f0 |
| aded8e1 | 68 min 22 s | | | | SIGNOFF FAIL | the 5 mV ring preset margin stopped the ring, model and loop benches at ss_hot |
| 561f6ae | 86 min 7 s | 494 min | 4,313 s | 844 s | SIGNOFF OPEN | ring bench 1,492, 1,747, 1,521 and 936 s, loop bench 3,710, 4,166, 3,518 and 2,821 s at tt, ss_hot, ff_cold and tt with wire_scale 2 |
| 4821a48 | 82 min 42 s | 493 min | 4,275 s | 676 s | SIGNOFF OPEN | the row verdicts of 561f6ae; ss_hot quad_step 0.53 ps and quad_error 0.77 ps, tt model_settle_error 25.6%; ring bench 1,751, 2,007 and 1,807 s at tt, ss_hot and ff_cold, loop bench 3,730, 4,111, 3,453 and 2,532 s with tt at wire_scale 2 last |
| 0b0471b | 67 min 15 s | 398 min | | | SIGNOFF OPEN | ff_cold locked 0 with quad_step 8.19 ps, quad_error 4.38 ps and duty 49.57 to 52.24%, tt and ss_hot as in 4821a48; cold_start 2.903 us at tt, 2.943 us at ss_hot and 6 us at ff_cold; logic bench 35 cases, 0 failures; reset test 0 unknown bits of 84; loop bench 2,901, 3,244 and 2,684 s at tt, ss_hot and ff_cold |
| b80c88b | 138 min | 842 min | 6,873 s | 1,383 s | SIGNOFF OPEN | loop tt locked 1, quad_step 10.09 ps, quad_error 5.36 ps; ss_hot locked 1, quad_step 0.50 ps, quad_error 0.77 ps; ff_cold locked 0; cold_start 2.758, 2.749 and 6 us; logic bench 35 cases, 0 failures; loop bench 5,788, 6,513, 5,498 and 4,233 s, ring bench 2,638, 3,212, 2,755 and 1,749 s at tt, ss_hot, ff_cold and tt with wire_scale 2 |
| 3728823 | 93 min 16 s | 594 min | 4,654 s | 879 s | SIGNOFF OPEN, 12 of 30 spec items | loop tt locked 1, quad_step 10.17 ps, quad_error 5.37 ps, duty 48.23 to 51.78%; ss_hot quad_error 0.77 ps; ff_cold locked 0, duty 47.49 to 54.98%; ring lock 6.834 to 9.067 GHz at tt; cold_start 2.763, 2.749 and 6 us; ring bench 2,314, 2,783 and 2,790 s at tt, ss_hot and ff_cold, loop bench 4,216, 4,602, 3,967 and 2,663 s with tt at wire_scale 2 last |
| fa7f382 | 90 min 44 s | | 4,486 s | 907 s | SIGNOFF OPEN, 12 of 30 spec items | every loop, ring and model figure equal to those of 3728823 |
| 3527f23 | 96 min 49 s | | 4,817 s | | SIGNOFF FAIL, 11 of 30 spec items | phase_order lost at ff_cold (0, at least 1), a row with no entry in the pending list; loop ff_cold duty 41.22 to 58.00% and no quad_error; quad_step 0.478 ps at ss_hot; cold_start 2.567 to 6 us, 6 us at ff_cold; 133 known-answer tests passed; `.ci/run` exited 2 |
| ba2f521 | 98 min | | 4,792 s | 1,017 s | SIGNOFF OPEN, 11 of 30 spec items, 1 of 2 fault items | run in a clean clone beside the project with an empty HOME; phase_order at ff_cold listed pending with its cause; every loop figure at ff_cold equal to those of 3527f23; loop bench 4,231, 4,663, 4,037 and 2,896 s and ring bench 2,153, 2,563, 2,650 and 1,197 s at tt, ss_hot, ff_cold and tt with wire_scale 2; cold_start 2.567, 2.727 and 6 us; logic bench 46 cases, 0 failures; tt with wire_scale 2 quad_error 10.18 ps, duty 46.87 to 53.95%, lock 6.969 to 9.178 GHz; faults: band7_capacitor_tenfold pending, as cold_start fails at ff_cold without it |
| 4e9455c | 99 min 26 s | | | | passed | the record gives only the wall time; the same benches as ba2f521 |
| 9dd605a | 80 min | | 4,010 s | 755 s | SIGNOFF OPEN, 11 of 30 spec items, 1 of 2 fault items | run in a clean clone beside the project with an empty HOME; whole deck started from the bias operating point; loop tt quad_step 10.06 ps, quad_error 5.35 ps, duty 48.25 to 51.79%, model_settle_error 28.6%; ss_hot quad_error 0.78 ps, duty 49.74 to 50.29%; ff_cold locked 0, phase_order 0; loop bench 3,519, 3,748, 3,274 and 2,216 s and ring bench 2,134, 2,493, 2,537 and 896 s at tt, ss_hot, ff_cold and tt with wire_scale 2; cold_start 2.567, 2.727 and 6 us; 156 known-answer tests; logic bench 46 cases, 0 failures |
| a614321 | 42 min 4 s | 235 min | 2,109 s | 383 s | SIGNOFF OPEN, 13 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; up and dn exchanged at the redesigned pump; ring, logic and model benches at the lowest priority and the loop's model preparation on two processes; loop tt locked 1, quad_step 9.17 ps, quad_error 2.69 ps, duty 50.01 to 51.95%; ss_hot quad_error 0.72 ps, duty 50.22 to 51.14%; ff_cold locked 0, phase_order 1, quad_error 26.08 ps; cold_start 2.501, 2.736 and 2.423 us; loop bench 1,265, 1,271, 964 and 1,263 s and ring bench 845, 1,141, 1,258 and 403 s at tt, ss_hot, ff_cold and tt with wire_scale 2; model bench 705, 692 and 643 s; 168 known-answer tests; logic bench 46 cases, 0 failures; band7_capacitor_tenfold caught (cold_start 6 us at tt) |
| 2ecec52 | 41 min 35 s | 233 min | 2,076 s | 388 s | SIGNOFF OPEN, 13 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; documents, the pending list's text and the lock transient changed since a614321, and every figure equals that run's; loop bench 1,237, 1,289, 940 and 1,237 s, ring bench 838, 1,126, 1,207 and 399 s at tt, ss_hot, ff_cold and tt with wire_scale 2; model bench 665, 668 and 648 s |
| 6f41a45 | 49 min 3 s | 269 min | 2,493 s | 420 s | SIGNOFF OPEN, 13 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; a docstring, the deck counter's membership test, documents and the pending list's text changed since 2ecec52, and every figure equals that run's; loop bench 1,468, 1,530, 1,151 and 1,504 s, ring bench 988, 1,286, 1,432 and 425 s at tt, ss_hot, ff_cold and tt with wire_scale 2; model bench 774, 773 and 754 s; every bench 10 to 20% slower than in the run of 2ecec52 on the same benches |
| 06bc5a9 | 80 min 59 s | 541 min | 3,941 s | 860 s | SIGNOFF OPEN, 17 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; the quadrature loop acts on qdelay cells after the ring, and the pump's replica tails and Cq were mended; loop locked at tt, ss_hot and ff_cold with quad_error 0.055, 0.183 and 0.051 ps, duty 49.74 to 50.03%, quad_step 10.52, 7.59 and 10.54 ps, model_settle_error 6.4, 46.2 and 2.5%; tt with wire_scale 2 locked, quad_error 0.101 ps; cold_start 2.672, 2.656 and 2.758 us; ring lock 6.753 to 9.413 GHz at tt; loop bench 2,296, 2,689 and 2,261 s, ring bench 2,101, 1,990 and 2,255 s, model bench 2,937, 3,046 and 1,398 s at tt, ss_hot and ff_cold, and the loop and ring at tt with wire_scale 2 1,685 and 909 s; logic bench 100 cases, 0 failures, 1,017 s; 203 known-answer tests |
| 65a1e72 | 92 min | | 4,541 s | 924 s | SIGNOFF OPEN, 17 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; the register port's frame flops take rst_n alone and the reset test has a fourth check with cs_n high and those flops unknown, 0 unknown bits of 84; every loop, ring and model figure equal to those of 06bc5a9; logic bench 100 cases, 0 failures, 935 s; loop bench 2,707, 2,998, 2,574 and 2,122 s, ring bench 2,289, 2,141, 2,417 and 854 s at tt, ss_hot, ff_cold and tt with wire_scale 2, model bench 3,144, 3,266 and 1,515 s; 204 known-answer tests passed |
| c4d24bd | 65 min 44 s | 419 min | 3,237 s | 648 s | SIGNOFF OPEN, 17 of 30 spec items, 2 of 2 fault items | run in a clean clone beside the project with an empty HOME; the register port's frame start simplified, reset test 0 unknown bits of 84 in four checks; every loop, ring and model figure equal to those of 06bc5a9; logic bench 100 cases, 0 failures, 653 s; loop bench 1,963, 2,229, 1,931 and 1,400 s, ring bench 1,733, 1,661, 1,836 and 559 s at tt, ss_hot, ff_cold and tt with wire_scale 2, model bench 2,327, 2,394 and 991 s; 204 known-answer tests passed |

A blank cell is a figure the run's record does not give. The record of the run of 3527f23 holds only part of its output, without the faults check's line, the user CPU or any bench's time. A later commit than 4821a48, which takes the starve references' settling from the loaded run alone, has no CI run of its own. Its model bench at tt, run once in a design run, printed every figure exactly as the run of 4821a48 did.
