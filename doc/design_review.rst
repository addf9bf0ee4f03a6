Design review
=============

The architecture was reviewed against the specification before any block was
designed. The reviewers had no part in the plan. They worked concrete cases
through it by hand (headroom, range, stability and start-up at the worst corner
with real loads, the logic's sequences, and the CPU time of the longest run),
recomputed its budgets and kept only the faults that a failing case could show.
Rows 1 to 12 come from that review, and the architecture carries their fixes.
Rows 13 to 18 come from a second review of the same plan and specification,
also made by reading and without simulation. Rows 19 to 28 come from the
review of the first closed loop, which reran the loop bench at tt and ran the
extreme bands at ss_hot and ff_cold, and from a reading of the revised plan.
Rows 29 to 34, 41, 42 and 44 to 46 come from the review of the corners work,
which read the ring, skew, bias and injection netlists, the loop bench's log at
each corner and the design-failure notes, and ran ring decks with ideal
per-stage starve references in place of the skew. Rows 35 to 40 and 43 of that
review concern the logic and the model, and their cases are in the logic and
model benches.
The logic and the model that follow the fixes are built, and the fixes to the
logic are written into Calibration.
Rows 47 to 63 come from the review of the repair work (the design review,
section "Review of the repair work"), which reran CI on a clean clone, reran
the tt loop bench with the trims found on the transistors, read the pump,
detector, skew, bias and stage netlists with the design-failure notes, ran
logic cases of its own around the model, read the revised plan, made a phasor
reading of the ring, and ran the whole deck with vq held at mid-rail at each
corner. Their runs simulate the schematic, except the logic cases, which run
on the model. Each of these rows says whether its fix is merged, built on a
branch that is not yet merged (which it names), or open.

Rows 64 to 70 come from the review of the two-run loop work (the design
review, section "Review of the two-run loop work"), which reran CI on a clean
clone, read the netlists, the pending list and the loop records, worked cases
by hand from the revised plan, and ran nine logic cases of its own at the three
corners' model parameters. The quadrature actuator then left the ring: a qdelay
cell after each stage drives that stage's two buffers, and the skew steers a
copy of the range current between the two cells.

Unless a row names a run, the figures in its failing case are hand estimates
from the reviews, not simulation results. A run marked pending belongs to a
part that is not built yet, and the entry names that part.

.. list-table::
   :header-rows: 1
   :widths: 3 33 12 32 20

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The bands spanned about 2.2:1 at every corner, so clocks of 6.5 and
       9.5 GHz found a band within 3% at tt and locked, and the fail flag for
       them changed from corner to corner. At ss_hot an 8.45 GHz clock sat
       about 4% from both neighbours and was flagged, though one of them
       locks.
     - Blocks out_of_range_flag and part of the lock range.
     - Band steps of equal ratio (about 5.4%), so the nearest band is at most
       2.7% away. The fail threshold of 3.6% lies between that and the 4.5%
       lock half-range, and the flag means that no band locks. It is tested
       at 3.6 and 17.6 GHz, outside the tuning span at every corner, and the
       datasheet states that a clock between the range and the span can lock.
     - Pending: model bench (clocks at 3.6 and 17.6 GHz, cold start midway
       between bands), ring bench (band_overlap_pct) and logic bench.
   * - 2
     - An injection device in parallel with each tail added 12 to 16% to the
       mean stage current when injection started. The ring then ran 6 to 8%
       faster, beyond its lock range, and the band found with injection off
       did not lock.
     - Blocks cold start on silicon.
     - Injection through a current-steering pair with its own tail, so the
       mean stage current does not move. The count is checked with injection
       on, and a failed check steps one band and retries once. The built pair
       still shifted the ring by about 10% when parked, because both gates
       high join the two tails, so the band search now counts with injection
       on.
     - loop bench at tt, ss_hot and ff_cold (the band found with injection
       on must lock, one retry allowed). Pending: ring bench
       (injection_shift_pct), logic bench retry case.
   * - 3
     - I alone drove the /8 divider and mon_xor, and Q also drove mon_xor, so
       I and Q ran about 2 ps and 1 ps late against Ib and Qb. The loop nulled
       the sum of the centre spacings and left Qb to I about 1.5 ps long.
     - Blocks quad_error.
     - Each phase drives the same loads: its sampler, a qdet input, a mon_xor
       input and a divider input, with dummy dividers on Q, Ib and Qb.
     - loop bench (quad_error_ps at tt, ss_hot and ff_cold, and at tt with
       the wire loads doubled).
   * - 4
     - The four phases were trimmed in parallel with the comparator swapped
       on alternate decisions, so I was never swapped and Q always was. I
       settled at vref less the offset and Q at vref plus it, 2.9% of duty
       apart, or 3.6 ps of rising-edge error.
     - Blocks duty and quad_error on silicon.
     - Each decision made twice, with chop low and high, the step following
       the sum. The sum leaves a dead zone as wide as the offset, and row 13
       replaces it.
     - Pending: logic bench case with a comparator offset, mismatch bench.
   * - 5
     - One rdac step of the XOR average is 1/2048 of the period and was read
       as 1/1024, so the monitor reported twice the error. mon_xor also
       measured the centre spacing that qdet nulls, so it read zero with I at
       50.8% and Q at 49.2%, which is 2 ps of rising-edge error.
     - Blocks monitor_quad.
     - Quadrature read in steps of 1/2048 of the period. mon_xor selects each
       adjacent pair in turn, and the logic subtracts half the two phases'
       duty difference to give the rising-edge spacing. The reset limit first
       set to 11 is raised in row 14.
     - Pending: monitor bench cases with unequal duty trims and unequal
       output load.
   * - 6
     - With Cq preset and the loop running from the start, the 10 ps offset
       fell below 9 ps within three cycles while the ring was still pulling
       in. quad_step read about 1 ps, and the settling fit started inside
       start-up.
     - Blocks quad_step and model_agreement.
     - qpump has hold and rst. The run holds Cq 10 ps off quadrature for
       20 ns while the ring locks, takes the step over the 8 cycles before
       release and fits from release.
     - loop bench (quad_step_ps). Pending: model bench
       (model_settle_error_pct).
   * - 7
     - Nothing held the ring inside its lock range after calibration. At
       0.12%/K a band chosen 0.5% inside its lock edge lost lock after 4 K of
       warming, and the sequencer had no retry.
     - Degrades lock margin. No row covers drift.
     - Equal band steps and the count check with injection on (row 2). The
       bias holds each band within ±2% from -40 to 125 °C, and loss of lock
       restarts calibration. Frequency tracking on the common-mode starve is
       the first addition beyond the specification. Row 15 shows that ±2%
       does not hold lock over the whole temperature range.
     - Pending: crossing runs, model drift case (8% after lock must drop
       lock and relock).
   * - 8
     - The mismatch bench had no duty trim. A trip-point offset in a buffer
       moves its two edges apart, which the XOR does not see, for 2.4 ps sigma
       on the rising-edge spacing and a worst of 10 seeds near 4 to 5 ps. The
       row takes the worst of 40 draws (about 2.4 sigma), so the budget's
       0.77 ps sigma would fail about a quarter of the time.
     - Blocks quad_error_mismatch.
     - Each seed gets its own duty codes from the duty loop's algorithm on
       that seed's measured offsets. Pump and buffer inputs are built of
       repeated instances, and the budget aims at 0.65 ps sigma.
     - Pending: mismatch bench (quad_error_ps).
   * - 9
     - A ring just outside its lock limit slips 0.41 count a window, so a ±1
       check on each window never trips. With the logic and the SPI port both
       on clk_ref, a forwarded clock that stopped froze both with lock high.
     - Breaks loss-of-lock detection.
     - The logic runs on clk_ring and counts clk_ref in Gray code. The lock
       detector accumulates the count difference and drops lock at ±2 or when
       clk_ref stops. The register block runs on SCLK.
     - Pending: logic bench cases (slow beat, stopped clock), model
       assertions.
   * - 10
     - At the estimated 25 ms of CPU per instance-ns, the ring bench's edge
       bisection needed about 4.75 h a corner, the monitor bench 80 min and
       the mismatch bench 143 min, about 28 CPU-hours in all.
     - Blocks every row (CI past 120 min).
     - Benches are budgeted in instance-ns and re-budgeted from the first
       measured run. The ring bench uses Adler's relation at one detuning and
       go/no-go runs with the first buffer stage as load, the mismatch bench
       finds each seed's balance point, and full sweeps are make targets.
     - CI time of each run. The loop bench logs the instance-ns of its
       closed-loop run.
   * - 11
     - Five search steps on 4-bit trims left up to ±0.6 ps of high-time error
       on each phase, which the XOR turns into 0.6 ps of rising-edge error,
       and the quadrature budget then summed to the whole 1.5 ps.
     - Degrades quad_error to no margin.
     - 5-bit rise and fall trims with steps of at most 0.6 ps, one edge moved
       per duty-code step.
     - loop bench (quad_error_ps, duty_min_pct and duty_max_pct at tt, ss_hot
       and ff_cold).
   * - 12
     - cmp_clk is locked to the outputs, so the comparator sampled each RC
       average at the same point of its ripple. At ff_cold that was ±0.54% of
       duty, leaving 0.11% for offset and kickback.
     - Degrades monitor_duty and the duty margin.
     - Two RC sections of about 5 ns in duty_det and in mon_xor.
     - loop bench (duty rows). Pending: monitor bench (duty_error_pct).
   * - 13
     - Summing a chop-low and a chop-high decision gives zero whenever the
       error is smaller than the comparator offset. With 15 mV of offset, an
       average 10 mV above mid-rail reads high with chop low and low with
       chop high. Any error within ±15 mV (±2.1% of duty at 0.7 V) goes
       unseen, and the search can stop at the edge of that zone, near 52%, in
       the duty trim and in the monitor alike. No bench runs either with a
       comparator offset.
     - Blocks duty_low, duty_high and monitor_duty on a part with comparator
       offset.
     - One complete successive approximation in each chop state, and the
       mean of the two codes, for the duty trim and for each monitor reading
       (Calibration, Duty correction and Monitor).
     - Pending: logic bench and monitor bench cases with a comparator offset
       of each sign.
   * - 14
     - At 8.8 GHz a quadrature step is 227 ps / 2048 = 0.111 ps, so the reset
       LIMIT_QUAD of 11 is 1.22 ps. A part at 1.6 ps after trim, the worst
       mismatch figure of the budget and inside the 2 ps row, reads 14 and
       never locks, and the budgeted 1.2 ps with 1.16 ps of monitor error can
       read 2.36 ps. LIMIT_DUTY of 15 fails the same way against 1.5% of
       allowed duty error plus 1% of monitor error.
     - Blocks lock on parts that meet the specification.
     - Reset limits equal to the allowed error plus the allowed monitor
       error, LIMIT_QUAD 32 (3.5 ps at 8.8 GHz) and LIMIT_DUTY 26 (2.5%)
       (Calibration, Monitor limits).
     - Pending: model bench cold start with 2 ps of residual quadrature
       error, logic bench reset values.
   * - 15
     - The band is chosen at -40 °C with the clock midway between two bands,
       2.7% from the chosen one. The bias allows each band ±2% over
       temperature, so warming to 125 °C can move the ring 4% further off,
       6.7% in all against a lock half-range of 4.5%. Lock drops on a live
       link, and the samplers have no locked clock for the 2.2 us that
       recalibration takes.
     - Degrades a live link. No row covers drift.
     - None in this version, because no row of the specification asks for
       lock to hold through a temperature change and the plan leaves drift to
       the frequency-tracking loop. Loss of lock is detected and calibration
       reruns, and the datasheet must state that a temperature change after
       calibration can force a relock. A lock range of ±7.5% would remove the
       relock but needs about 1.7 times the injection strength, and is left
       to the ring and injection design to weigh.
     - Pending: ring bench case that picks the band at one temperature
       extreme and checks lock at the other, model drift case.
   * - 16
     - When injection starts, the ring moves as much as 62 ps (half an input
       period at 8 GHz) to its lock phase. If a clk_ref edge crosses the
       clk_ring sampling edge during the move, or rests within jitter of it,
       the 128-cycle count reads 127 or 129 though the ring is locked. The
       search then steps to a band that can be 5.9% away, the retry fails,
       and band fail rises for a valid clock in roughly 1 to 2% of starts.
     - Blocks cold start for a valid clock in 1 to 2% of starts.
     - The phase settles for 32 cycles, then the count difference is
       accumulated over 256 cycles and rejected only at ±2, the same rule as
       loss of lock (Calibration, Injection check).
     - Pending: logic bench case that sweeps the starting phase of the
       forwarded clock.
   * - 17
     - At power-up the starve bias rises from zero, and the unstarved
       cross-coupled latches can resolve before the starved inverters have
       any drive. One stage must then overpower its latch statically. No run
       in the plan starts the ring from rest, so all rows can pass with a
       ring that never starts.
     - Can block every row.
     - The ring bench ramps the bias from zero with the ring nodes in each
       latched state and at common mode, at every corner and both skew
       extremes, and requires oscillation before any other ring figure
       counts. Run at tt with design/ring_start.sp, the first stage
       started from both latched states and from both common-mode states
       (with a 1 mV imbalance) at vq of 0.15 V and 0.55 V, once the latch
       NMOS was moved from the tail to vss. The both-rail stage has its
       latch at the head and tail, and the ring bench's start from rest
       ends common-mode in all 8 cases at every corner (ring bench, CI run
       of commit 507fe45, schematic; design failure "Ring that does not
       start from rest"), which is open.
     - ring bench (start_* figures at every corner), pending.
   * - 18
     - Locked with MON_QUAD_IQ at 8 and LIMIT_QUAD at 11, clear monitor
       enable and write 5 to LIMIT_QUAD. The stored reading is now out of
       limit, but lock falls only when an out-of-limit reading is stored, so
       lock stays high and the invariant that lock is never high while the
       monitor reads out of limit fails.
     - Breaks an invariant of the specification.
     - Each stored reading is compared with the active limits on every
       clk_ring cycle, with the monitor enabled or not, and lock is gated
       with the result (Calibration, Lock and loss of lock).
     - Pending: logic bench case that lowers each limit after lock with the
       monitor on and off, model assertion on lock against the monitor.
   * - 19
     - Band 0 at ss_hot ran at 3.66 GHz and band 15 at ff_cold at 5.51 GHz
       (whole deck, schematic, injection on). The ring's frequency spread
       about 3.3:1 over the corners because the starve current came from a
       resistor and the band capacitors move 20% with the corner, while the
       16 bands spanned 2.2:1, so no band reached an 8 GHz clock at either
       corner.
     - Blocks lock_every_corner, lock_range_low and lock_range_high.
     - A 3-bit starve range code drives a thermometer current DAC in bias,
       searched before the band at band 8 from the slowest state (range 0,
       band 15). The design runs of design/ring_span.sp (schematic,
       injection on) put range 7 band 0 at ss_hot at 6.17 GHz and range 0
       band 15 at ff_cold at 2.11 GHz, against 4.4 and 3.6 GHz.
     - ring bench (tuning span, lock_low_ghz and lock_high_ghz at every
       corner), model bench cold starts, loop bench at ss_hot and ff_cold.
   * - 20
     - The 10 ps preset asked for vq = 0.62 V at 39 ps/V, and the ring left
       lock beyond about 0.27 V off mid-rail, so the preset was clipped and
       quad_step read 1.6 to 7.2 ps. Stage delay is convex in current, so a
       plain differential skew slows the ring by y²/2 to y² for a
       fractional skew y.
     - Blocks quad_step, and lock at every corner once a preset or a real
       error needs the reach.
     - The skew acts on both rails of each stage and adds a common-mode
       current that grows with the square of the steered difference, so the
       ring's mean delay holds (design failure "Skew compensation tuned against the ring").
       With one compensation pair the ring stays within 1.7% of its
       frequency at the pump's ends at the ranges that hold 7.2 to 8.8 GHz
       at tt and ss_hot (ring.free_running design runs, schematic), but the
       locked reach is under 0.5 ps at ss_hot, while at ff_cold the
       pulse-centre gain is -72.7 ps/V against -6.6 ps/V at ss_hot and the
       duty loop fails (ring and model benches, CI run of commit 507fe45,
       schematic). The reach and the gain spread are open (design
       failures "Skew compensation tuned against the ring" and
       "Closed-loop preset beyond the pump's range").
     - ring bench (skew reach and its frequency shift), loop bench
       quad_step_ps with the full 10 ps preset at every corner.
   * - 21
     - With 2 uA of pump current, 20 fF of Cq, 39 ps/V of skew gain and 0.8%
       of XOR duty a picosecond, the quadrature loop's time constant was
       about 16 ns. The 56.5 ns closed-loop run still held 13% of its step in
       its last 64 cycles, so I drifted 1.58 ps against ck and lock read 0.
     - Blocks lock_typical.
     - Cq and its dummy are 5 fF, which gave a time constant of 3.96 ns in
       a design run of the closed-loop deck at tt and 2.84 ns in the CI
       sign-off run of the loop bench at tt (both schematic).
       The hold is 10 ns, and the duty codes are found with the loop settled
       (design failures "Quadrature loop too slow for the closed-loop run"
       and "Duty codes found with vq held at mid-rail").
     - loop bench at tt (locked, quad_error_ps and the settling time constant
       in its log). Pending: model_agreement, with the model.

   * - 22
     - The loop bench took about one hour of CPU a corner in CI (20 ms per
       element-ns with six runs sharing the machine), and CI took 50
       minutes.
     - Blocks the 30-minute corner budget and the 60-minute CI.
     - The loop bench takes its preset codes from the model's calibration
       at the corner, whose parameters come from block runs at that corner,
       and no longer runs whole-deck band and preparation runs. Each
       corner's run is sized from the model's time constant there.
     - CI wall time and each run's analysis time, recorded in the README.
   * - 23
     - With the range code, the first range trial at ff_cold runs the ring
       near 8 GHz, so clk_ring runs near 1 GHz, faster than the 1000 ps the
       logic was to be constrained at.
     - Breaks the logic's timing during calibration.
     - Both logic clocks are constrained at 800 ps.
     - Pending: the flow rows at slow and fast.
   * - 24
     - With the range code the tuning span at one corner reaches about 3.7
       to 17.5 GHz of forwarded clock, so the planned out-of-range clocks at
       3.6 and 17.6 GHz lock at some corner and band fail stays low.
     - Blocks out_of_range_flag.
     - The flag is tested with clocks 10% beyond each end of that corner's
       measured span. 3.6 and 17.6 GHz are printed with the state they end
       in.
     - model bench (out_of_range_flagged at every corner).
   * - 25
     - The range DAC moved the stage current 2.2:1 but the injection tail
       kept its fixed reference, so the injection-to-stage ratio fell with
       the range code, and at ss_hot range 7 a clock 2.7% from its band did
       not lock.
     - Blocks band_overlap and lock_range_high at ss_hot.
     - inject mirrors vinj from the range DAC. The injection-to-head ratio
       is 0.32 to 0.36 at range codes 0 and 7 at every corner (replica
       runs, schematic), and lock held at ±4.5% of the centre at range 0
       band 0 and range 7 band 15 at every corner (14 ns go/no-go runs of
       design/ring_span.sp, schematic).
     - ring bench (lock range at range codes 0 and 7, every corner).
   * - 26
     - A DAC on the NMOS tail alone moves only the falling edges, so a 2.2:1
       current span gives 1.38:1 of frequency.
     - Blocks lock_range_high at ss_hot and lock_range_low at ff_cold.
     - Both rails are starved from the same DAC, which gives 2.24:1 (ss_hot)
       to 2.62:1 (ff_cold) of frequency over the eight range codes at band 0
       (design/ring_span.sp, schematic).
     - ring bench (tuning span at every corner).
   * - 27
     - At 7.2 GHz a clk_ring cycle is 2.22 ns, and with one band retry the
       cold start took 3.31 us.
     - Blocks cold_start when a retry is needed.
     - Lock windows come from the check's last agreeing cycles, the monitor
       pass starts when the duty trim ends, and the range and band windows
       are 16 and 32 cycles (Calibration, Cold start).
     - model bench, a 7.2 GHz cold start that forces one retry.
   * - 28
     - In the locked runs at tt, 30 mV of skew moved I's duty from 51.1% to
       52.1% and Q's from 50.5% to 49.5%, because only the NMOS tail was
       starved and the skew moved one edge.
     - Degrades duty_low, duty_high and quad_error.
     - Both rails are starved. The skew still moves duty by about 0.3% per
       ps of I-to-Q spacing in design runs (design failure
       "Skew compensation tuned against the ring"), which is open.
     - loop bench (duty rows with the 10 ps preset), ring bench (duty
       against skew, in its log).

   * - 29
     - A stage starved at both rails, with its latch at the head and tail,
       has a stable common-mode state. All 8 start cases ended in it at
       every corner, the ring fell into it at ff_cold with vq 0.2 V off
       mid-rail, and the tt closed-loop run stopped in it with I and Ib
       high.
     - Blocks every loop row and the start at power-up.
     - Each stage has ``rst``, which holds outp high and outn low through
       6-fin rail switches (4 fins turned over at ss_hot range 7).
       ``ring_rst`` from bias rises with en and falls after an RC delay
       into a Schmitt trigger, 49.7 ns at tt, 70.8 ns at ss_hot and
       32.0 ns at ff_cold (design/bias_reset.sp, schematic), and is high
       while ``kick`` is high. It stays low while en is low, because
       holding the unpowered stages alike drew 109 to 210 uA through stage
       A's latch and inverter (design/ring_off.sp, schematic). Disabled,
       the stages draw 0.11 to 0.73 uA.
     - ring bench start case at every corner, now at the state picked for
       8 GHz so that its lock is judged; ``make ring-start`` (all 8 cases
       oscillated at tt after ``ring_rst`` fell at the reset state, range 0
       band 15, which runs near 2.7 GHz of forwarded clock and cannot lock).
       At ff_cold the worst case at range 2 band 5 oscillates but runs 15%
       slow with vq at the pump's low end, beyond lock, and range 1 band 0
       still falls into the common-mode state from it (ring bench and
       ``benches/ring_start.py`` design runs, schematic). Design failures
       "Ring that does not start from rest" and "Ring let go before the
       skew's outputs had settled".
   * - 30
     - The skew's locked pulse-centre gain spanned -6.6 ps/V (ss_hot, range
       6) to -72.7 ps/V (ff_cold, range 2), its reach was +6.5/-5.2 ps at
       tt and under 0.5 ps at ss_hot, and at ff_cold it moved duty by
       about 100% per volt, so every ff_cold cold start ended in duty fail.
     - Blocks quad_step, cold_start at ff_cold and the loop rows at ss_hot
       and ff_cold.
     - The model's skew now follows vq through its measured response, which
       removed a model fault that gave each stage one corner of the pump's
       ripple. Four of the five ff_cold cold starts then lock. A range DAC
       topped at two thirds of the old current and a stronger steering were
       tried and not kept (design failure "Skew reach in the locked ring").
       The 10 ps rising-edge preset in lock and the 3 to 12 ns time
       constant are open.
     - model bench cold starts at ff_cold; ring bench (reach and gain at
       the 8 GHz state). Pending: cold_start at ff_cold, quad_step.
   * - 31
     - Under the uic start of the whole deck vq left its preset by 70 to
       90 mV at the first step and reached 0.67 V during the hold, although
       the pump was holding.
     - Blocks every loop row.
     - vq is a port of the top netlist, tied to its level through a bench
       transmission gate of kit devices until release. The kick came from
       the devices' internal nodes, which uic starts at zero and ``.ic``
       cannot reach, and the same kick drove the skew's PMOS outputs 0.7 V
       high and stopped the ring. The deck therefore starts from rest with
       ramped supplies, the ring held through ``kick`` until the
       references settle.
     - loop bench at every corner (design failure "Closed-loop deck that
       stalled at its start").
   * - 32
     - With a skew too short for the 10 ps preset, the loop bench stopped
       with no figure, so power, duty, phase order and lock went
       unmeasured too.
     - Hides every loop row.
     - The preset is the largest step up to 10 ps that the skew holds
       locked. quad_step_ps is measured over the 8 cycles before release,
       only from a ring locked there, and every other figure is printed or
       named in the log with its reason.
     - loop bench at every corner.
   * - 33
     - The pending row on vq ripple quoted 2.4 ps by arithmetic, but the
       ripple runs at the ring's own second harmonic.
     - None if so, 2.4 ps of quadrature if not.
     - After the 64-cycle window the pump is held and vq tied to its own
       2 ns average for 32 cycles, and quad_error_held_ps and
       ripple_quad_shift_ps are printed beside quad_error_ps. A design run
       at ss_hot gave 0.029 ps; at tt vq was still moving in the window.
     - loop bench (printed).
   * - 34
     - CI took 71 minutes with the ring bench at 33 to 34 minutes a corner,
       before the mismatch, monitor, noise and flow benches are added.
     - Blocks CI once the rest is built.
     - The ring bench runs one start case, only the states the searches
       visit and Adler's relation at one detuning, and the model bench
       measures its lock and skew figures at the 8 GHz state only. The
       full start set is ``make ring-start``.
     - CI wall time and each bench's time, recorded in the README.
   * - 35
     - At two clocks between the bench's clocks, the model's cold start at
       tt needed a band retry both times (lock at 2.73 and 2.45 us).
     - Eats the 3 us margin.
     - The plan's band-search windows (row 39). The logic bench's cold
       starts between band centres (between_1 to between_4, 7.50 to
       8.65 GHz) lock in 2.150 to 2.497 us with no retry (design run on the
       model with the tt parameters in tests/cases).
     - logic bench between cases.
   * - 36
     - Every driver of ``lock`` ran on clk_ring, so a ring that stopped
       after lock left lock high and STATUS stale.
     - Breaks the invariant on lock, and nothing restarts the ring.
     - A watchdog on clk_ref gates lock, raises ``kick`` and sets the sticky
       ring-stopped bit. In ring_stop_relock lock falls with the kick 132 ns
       after the stop and returns 2.623 us after it, STATUS 0x83 (model).
     - logic bench ring_stop_relock; design failure "Lock held by a
       stopped ring".
   * - 37
     - A forwarded-clock gap during the search ended in band fail, which
       had no exit.
     - A valid link never locks after a glitch.
     - A gap during the search, step or check returns the sequencer to its
       start without band fail. The gap cases lock 2.352 and 2.350 us after
       the clock returns (model).
     - logic bench gap_band_search and gap_injection_check.
   * - 38
     - An enable written after lock dropped lock silently, and force trim
       written during the duty search's decision stalled the monitor.
     - Lock lost silently, or never reached.
     - An enable change restarts calibration and sets loss of lock, and
       each comparator result goes only to the block that asked. Lock falls
       7 to 8 ns after each write and returns within 1.60 us, and
       force_trim_decision locks 2.541 us after the restart (model).
     - logic bench enable_duty, enable_force_trim, enable_monitor and
       force_trim_decision.
   * - 39
     - The band search counts over 16 and 32 cycles, scales the neighbour's
       error by 4 and breaks ties towards the farther band.
     - Wrong band, then a retry.
     - Range trials of 32 cycles, band trials of 64 from the MSB with the
       last over 128, the other neighbour over 128, one fail threshold of 4
       counts in 128, and equal counts to the faster band, which is within
       one count of as near. To keep the cold start within 3 us, the two
       chop searches of a phase share their trials until they part, the
       phases search on their own, duty_det's sections are 5 ns, and the
       monitor hides its pair settling behind the duty readings (design
       failure "Band search windows against the cold-start time"). In
       design runs on the model with the tt parameters in tests/cases,
       cold_7g2 locks at 2.609 us and retry_7g2 at 2.835 us; the model
       bench at tt (design run, schematic block and ring runs) gave
       cold_start_us = 2.758.
     - logic bench cold, retry and between cases; model bench cold_start.
   * - 40
     - Five checks could not fail: the fixed phase order of the model, the
       restated lock-against-limit assertion, the uncompared STATUS, the
       reset test before release only, and the slow beat's glide check.
     - The invariants were not tested.
     - The model ring is two coupled Adler stages with the skew acting as a
       stage detune, so a detune of 1.5 breaks the phase order (187
       failures in 20 ns). The model and logic benches read the monitor
       through the register port against their own copy of the limits, and
       a copy of the logic whose lock ignores the monitor gives 1 failure.
       STATUS is compared, the reset test also checks after release with the
       clocks running, and the slow beat reads its own count difference of
       2 at the fall of lock.
     - model bench assertion_failures, tests.test_model, logic bench
       registers and slow_beat, reset test; design failure "Model checks
       that could not fail".
   * - 41
     - Presetting the 10 ps in the trims would end the run where the ring
       is skewed about 10 ps with no re-trim.
     - Would fail duty and quadrature in every run.
     - The preset stays on vq, and release returns the ring towards the vq
       where the trims were found.
     - loop bench duty rows.
   * - 42
     - The skew's reach and gain were stated on I-to-Q spacing, but the
       rising-edge and pulse-centre gains have opposite signs at tt.
     - The requirement could be met on one and missed on the other.
     - Reach is stated on rising edges and the gain on pulse centres. The
       ring bench prints the rising-edge gain and reach at the 8 GHz state
       and the loop bench the centre response it sees. Printing both at
       every picked state cost 280,000 to 370,000 instance-ns a corner and
       is not in the committed bench.
     - ring bench; design failure "Skew reach in the locked ring".
   * - 43
     - A stopped ring left the pump in neither hold nor reset, every kick
       released the ring with vq at a pump end, nothing counted kicks, and
       the watchdog would kick while ``en`` was low.
     - A restart that fails again, forever.
     - ``qrst`` is high in reset and during a kick, the watchdog is held in
       reset while ``en`` is low, and a second stall before lock raises ring
       fail and stops calibration. ring_stop_twice ends with STATUS 0x82 and
       no second kick (model).
     - logic bench ring_stop_twice.
   * - 44
     - A run of five time constants starts the window one time constant
       after release, with 37% of the step left.
     - Blocks lock at tt and the budget at ss_hot.
     - The run is the hold, three time constants and the 64-cycle window,
       with the constant capped at the plan's 12 ns. The two-run form is
       not built.
     - loop bench, time constant and cost in the log.
   * - 45
     - The ring bench's 25,000 instance-ns could not hold one start case,
       and it measured 262,803.
     - The CI budget would not close.
     - The bench counts its own instance-ns by kind of run. It measured
       207,063 at tt and 191,717 at ss_hot (design runs, schematic),
       against about 120,000, so the budget stays open.
     - ring bench count, CI wall time.
   * - 46
     - With ideal per-stage starve references the locked pulse-centre
       spacing of I and Q moved at most 2.27, 1.87 and 2.22 ps at tt,
       ss_hot and ff_cold, while the rising edges moved 6 to 8 ps with the
       duty.
     - The loop can null only about 2 ps of centre error at the outputs.
     - The skew is specified by the rows. The runs of this revision show the
       same stiffness: at tt the loop bench saw about 1.8 ps of centre reach
       over the whole pump range. The rising-edge offset comes from the
       cut stage's common-mode shift, which also loses lock (design failure
       "Skew reach in the locked ring"). The mismatch bench is not built.
     - ring and loop benches. Pending: quad_step, skew-reach.

   * - 47
     - In the CI run of commit 3728823 the loop bench at tt took its trims
       from the model's calibration. The transistor duty was then 48.23 to
       51.78%, vq ran to the pump's low end (0.06 V) and the rising edges
       sat 5.37 ps off quadrature. The review's rerun with ``make
       loop-duty`` found trims on the transistors at that point (I 14/19,
       Q 27/5). With them vq settled at 0.392 V, the duty was I 53.77% and
       Q 47.28%, and the ring was out of lock with 8.51 ps of quadrature
       (schematic).
     - Fails quad_error, duty_low and duty_high at tt, and trims found on
       the transistors alone do not mend it.
     - The pump's null is made independent of the outputs' overlap (row
       51). The loop bench finds the trims on the transistors at its own
       state, again at each new balance until no code moves by more than
       one, and prints vq's settled level. The pump is redesigned and on the main
       line since commit 45e9661 (row 51), and the trims rounds are built into the
       loop bench's two-run form (``make loop-two-run``). In its design run
       at tt (schematic, earlier pump) the codes had not converged after three rounds and vq
       walked to 0.142 V (design failure "Trims that chase the loop's
       balance"). The rounds have not been run with the new pump, and
       sign-off still takes the trims from the model. With the new pump
       ``make loop-duty`` at tt found I 24/8 and Q 22/11 with vq at
       0.3677 V, and with them the loop settled vq at 0.336 V with duty
       48.90 to 51.08% and 2.56 ps of quadrature, but drifted 2.39 ps over
       the window (design run at commit d892aef, schematic; design failure
       "Loop with up and dn exchanged at the pump"). Open.
     - loop bench at every corner. Pending: quad_error, duty_low,
       duty_high, loop-trims-transistor-duty.
   * - 48
     - In the CI run of commit 3728823 the loop bench took 66 to 77
       minutes a corner, 14 to 32 of them repeating the model's whole
       calibration for one range and band, and ``signoff run`` took 90 to
       92 minutes before the mismatch, monitor, noise and flow benches
       exist.
     - Blocks the rest of the specification in CI.
     - The two-run form at every corner, with the loop bench's own short
       runs for the state and the trims and no repeat of the model's
       calibration, held to 30 minutes a corner, and ``signoff run`` held
       to 60 minutes with today's benches. The two-run form is built and
       run by ``make loop-two-run``, outside sign-off. Its design run at tt took 87 min
       50 s of wall time and 592,723 instance-ns on the shared machine
       (design failure "Two-run loop bench over its 30 minutes"). In the CI run of commit 3527f23 the spec check alone took 4,817 s.
       With the exchanged pump its design runs took 1,834, 1,936 and
       1,759 s at tt, ss_hot and ff_cold (commit 2a8c0b6, schematic), and
       its settling run does not yet describe the exchanged loop, so
       sign-off keeps the closed run, which took 964 to 1,271 s a corner
       in the CI run of commit a614321, where ``signoff run`` took about
       42 minutes. Open for the two-run form.
     - CI wall time and each bench's logged time and instance-ns. Pending:
       loop-two-run-form.
   * - 49
     - The README gave the figures of seven CI runs in one paragraph.
     - A reader quotes a superseded figure.
     - The README gives the latest CI run only, with what its record
       holds, and the older runs are one table in the document "CI runs".
       Done.
     - reading.
   * - 50
     - At the XOR pair's null the rising edges of I and Q sit T/2 apart
       per unit of duty difference, 1.25 ps per % at 4 GHz. The detector's
       duty excess, the overlap of the complementary outputs and the pump's
       mismatch move the centre null by tenths of a ps, while the skew's
       centre reach over the pump's whole range is about 1.8 ps. Such
       shifts take vq from one pump end to the other, where the skew's
       duty effect sets the rising edges.
     - The settled point, and with it quad_error, depends on offsets the
       loop cannot see.
     - Trims on the transistors (row 47), vq printed beside the loop
       figures, a detector whose up and dn hold 50% duty at quadrature at
       every corner, and the skew's redesign (row 53). On the main line since
       commit 45e9661, the detector's gates pull up through two-high stacks on
       both networks, and up's duty at exact quadrature is 50.19, 49.74
       and 50.21% at tt, ss_hot and ff_cold (design runs of
       design/qdet_duty.sp cut to the zero-skew case, schematic; design
       failure "Detector duty that held 50% at tt only"). The trims and
       the printed vq are in the two-run form, outside sign-off. The skew's
       redesign is open.
     - qdet duty deck at each corner, loop bench. Pending: mismatch bench.
   * - 51
     - The pump's steering pairs compared up with dn, so while both were
       high one source was starved, and the null moved by a quarter of the
       time both were high or both low, which the overlap of I with Ib and
       Q with Qb sets. The 3.2 fF of Cq was smaller than the gate
       capacitance on vq, which changes with vq.
     - The null moves with every duty change, and the time constant with
       vq.
     - The pump's null is equal up and dn duty whatever the overlap, and
       Cq sets the loop's capacitance. On the main line since
       commit 45e9661, a fixed source feeds vq and two steered sinks drain it, with 40 fF on
       the sinks' gate line. From 0 to 10% overlap the null moves by at
       most 0.02% of duty at every corner, against up to 1.76% at ff_cold
       before, and the null at zero overlap is -0.48 to +0.24% of duty
       (design runs of design/qpump_overlap.sp, schematic; design failure
       "Pump null that moved with the overlap of up and dn"). Cq is 20 fF,
       10 to 30 times the gate load on vq over the corners
       (design/qpump_vqload.sp on branch qpump-null-loop, schematic). On branch
       qpump-null-loop, the same pump merged onto the main line and not merged
       back, the loop bench at tt (design run, schematic) kept lock, but
       vq ran to 0.61 V, above the pump's range, with quad_error 9.67 ps
       and duty 46.14 to 53.08%, against 5.37 ps and 48.23 to 51.78% with
       the earlier pump. With the pump frozen and vq tied, Q's pulse
       centre moved later as vq rose, about +9 ps/V, while the model's
       ring fit has it moving earlier, so on transistors at tt the loop is
       positive feedback (design failure on branch qpump-null-loop "Closed loop
       that ran vq to the pump's high end"; pending: loop-sign). The loop
       bench at ss_hot on the same branch (design run, schematic) gave
       quad_error 1.88 ps against the 0.77 ps met with the earlier pump.
       With up and dn exchanged at
       the pump the loop settles inside the pump's range at tt and ss_hot
       (quad_error 2.69 and 0.715 ps) and runs to the high end at ff_cold,
       where the outputs' centre gain has the other sign (-16.9 ps/V).
       That pump and wiring are on the main line since commit 45e9661
       (design runs of the loop bench at commit d892aef, schematic; design
       failure "Loop with up and dn exchanged at the pump"). Open for the
       sign at ff_cold.
     - pump overlap deck at 0, 5 and 10% overlap at each corner, vq load
       deck.
   * - 52
     - At ff_cold the loop preset vq from the skew curve of the ring
       bench's 8 GHz state (range 2 band 5) while the loop ran at the
       model's state (range 2 band 4).
     - The preset and its locked span belonged to another state.
     - The loop bench picks its state by the band search's rule from its
       own parked ring runs and fits the locked ring against vq at that
       state for the preset. Built into the two-run form (``make
       loop-two-run``), outside sign-off, and run at every corner (design runs at commit
       2a8c0b6, schematic). The committed bench still
       takes the preset from the ring bench's curve at its 8 GHz state.
     - loop bench log.
   * - 53
     - The skew scales each stage's head and tail by the same fraction
       while the injection's mean current into the tail stays fixed, so
       the stage's common mode walks until a starve device reaches its
       knee. Duty moves about ±0.6% at ss_hot and over ±10% at ff_cold,
       where lock is lost 30 mV from balance. Each per-stage reference is
       a single 4-fin device near threshold, so 15 mV of sigma mismatches
       the two stages by about 30% of current.
     - Explains the two decades of skew gain over the corners and the loss
       of lock at ff_cold. The reference mismatch threatens the mismatch
       row.
     - A redesign once the rest of the specification stands, with equal
       head and tail current changes, an effect bounded at either pump end
       at every corner, and per-stage references of repeated instances at
       higher overdrive. Not started. The skew's rows stay pending with
       their three recorded attempts (design failure "Skew reach in the
       locked ring").
     - ring bench (lock at both pump ends at every picked state). Pending:
       mismatch bench, skew-reach, quad_step.
   * - 54
     - With injection on, a ring locked in the band under trial counts
       exactly the target, and the search kept a band bit only while the
       count was below it, so a locked band was dropped. In the review's
       logic cases around the model, cold starts on a band's centre ended
       3.9 and 4.2% from the chosen band's centre, and a 2% drift inside
       7.2 to 8.8 GHz then dropped lock for 2.5 us.
     - A link drops on a drift inside its range.
     - An equal count keeps the band, the nearest band is chosen (row 59),
       and the logic bench prints the chosen band's distance from the
       clock. Merged. In the logic bench's centre_off_0 to centre_off_4
       cases the band in use ended 0.12 to 2.18% from the clock, and
       drift_2pct held lock (model with the tt parameters in tests/cases;
       design failure "Band search dropped a locked band").
     - logic bench centre_off_0 to centre_off_4 and drift_2pct.
   * - 55
     - With ±25 mV of comparator offset the duty search ended in duty fail
       at tt, one chop search clipped at code 0, while ±15 mV passed (the
       review's logic cases, model).
     - Duty fail on a chip whose comparator is 1 to 2 sigma off.
     - Three sigma of the StrongARM's measured offset never ends in duty
       fail, by the offset nulling of row 60. Merged. The StrongARM's
       offset sigma is 15.4 mV over 160 comparators (design run of
       design/strongarm_offset.sp at tt, header seeds 1 to 20, schematic),
       so three sigma is 46 mV, and the logic bench's cases at ±54 mV lock
       with every phase within 0.5% of 50% duty (design failure "Duty fail
       from the comparator offset").
     - logic bench offset_3sigma_pos and offset_3sigma_neg. Pending:
       monitor bench cases with that offset (case-chop-dead-zone).
   * - 56
     - After duty fail busy stayed high for good, while band fail cleared
       it, and clearing enable and setting it again left no trace in
       STATUS.
     - A driver that polls busy hangs.
     - busy clears once calibration ends, in lock or in any fail flag (row
       61 adds the monitor's), and clearing enable clears loss of lock.
       Duty fail moves the sequencer to its fail state, with the duty block
       left as it ended so the flag stays readable. Merged (Calibration;
       design failure "busy left high after a fail").
     - logic bench duty_fail, span_high, span_low and
       loss_cleared_by_enable.
   * - 57
     - Ten transistor cycles started in lock from the settling run's end
       have no error left to correct, so they cannot show a correction of
       the right sign. At ss_hot, with a centre gain of about -1.9 ps/V, a
       loop running the wrong way at a 10 ns constant would grow from 0.02
       to 0.15 ps in 20 ns and pass.
     - A loop that fails on transistors could pass.
     - Two whole-deck runs side by side. One starts from the settling
       run's state one time constant after release and runs ten clk_ref
       cycles, printing both counts and the error's fall and vq's move
       against the settling run. The other starts from the end state for
       the 64-cycle and held figures. Built into the two-run form (``make
       loop-two-run``), outside sign-off. Its design runs at every corner with the exchanged pump
       made both runs. ten_cycle_correction_ok was 0 at tt and ss_hot,
       where the settling run's loop does not describe the exchange, and 1
       at ff_cold, where both runs ran away (design failure "Two-run loop
       bench over its 30 minutes").
     - loop bench at every corner.
   * - 58
     - As first revised, the two-run form came to 45 to 70 minutes a
       corner against 30, and 70,000 instance-ns for ten mismatch seeds is
       under one 64-cycle window each.
     - CI over its limit once the last benches join.
     - The behavioural stages start in lock, time constants are capped at
       12 ns, independent runs go side by side, the loop bench is budgeted
       in instance-ns from its recorded cost, the ring bench is brought to
       its 120,000 instance-ns first, and the mismatch bench is budgeted at
       300,000 on 3 workers. The loop bench's two-run form is built
       (``make loop-two-run``) and outside sign-off, and the ring bench's
       cuts are on branch ring-cuts, not merged. The two-run form's design
       run at tt took 87 min 50 s, because every whole-deck run spent about
       23 ns starting from rest and the trims rounds run in sequence
       (design failure "Two-run loop bench over its 30 minutes"). The
       whole deck now starts from the bias operating point with bench start
       clamps and lets the ring go at 1.5 ns (design failure "Closed-loop
       deck that stalled at its start"), which the closed run uses and the
       two-run form does not yet. With it and the shorter block runs of the
       model's preparation, the closed-run loop bench's design run at tt
       took 1,773 s (schematic). The ring bench's design run at tt counted 156,846
       instance-ns against 181,265 before, still 31% over (design failure
       "Ring bench over its instance-ns budget"). The mismatch bench is not
       built. In the CI run of commit a614321 the closed-run loop
       bench took 964 to 1,271 s a corner and ``signoff run`` about 42
       minutes, with the ring, logic and model benches at the lowest
       priority, and the ring bench counted 125,837 to 174,599
       instance-ns. Open.
     - CI wall time and each bench's logged instance-ns. Pending:
       ring-bench-budget, loop-two-run-form.
   * - 59
     - With the clock 4.2% above band k, bands k and k+1 both lock and
       count exactly, so an equal count keeps k, 0.3% inside its lock edge,
       and a 2% drift still drops lock. Counting both neighbours adds a
       128-cycle window that takes the retry case to about 3.15 us.
     - The case of row 54 survives its first fix.
     - The pulled counts of the bands beyond a locked pair name the
       clock's side, and the nearer band of the pair is chosen. The trials'
       counts are kept, so only the missing neighbours are counted, over
       64 cycles each. Merged (Calibration, Band search). cold_7g2 locks at
       2.418 us and retry_7g2 at 2.493 us (logic bench design runs, model
       with the tt parameters in tests/cases), and the model bench gave
       cold_start 2.567 us at tt and 2.727 us at ss_hot (design runs,
       schematic block and ring runs). centre_off_4 kept a band 2.18% from
       the clock where its neighbour was about 1.9% away, both within
       2.7% (design failure "Band search dropped a locked band").
     - logic bench centre_off_0 to centre_off_4 (0 to 4% off a band
       centre), drift_2pct, cold and retry cases; model bench cold_start.
   * - 60
     - Spanning three sigma of comparator offset in each chopped search
       needs 8 to 14% of duty range against the trims' ±4.6% at ff_cold,
       and one or two more search steps, which take the retry case to
       about 3.1 us.
     - The first fix of row 55 cannot be built.
     - The offset is converted once against rdac in both chop states while
       the comparator is idle during the band search, and each duty search
       compares with rdac at its chop state's code. The 16 decisions run
       beside the range search and add no time. Merged (Calibration;
       design failure "Duty fail from the comparator offset"). An offset
       beyond rdac's ±87 mV, 200 mV in the duty_fail case, still ends in
       duty fail with busy clear.
     - logic bench offset_3sigma_pos and offset_3sigma_neg at ±54 mV, and
       duty_fail.
   * - 61
     - A tight LIMIT_QUAD written by a driver (8 steps, 0.9 ps at 8.8 GHz,
       against a chip at 1.2 ps) kept every monitor pass out of limit with
       no fail flag and busy high for good. "Loss of lock cleared by
       restart" could be read as the automatic restart that follows every
       loss. The trims were to be found at the XOR's balance, which moves
       once they are applied.
     - A driver hang, a lost sticky bit, trims for a state the loop leaves.
     - The second out-of-limit monitor pass before lock ends calibration
       with a monitor fail bit, and loss of lock clears only on a written
       restart or a cleared enable. Both are merged (design failure "busy
       left high after a fail"). The trims are found again at each new
       balance until no code moves by more than one in the two-run form
       (``make loop-two-run``), outside sign-off, and with the exchanged pump the codes converged in three rounds at
       tt and ss_hot and ended at their range's limits at ff_cold (design
       runs at commit 2a8c0b6, schematic). Open for the trims at ff_cold
       and in sign-off, which takes the model's trims.
     - logic bench monitor_fail, loss_kept_by_relock,
       loss_cleared_by_restart and loss_cleared_by_enable; loop bench log.
   * - 62
     - A phasor reading of the ring bounds the pulse-centre reach of any
       stage skew by the injection's pull on each stage, about L·T/4. That
       is 2.8 ps at the measured lock half-range of 4.5%, against 2.27 ps
       measured with ideal per-stage references (row 46), and 1.4 ps at
       half the injection, against 1.41 ps measured. The skew's own
       strength does not enter.
     - The loop can correct only about ±2 ps of centre error, whatever the
       skew's redesign.
     - The loop's correction is sized from the lock range. The mismatch
       bench's worst centre error before trim must stay under the smallest
       reach the ring bench measures, and a wider reach is bought only with
       a wider lock range. Open. The ring bench prints the skew's reach at
       its 8 GHz state only, and the mismatch bench is not built.
     - ring bench (centre reach against lock range). Pending: mismatch
       bench, skew-prints.
   * - 63
     - The review ran the tt whole deck (range 4 band 5) with vq held at
       mid-rail and the pump frozen. With the trims that the duty loop's
       algorithm found from that deck's duty (23/9 on every phase), the
       duty was 49.88 to 49.96% and the rising edges 0.10 ps from
       quadrature, locked. The same runs gave 0.40 ps at ss_hot (range 6
       band 6) and 0.02 ps at ff_cold (range 2 band 4), both locked
       (schematic). The running loop instead took vq to the pump's low end
       at tt and left 5.37 ps, and left lock at ff_cold.
     - The detector's and pump's offsets, not the ring, set the
       quadrature. The loop undoes a ring that is already in quadrature.
     - The loop's null must sit within the plan's 0.4 ps of the centres'
       quadrature at every corner, which the pump's overlap-free null and
       the detector's duty (rows 50 and 51) are for, and a run with vq held
       at mid-rail is recorded at every corner beside the loop bench's
       figures. The pump and detector are on the main line since commit
       45e9661, with up and dn exchanged at the pump. Before the
       exchange, `make loop-duty` at tt with them settled vq at 0.117 V and
       left 15.12 ps (design failure "Quadrature loop with no null inside
       the pump's range"). The held mid-rail runs are recorded at every
       corner in "Loop held at mid-rail" (design runs of
       design/held_midrail.py, schematic): with the trims found there the
       rising edges are 0.100, 0.071 and 0.418 ps off at tt, ss_hot and
       ff_cold (range 2 band 6, where the rise trim ends at its top), and
       0.020 ps at ff_cold band 4. Open for the loop's null.
     - loop bench at every corner, with the recorded mid-rail runs.
   * - 64
     - Held either side of mid-rail, the outputs' pulse centres moved +9.5
       ps/V at tt, +15.5 ps/V at ss_hot and -16.9 ps/V at ff_cold, where 50 mV
       from balance left lock. The injection pins each stage's crossings, so a
       skew inside the ring moved the stages' common mode and duty and the
       centres only a little, with a sign that changes with the corner. Its
       reach is bounded near L·T/4, 2.8 ps, against the 10 ps preset.
     - No wiring of the pump is negative feedback at every corner.
     - The actuator leaves the ring (design failure "Quadrature skew inside
       the ring"). Both ring stages take the bias's vsn and vsp, and a qdelay
       cell of the stage's own topology after each stage drives that stage's
       two buffers. The actuator block run (record "Quadrature actuator",
       design runs of benches/actuator.py, schematic) gave a pump current
       falling as vq rises, so negative feedback, and an I-to-Q centre gain of
       one sign at tt, ss_hot, ff_cold and the crossings ss_cold, ff_hot and
       ss_passive_low, with extremes within 1.68 to 2.65:1. The reach inside
       the pump's range is ±13.5 ps at ff_cold only (about ±10.8 ps at tt and
       ±5.3 ps at ss_hot), and each output's duty moves 0.64 to 1.38% over it
       against ±0.5% (design failure "Quadrature delay cells short of reach
       with duty held", eleven variants). Open for the reach and the duty move.
       With the actuator after the ring the closed loop locked at every
       corner, with quad_error 0.055, 0.183 and 0.051 ps at tt, ss_hot and
       ff_cold and duty 49.74 to 50.03% (CI run of commit 06bc5a9,
       schematic). At ss_hot the preset reaches only 7.59 ps of the 10 ps
       step (pending quad_step).
     - actuator block run at every corner and crossing; the model bench prints
       its figures from its own curve at every corner in sign-off; loop bench
       at every corner in the CI run of commit 06bc5a9.
   * - 65
     - ±13 ps inside the pump's 0.15 to 0.55 V needs about 65 ps/V. With the
       pump's 7.4 uA and 14.6 fF at tt the time constant would be 1.9 ns, and
       the pump's own C/Ip and a plain pair's kT/q would spread it about 7:1
       over the corners.
     - Blocks quad_error and model_agreement at the slow corner.
     - The pump's reference is now a copy of the range current and the pump
       gives half of it, and the skew's NMOS and PMOS pairs are degenerated by
       20 kohm. From the actuator block runs the time constant
       Cq·T/(4·Ip·G) is 5.25 ns at tt, 3.65 ns at ff_cold, 5.66, 7.18 and
       9.17 ns at the crossings, and 16.3 ns at ss_hot, where Cq was read while
       the pump still settled (33.4 fF against about 25 fF on the node). The
       loop bench's own estimate from the pump block run and its curve was
       3.98 ns at tt and 2.25 ns at ff_cold (design runs of benches/loop.py at
       commit f131e83, schematic). The closed loop at tt then rang with a
       damping ratio near 0.2, because the pump's replica amplifier slewed
       and carried vq on, so Cq went to 30 fF with faster replica tails
       (design failure "Loop that rang through the pump's replica"). The
       loop bench's estimate is then 4.38, 10.01 and 2.71 ns at tt, ss_hot
       and ff_cold, and the transistor fit 4.60, 21.77 and 2.70 ns (CI run of
       commit 06bc5a9, schematic). Open at ff_cold, 0.3 ns under 3 ns, and
       at ss_hot, where the preset outside the pump's range slows the fit.
     - loop bench (expected and fitted time constant), model bench, actuator
       block run.
   * - 66
     - The closed run of about 75 ns costs 20 to 33 minutes at the recorded
       16 to 26 s of CPU per simulated ns, and the trims and three held
       decks for the curve came before it, so a corner took 37 to 59 minutes.
     - Blocks the loop bench's 30 minutes and the 60-minute sign-off.
     - The curve and the balance's duty come from one whole deck in which the
       bench switch steps vq through five levels, and the trims are found from
       it and found again from the closed run's held window. At tt that curve
       deck took 530 s and the two-run form's three runs 2,284 s (design run
       at commit f131e83, schematic), more than a closed run of about 50 ns
       with the new time constant, so sign-off makes the closed run at every
       corner and the form is never chosen from a run's seconds. With the
       mended pump the bench took 1,809, 2,459 and 2,183 s at tt, ss_hot and
       ff_cold on 3 workers in design runs at commits c02f9ff and ea7c85e,
       and 2,296, 2,689 and 2,261 s in the CI run of commit 06bc5a9, where
       the spec check took 3,941 s, over 30 minutes a corner and over the
       60-minute sign-off (pending loop-bench-budget).
     - CI: the loop bench's time and instance-ns at every corner.
   * - 67
     - The mismatch bench's 300,000 instance-ns give 18 ns a seed, and the
       monitor bench's 15,000 give 10 ns for three cases against 45 to 75 ns
       of RC settling.
     - Blocks the mismatch and monitor rows in CI.
     - The plan gives each bench its new form and budget. Neither bench is
       built yet (pending list).
     - pending: mismatch and monitor benches.
   * - 68
     - With the quadrature loop disabled, vq at vref leaves the two cells'
       mismatch uncorrected, and a cell steered to nothing would stop and
       leave the loop with nothing to pull vq back.
     - Degrades the loop-disabled mode, and a latent hang of the loop at the
       pump's end.
     - With the loop disabled the pump runs through the injection check and
       `qhold` then holds vq where it settled (logic bench case
       quad_loop_off). Each cell keeps an unsteered share of three range
       currents against five at balance, so it stays within ±40% over the
       pump's range, and the actuator block run shows both cells swinging at
       least 0.47 V at both pump ends at every corner and crossing run. The
       I-to-Ib and Q-to-Qb spacings over 10 seeds are not yet measured at
       every corner, because with mismatch on every device the ring often left
       lock at the nominal state. In the logic bench's run at commit 87e61d0
       (model), quad_loop_off settled vq at 0.3628 V, held it at 0.3700 V
       and locked 2.337 us after reset release.
     - logic bench case quad_loop_off, actuator block run (cells running),
       pending: the seeds and the mismatch bench.
   * - 69
     - The model's pump block run wired up to up as the earlier design did,
       and its centre gain came from the stage nodes, so the model's loop
       settled at ff_cold where the transistor loop ran away.
     - cold_start and model_agreement rest on a model of another circuit.
     - The model's pump block run takes the top's own instances, so the
       detector reaches the pump as in the chip, and the qdelay table comes
       from the actuator's curve with buffers and loads at that corner (design
       failure "Model loop with the earlier pump wiring"). The model bench
       prints whether its loop is negative feedback and whether that agrees
       with the actuator run: it did at tt, ss_hot and ff_cold (design runs at
       commit b84713e, schematic block runs, model cases). model_agreement
       then reads 6.4% at tt and 2.5% at ff_cold, and 46.2% at ss_hot, where
       the preset sits outside the pump's range (CI run of commit 06bc5a9,
       pending).
     - model bench at every corner, model_agreement in the loop bench.
   * - 70
     - With ss_hot's model parameters near the top of the range, the nearer
       band counted one over the target and the farther one one under, neither
       read as locked, and the tie went to the faster band, 4.01% from the
       clock.
     - Breaks the 2.7% band rule at the slow corner.
     - A trial window waits 16 cycles for the ring to settle in the band under
       trial, a pair whose counts straddle the target with neither exact is
       counted again over 128 cycles each, and pairs are ranked by frequency
       ratio rather than raw count (design failure "Band search that took the
       farther of two bands around the clock"). The logic bench's cold starts sweep 7.2
       to 8.8 GHz every 0.1 GHz at each corner's model parameters. A tie of the
       two outer bands of a locked pair can still pick the farther band. No
       sweep start met it in the logic bench's run at commit 87e61d0 on the
       parameters of commit b84713e: the worst band was 2.18, 2.40 and 1.65%
       from the clock at tt, ss_hot and ff_cold, and no clock was more than
       2.7% from its band (pending case-outer-band-tie).
     - logic bench cases straddle_nearer_fast, straddle_nearer_slow and the
       three cold-start sweeps.
   * - 71
     - cs_n high through reset left the register port's frame flops, and miso, unknown in Icarus.
     - Fails the reset test.
     - rst_n alone clears them; a flag set by cs_n starts each frame.
     - reset test, fourth check.

No finding eased a requirement. One printed row was added to the limits
(injection_shift), and the period limit of the logic clocks was tightened to
1000 ps because the logic runs on the ring's divided clock.
