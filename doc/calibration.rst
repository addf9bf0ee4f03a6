Calibration
===========

.. note::

   The logic and the model that implement these rules are not built yet.
   Nothing in this section has been simulated, and its times are arithmetic
   on the figures of the architecture.

Once enable is set in CTRL, and again after a restart written to CTRL or a
loss of lock, the logic calibrates the receive clock in a fixed order: band
search with injection on, the injection check, duty correction and a first
monitor pass. Lock is then asserted when the conditions under Lock and loss
of lock hold. The quadrature loop is analog and runs by itself whenever
injection is on. With force band or force trim set in CTRL, the band search
or the duty correction is skipped and BAND or the TRIM registers are used as
written.

The logic runs on clk_ring (I divided by 8), so it keeps running when the
forwarded clock stops and can report the missing clock. It counts clk_ref (the
receiver output divided by 16) in its own domain and brings the count across in
Gray code. In lock both clocks run at 1/16 of the forwarded clock, 500 MHz at
8 GHz. The register block runs on SCLK. Waits and windows below are counted in
clk_ring cycles.

Band search
-----------

The search runs with injection on (injen high). Parking the injection pair
with both gates high joins the two stages' tails through it, and that moved
band 11 at tt by about 10% from its frequency with injection on (the first
closed-loop design run at tt, schematic), far more than a band's lock range.
A band near the clock pulls in and counts exactly the target, and the others
count their injected frequency, so the search needs no correction for the
shift. qrst sets vq to mid-rail at the start of calibration, and qhold keeps it
there during the search.
The logic counts clk_ref over 64 cycles of clk_ring, and a ring at half the
forwarded clock gives a count of 64. A higher band code switches in more
capacitance and slows the ring.

The 4-bit band code is set from the MSB down. Each trial bit is kept while the
count stays below 64, that is while the ring is still faster than the target.
The two bands either side of the target are then compared over 128 cycles, and
the nearer is kept.

The band steps are equal in frequency ratio (about 5.4%), so the nearest band
is never more than 2.7% from the target. Band fail rises when the kept band is
more than 3.6% away, or when the retry of the injection check also fails. Note
that the IP has no time reference of its own, so a forwarded clock outside 7.2
to 8.8 GHz but within the tuning span of the bands at that corner will lock.
The flag is tested at 3.6 and 17.6 GHz, which lie outside the span at every
corner.

Injection check
---------------

Injection is turned on in the kept band, and qhold and qrst are released. The
ring then moves to its lock phase, which can lie up to half an input period
(62 ps at 8 GHz) from where it ran free, so the logic waits 32 cycles before it
counts. The same wait gives the quadrature loop, whose time constant is near
8 ns, eight time constants to settle.

The logic then clears an accumulator, and on each cycle adds the increase of
the clk_ref count and subtracts one. The check passes when the accumulator has
stayed within ±1 for 256 cycles, and fails as soon as it reaches ±2. A shift of
the lock phase, or a clk_ref edge that rests within jitter of the sampling
edge, moves the accumulator by one at most, so a locked ring cannot fail. A
ring that slips two counts in 256 cycles (a mean frequency error of 0.8%)
fails within the window, and a slower beat is caught later by the lock
detector.

When the check fails, the band steps one code towards the count, to a lower
code when the accumulator is positive because the ring is then slow. The check
runs again from the 32-cycle wait. If the retry also fails, band fail rises and
calibration stops with lock low until you write restart.

Duty correction
---------------

Duty correction starts after the 32-cycle wait and runs alongside the count
check. Each phase has a signed 6-bit duty code. Each code step moves one edge
trim of that phase by one trim step, alternating between the rise and fall
trims, and a positive code lengthens the high time. The comparator compares
the duty average of each phase with the mid-rail reference (vref).

The code is found by two complete successive approximations of 6 steps, the
first with chop low and the second with chop high. At each step the trial code
is applied to all four phases at once, the logic waits 32 cycles (58 ns at
8.8 GHz, where cycles are shortest) for the averages to settle, and the
comparator decides once for each phase. A trial bit
is kept while the average is below the reference. A comparator offset moves the
end points of the two searches by equal amounts in opposite directions, so the
duty code is their mean, rounded to the nearest code with a half rounded
towards zero.

Note that the two chop decisions of one step must not be summed in place of
the two searches. The sum is zero for any error smaller than the offset, which
leaves a dead zone of ±2.1% of duty for a 15 mV offset at 0.7 V.

Each search must reach the duty error of its phase plus the comparator offset,
so a large offset narrows the range left for the phase. If either search ends
at an end of the code range, or the mean code puts a trim at 0 or 31, duty fail
rises and lock is never asserted.

Monitor
-------

The monitor converts the four duty averages and the four mon_xor pair averages
against rdac by 8-step successive approximation. As in the duty correction,
each reading is two complete conversions, one with chop low and one with chop
high. The stored reading is the mean of the two codes less the mid-rail code
(128), rounded with a half towards zero. This takes 16 comparator decisions a
reading, as many as summed decisions would. A pass takes the four duty readings
first and then the four pairs in turn (mon_sel), and passes repeat while
monitor enable is set. With monitor enable clear no readings are taken, and the
stored ones stand.

One rdac step is vdd/1024. A duty average is the duty cycle times vdd, so a
duty reading is in steps of 1/1024 of the period (about 0.098%), positive when
the phase is high for more than half the period. The XOR of two adjacent
phases has a duty cycle of twice their centre spacing over the period, so a
pair reading is the centre-spacing error in steps of 1/2048 of the output
period. The logic turns it into the rising-edge spacing error by subtracting
half the duty difference of the two phases, which in these units is the
difference of their duty readings. For the pair X to Y, where X rises first:

   MON_QUAD_XY = pair reading − (MON_DUTY_Y − MON_DUTY_X)

To convert a quadrature reading to ps, multiply it by the output period over
2048 (0.111 ps at 8.8 GHz, 0.136 ps at 7.2 GHz).

Monitor limits
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 36

   * - Register
     - Address
     - Access
     - Reset
     - Content
   * - MON_DUTY_I, MON_DUTY_Q, MON_DUTY_IB, MON_DUTY_QB
     - 0x0B to 0x0E
     - r
     - 0
     - duty error, signed, 1/1024 of the period
   * - MON_QUAD_IQ, MON_QUAD_QIB, MON_QUAD_IBQB, MON_QUAD_QBI
     - 0x0F to 0x12
     - r
     - 0
     - rising-edge spacing error, signed, 1/2048 of the output period
   * - LIMIT_DUTY
     - 0x13
     - rw
     - 26
     - limit on the magnitude of each duty reading
   * - LIMIT_QUAD
     - 0x14
     - rw
     - 32
     - limit on the magnitude of each quadrature reading

A reading is within its limit when its magnitude is at most the limit. The
reset limits admit any part that meets the specification. LIMIT_DUTY is the
1.5% of duty error that the specification allows plus the 1% it allows the
monitor, 2.5% or 25.6 steps, rounded up to 26. LIMIT_QUAD is the 2 ps of
quadrature error allowed under mismatch plus the 1.5 ps allowed the monitor,
3.5 ps or 31.5 steps of 0.111 ps at 8.8 GHz where the step is smallest, rounded
up to 32 (4.3 ps at 7.2 GHz). You can write tighter limits for screening, and
lock follows them as described under Lock and loss of lock.

Lock and loss of lock
---------------------

Lock in STATUS is asserted when all of these hold:

- the accumulator of the injection check has stayed within ±1 since the check
  began, for at least 256 cycles,
- band fail and duty fail are clear,
- the first monitor pass is complete, or monitor enable is clear,
- every stored reading is within its active limit.

The active limits are LIMIT_DUTY and LIMIT_QUAD as held in the clk_ring
domain, which follow a register write within 4 cycles. Every stored reading is
compared with them on every cycle, whether the monitor is enabled or not, and
the result gates lock directly. Lock therefore falls in the same cycle as an
out-of-limit reading is stored or a lower limit takes effect. Monitor out of
limit in STATUS shows the same comparison.

Once lock has been asserted, lock falls, the sticky loss-of-lock bit is set
and calibration starts again from band search when any of these happens:

- the accumulator reaches ±2, which also catches a beat too slow for the
  injection check,
- clk_ref stops, which takes the accumulator to -2 within three cycles and
  also sets no clock,
- a reading goes out of its limit.

Before lock is first asserted, an accumulator that reaches ±2 after the
injection check has passed restarts calibration in the same way. Only restart
in CTRL clears the loss-of-lock bit. With monitor enable clear,
the stored readings are not refreshed by the new calibration, so a limit
written below one of them keeps lock low until you raise the limit or enable
the monitor.

Cold start
----------

.. list-table::
   :header-rows: 1
   :widths: 62 18 20

   * - Step
     - clk_ring cycles
     - At 8 GHz
   * - reset release and bias settling
     -
     - 0.10 us
   * - band search, 4 windows of 64 cycles and a comparison over 128
     - 384
     - 0.77 us
   * - injection on, wait for the lock phase and the quadrature loop
     - 32
     - 0.06 us
   * - duty correction, 2 searches of 6 steps of 32 cycles, with the
       256-cycle count check alongside
     - 384
     - 0.77 us
   * - first monitor pass, 8 readings of 16 decisions of 2 cycles
     - 256
     - 0.51 us
   * - total, against 3 us
     - 1056
     - 2.21 us

The count check ends 288 cycles after injection starts, inside the duty
correction, so lock can be asserted as soon as the monitor pass ends. A check
that fails at the end of its window costs those 288 cycles (0.58 us at 8 GHz),
so a start with one retry takes 2.79 us. Counted steps are 11% longer at
7.2 GHz, where a start takes 2.45 us and a start with one late retry takes
3.09 us, over the 3 us of the specification. A cold start at 7.2 GHz therefore
meets the specification only if the band found by the search locks without
the retry, as it does while the injection shift stays below 1.8% (the margin
between the 2.7% farthest band and the 4.5% lock half-range).
