# Closed-loop deck that stalled at its start

The whole deck has no operating point in ngspice, so the loop bench started it with `uic` from the operating point of the bias, skew, pump and receivers solved on their own, with the ring nodes preset and every other node at zero. With vq brought out as a test point and tied to its preset by the bench switch, the start still failed, and the cause was not vq.

## Cause

Under `uic` ngspice starts the BSIM-CMG devices' internal source and drain nodes at zero, and `.ic` cannot reach them (ngspice reports "IC on non-existent node" for them). At the first time step they jump to their terminals' voltages, and every high-impedance node whose capacitance is mostly gate charge is kicked with them. In a 0.4 ns run of the loop deck at tt (range 4 band 5, schematic), the skew's PMOS starve outputs vspa and vspb read 1.073 and 1.059 V at the first step against 0.381 and 0.367 V at the operating point, and were still at 0.95 V 3 ns later. The stages' PMOS starve devices were off, every ring node fell towards ground within 0.2 ns, and the ring sat in its common-mode state. The 66 mV kick on vq at the first step, and the 70 to 90 mV of the earlier runs, are the same effect.

## Attempts

| Attempt | Result | Run |
|---|---|---|
| 1. Bench switch ties vq to the model's balance level (0.306 V) for the 10 ns hold, start from the bias operating point | vq back at its preset within 0.2 ns of a 66 mV kick, but I, Q, Ib and Qb were flat from 0.2 to 13 ns. After release the stopped ring drove vq to 0.675 V, the ring started at 13.5 ns, and the 16-cycle duty window read -206 ppm and 8.6 ps of drift, unlocked | loop bench duty run at tt, 28.4 ns, 572 s of analysis (schematic) |
| 2. Stages and injection added to the operating point, with the ring nodes held by sources at the ring bench's preset | Same stall: every output low from 0.2 ns, vspa 1.073 V at the first step | 2 ns and 0.4 ns runs of the loop deck at tt (schematic) |
| 3. The same operating point without `uic` | gmin and source stepping failed ("trouble with node ckp") | 0.3 ns run of the loop deck at tt (schematic) |
| 4. Bench reset switches (4 fins, through kit inverters) holding each stage's outputs at the rails for 3 ns | a_p reached only 0.456 V against the switch, vspa was still 0.97 V at 3 ns, and the ring fell back to common mode after the reset | 6 ns run of the loop deck at tt (schematic) |
| 5. Start from rest: both supplies ramped from zero over 1 ns, every node at zero but the receivers' coupling capacitors and vq, the bench reset switches held until 1.2 times the bias's settling time from the model's block run (10.1 ns at tt), then the 10 ns hold | The ring started at the reset's release and locked within about 2 ns. At the duty run's end the period ratio read -6.2 ppm and the drift 0.094 ps over 16 cycles, with vq settled at 0.3059 V | loop bench duty run at tt, 34.5 ns, 682 s of analysis (schematic) |
| 6. The operating point without `uic`, with `.ic` on every node of the bias, skew and pump that the bias operating point solves, and on the ring nodes, so that ngspice would solve the devices' internal nodes with those held | singular matrix at the internal drain node of a buffer's trim capacitor, then dynamic and true gmin stepping, source stepping and the transient operating point all failed (149 s) | 0.2 ns run of the loop deck at tt (schematic) |
| 7. `.ic` on the devices' internal nodes | cannot be given in ngspice 45: it reads `.ic` lines in its third parser pass, and the OSDI devices make their internal nodes later, at set-up, so every such name is ignored with a warning | read in ngspice's parser, not run |
| 8. `uic` from the bias operating point with both supplies at vdd from the start, every node saved | at the first 2 ps step vsp, vspa and vspb rose by 0.683 to 0.694 V, the pump's vpg by 0.30 V and the skew's PMOS diode r by 0.27 V, while the NMOS references vsn, vsna and vsnb moved 3 mV or less. vsp was still 0.51 V high at 1 ns, and the NMOS references had fallen about 0.06 V because their PMOS copies of vsp were off | 1 ns run of the loop deck at tt, ring held by kick (schematic) |
| 9. As 8, with start clamps on vsp, vspa and vspb (two 4-fin transmission gates each to the node's operating-point level) open at 0.5 ns | the bias and skew outputs within 5 mV of the operating point from 0.6 ns, but the pump's replica node x fell 0.18 V low by 0.6 ns and was still 0.14 V low at 2 ns | 2 ns run at tt (schematic) |
| 10. As 9, adding clamps on the pump's vp, x, its Miller node cz and the replica amplifier's PMOS tail | x again 0.18 V low at 1 ns, once its clamp opened, because vpg and the amplifier's 0.1 uA nodes had been thrown too | 3 ns run at tt (schematic) |
| 11. Clamps, one 4-fin transmission gate each, on the three references and the whole replica loop (vp, vpg, cz, x and the amplifier's eight nodes) | every bias, skew and pump node within 20 mV of the operating point at 1 ns and 17 mV at 2 ns, the largest on the replica amplifier's 0.1 uA nodes, and the references within 14 mV and 6 mV | 3 ns run at tt (schematic) |
| 12. The whole deck with the clamps of 11, two gates on each reference, ring let go at 1.5 ns, vq released at 11.5 ns | bias and skew outputs as in the run from rest, and the steps +10.026 ps at tt and -0.400 ps at ss_hot, but the skew's divider vmid, thrown 10 mV at the first step, still sat 2.0 and 3.4 mV above the run from rest at release | design run of the deck at tt and ss_hot, to release plus 1 ns (schematic) |
| 13. As 12, with a clamp on vmid and the duty and monitor averages started at mid-rail | the start now in `deck`, with the figures below | design runs at tt, ss_hot and ff_cold (schematic) |

The bench reset switches stand in for the stages' own reset, which holds each stage's outputs differential while `ring_rst` is high. Once the stages have it, the bench drives `kick` or `en` through its own source and drops the switches on the ring nodes.

## Start from the operating point

The loop bench now starts the whole deck with `uic` from the operating point that `solve_bias` finds for the bias, skew, pump, receivers, injection and ring, with both supplies at vdd from the first step. Every node of the bias, skew and pump and the ring's preset are set by `.ic`, except the reset gate that follows `kick`. The first step still throws the charge of each PMOS gate onto its gate node, because the devices' internal source nodes start at zero and jump to vdd. The jump is the whole supply (0.69 V on vsp, vspa and vspb against their 0.38 V level), so it is charge initialisation and not a slow bias. Bench start clamps therefore hold the nodes that it throws and that recover slowly: the three PMOS references, the pump's replica loop and the skew's mid-rail divider. Each clamp is a kit transmission gate (4-fin NMOS and PMOS, two on each reference) from a level at the node's operating point, driven through two kit inverters from a bench source like the `kick` and hold drivers. The clamps open at 0.5 ns. Each level then follows its node, so the open gates pass no leakage, and nothing is measured before the ring's release. `kick` holds the ring until 1.5 ns, then vq is held 10 ns as before. The duty and monitor averages start at mid-rail, the average of a 50% wave, because they take 10 to 16 ns to settle from zero. The bench refuses a deck whose log says that ngspice ignored an initial level. `python3 benches/loop.py --from-rest` keeps the start from rest.

The comparison ran the closed deck of the CI run of commit ba2f521 at each corner (its range, band, trims, balance point and preset) to its release plus 1 ns, once from rest (which gave that CI run's figures again) and once with the new start. The figures are read over the 8 cycles before release with the bench's own `measure.lock` and `measure.quadrature_step`, and the references are means over the same cycles. Every run simulates the schematic.

| Corner, start | Ring let go, vq released | Period ratio | Drift | I-to-Q spacing off a quarter period | vsna, vspa, vsnb, vspb | skew vmid | Analysis time |
|---|---|---|---|---|---|---|---|
| tt, from rest | 22.78 ns, 32.78 ns | +608.3 ppm | 1.023 ps | +10.172 ps | 0.3168, 0.3566, 0.2923, 0.3875 V | 0.3505 V | 866 s for 33.8 ns |
| tt, operating point | 1.50 ns, 11.50 ns | +622.6 ppm | 1.056 ps | +10.061 ps | 0.3168, 0.3566, 0.2923, 0.3875 V | 0.3513 V | 343 s for 12.5 ns |
| ss_hot, from rest | 31.07 ns, 41.07 ns | +306.7 ppm | 0.736 ps | -0.478 ps | 0.2968, 0.3585, 0.3267, 0.3190 V | 0.3307 V | 1,070 s for 42.1 ns |
| ss_hot, operating point | 1.50 ns, 11.50 ns | +354.8 ppm | 0.557 ps | -0.313 ps | 0.2968, 0.3586, 0.3267, 0.3189 V | 0.3323 V | 327 s for 12.5 ns |
| ff_cold, from rest | 15.05 ns, 25.05 ns | +265.3 ppm | 0.636 ps | +6.650 ps | 0.3009, 0.4009, 0.2970, 0.4057 V | 0.3672 V | 643 s for 26.1 ns |
| ff_cold, operating point | 1.50 ns, 11.50 ns | +342.7 ppm | 0.560 ps | +6.512 ps | 0.3009, 0.4010, 0.2970, 0.4056 V | 0.3676 V | 364 s for 12.5 ns |

vsn, vsp, vinj, ibias, the range reference and the pump's vp and vpg agree within 0.5 mV at every corner, and the pump's replica node within 1.5 mV. The step moves by 0.11, 0.17 and 0.14 ps. In every run the ring's period is 265 to 623 ppm off twice the clock's over these cycles, with 0.5 to 1.1 ps of drift, so it is still being pulled at the preset, and where the 8 cycles fall in that slow beat moves the spacing by tenths of a ps. Two nodes differ because the start from rest has not settled them by its release: the skew's vmid (a 500k divider, still rising about 0.3 mV a ns at ss_hot) and the bias's vref (0.25, 0.22 and 0.29 V against its 0.35, 0.33 and 0.37 V level, a 25 ns time constant at tt), which only the sense path reads. In a 9 ns run at tt with the new start, clk_ref ran at 2.000 ns from its second edge, and clk_ring at 2.02 and 1.97 ns once the ring ran.

The closed decks of the same CI run were also run whole with the new start (release at 11.5 ns, then three time constants capped at 12 ns, the 64-cycle window and 32 cycles with vq held) and read with the bench's `closed_figures`. At tt they gave locked 1 (-9.9 ppm, 0.035 ps), quad_error 5.353 ps (5.368 ps held), duty 48.25 to 51.79%, phase order 1 and 0.3211 mW, against 5.367 ps (5.378 ps), 48.23 to 51.78% and 0.3213 mW in the CI run, in 1,477 s of analysis for 60.8 ns against 3,109 s for 82.1 ns. The transistor loop's fitted time constant came out 10.43 ns against 9.61 ns, so model_settle_error moved from 22.5 to 28.6%. vq fell 43 mV in the first ns after release against 36 mV from rest, and both runs ended at the pump's low end (0.048 V with this start and 0.054 V from rest, 38 ns after release), so the fit over that transient depends on the pump's state at release, which the two starts leave about 0.4 mV apart on the replica loop's vpg. At ss_hot they gave locked 1 (+7.5 ppm, 0.017 ps), quad_step 0.313 ps, quad_error 0.775 ps (0.762 ps held), duty 49.74 to 50.29%, phase order 1, 0.3070 mW and vq settled at 0.1323 V, against 0.478 ps, 0.771 ps (0.755 ps), 49.73 to 50.29%, 0.3071 mW and 0.1314 V in the CI run, in 1,772 s of analysis for 74.5 ns against 3,512 s for 104.1 ns. There the CI run gave no model_settle_error, because its 0.48 ps step was within 10% of its end one cycle after release, while the 0.31 ps step of this start gave a fitted 3.52 ns against the model's 26.8 ns, so 662.8%. A fit to a step of a few tenths of a ps means little either way. At ff_cold the ring left lock after release in both runs, with quad_step 6.51 ps against 6.65 ps, duty 41.63 to 58.47% against 41.22 to 58.00%, phase order 0 and 0.3338 mW in both, in 1,198 s of analysis for 43.8 ns against 2,138 s for 57.3 ns.

The open clamps stay on their nodes for the whole run, so their devices' capacitance loads the pump's replica loop. The pump's free-running block deck at tt (the model's block run of the CI run of commit ba2f521, 8 ns, schematic) was run with and without twelve 4-fin NMOS and PMOS pairs held off on the replica loop's nodes, their far ends following the node as in the deck: vq rose 132.56 mV over the 2.9 ns window with them and 130.28 mV without, so the pump's effective Cq is 1.7% smaller with the clamps in place.

The start saves 21.3 ns of simulated time at tt, 29.6 ns at ss_hot and 13.6 ns at ff_cold in each whole-deck run. In these runs that was 523, 743 and 279 s of analysis. At the CI run's own rates for the closed deck (37.9, 33.7 and 37.3 s of analysis a simulated ns) it is about 810, 1,000 and 510 s a whole-deck run.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
