Calibration
===========

The calibration logic (logic/, SystemVerilog, top module ``ourquad_logic``)
brings the receive clock into lock from reset without a register write, and
keeps it there. After reset, after a restart written to CTRL and after a loss
of lock, it runs the same sequence: a range search and a band search with
injection on, the injection check, duty correction alongside the check, and a
first monitor pass. Lock is then asserted while the conditions under Lock and
loss of lock hold. The quadrature loop is analog and runs by itself whenever
injection is on and qhold is low.

.. note::

   The cycle counts below are those of the RTL. The times in microseconds are
   arithmetic on those counts at the stated forwarded clock, except where a
   run is named.

Clocks and reset
----------------

The logic runs on clk_ring (I divided by 8), so it keeps running when the
forwarded clock stops and can report the missing clock. It counts clk_ref (the
receiver output divided by 16) in the clk_ref domain and brings the count across
in Gray code through a two-stage synchroniser. In lock both clocks run at 1/16
of the forwarded clock, 450 MHz at 7.2 GHz and 550 MHz at 8.8 GHz. Waits and
windows below are counted in clk_ring cycles.

Both logic clocks are to be constrained at 800 ps. That covers clk_ring at the
fastest state that calibration visits (the first range trial at ff_cold, about
1 GHz) and clk_ref for a 17.6 GHz forwarded clock. The flow that applies the
constraint is not built yet, so no timing of the logic has been run. The register port runs on SCLK.

rst_n is asynchronous and active low. It is released into the clk_ring and
clk_ref domains through their own reset synchronisers, so the logic leaves reset
two cycles after the first clock edges. The register port's frame and register
flip-flops take rst_n directly, so you must release rst_n while SCLK is idle. Clearing enable in
CTRL turns the bias off and holds the clk_ring domain in reset, and setting it
again starts calibration from the top.

The outputs after reset are:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Output
     - Reset value
     - Meaning
   * - enable
     - 1
     - bias on, so the ring runs and clk_ring ticks
   * - range_t, band_t
     - 0, all ones
     - range 0 and band 15, the slowest state
   * - injen, qhold, qrst
     - 0, 1, 1
     - injection parked, vq held at mid-rail
   * - trim_rise, trim_fall
     - 16 each
     - base code of every trim
   * - sel, chop, dac, mon_sel, cmp_clk
     - 0, 0, 128, 0, 0
     - comparator idle, rdac at mid-rail
   * - lock, miso
     - 0, 0
     -

Every output is known after reset with the clocks stopped and with them
running, whatever the level of cs_n, as the reset test (benches/reset.py)
checks.

Range search
------------

The ring's free-running frequency spreads about 3.3:1 over the corners, more
than the 16 bands cover, so a 3-bit starve range is chosen first. Calibration
starts with a wait of 16 cycles for the bias, and does not leave it while no
clock is set. The range search then holds band 8, turns injection on and sets
the range code from the MSB over three trials. A higher range code gives more
starve current and a faster ring.

Each trial waits 4 cycles after the code changes, so the count pipeline and the
bias settle, and then counts clk_ref over 32 cycles of clk_ring. A ring at half
the forwarded clock counts 32. The trial bit is kept while the count stays above
32, that is while the ring is still slow. The range steps are about 9.6% of
frequency and band search reaches about ±48% about band 8, so a range one step
off is harmless and a window whose resolution is one count in 32 is enough.

Band search
-----------

The band search also runs with injection on. Parking the injection pair joins
the two stages' tails through it, and that moved band 11 at tt by about 10% from
its frequency with injection on (the first closed-loop design run at tt,
schematic), far more than a band's lock range. A band near the clock pulls in
and counts exactly the target, and the others count their injected frequency,
so the search needs no correction for the shift. qrst holds vq at mid-rail
during both searches. A higher band code switches in more capacitance and slows
the ring.

The 4-bit band code is set from the MSB down over four trials, each a 16-cycle
wait and a 64-cycle window. The count reaches the search about four cycles
after the band code changes, so the wait leaves about 12 cycles (about 100 ring
cycles) for the ring to pull in before the window opens. A shorter wait let a
band well inside its lock range count one off the target (design failure "Band
search that took the farther of two bands around the clock"). A band that
locks counts exactly 64, so the trial
bit is kept while the count is 64 or less, that is while the ring is locked or
still faster than the target. The search therefore ends on the slowest band
that locks (the top band), or on the slower of the two bands either side of
the clock when none locks. The counts of every trial are kept, so the band
above the top band and, where the last trial was kept, the band below it are
usually known already.

The bands next to the top band are then counted over 64 cycles each, only
where their counts are not yet known, each after the same 16-cycle wait, and
the band is chosen as follows:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Counts
     - Band chosen
   * - the top band runs fast and the one above slow, neither exact
     - both counted again over 128 cycles, and the nearer by frequency
       ratio, the faster one where they are equally near
   * - the top band runs fast and the one above is missing or not slow
     - of the two, the one with the smaller count error
   * - the top band locks and the one below runs fast
     - the top band, which locks alone
   * - the top band and the one below lock, and the next below runs fast
     - of this locked pair, the one on the side whose outer band is nearer
       by frequency ratio, and the faster one where they are equally near
   * - three bands lock
     - the middle one
   * - even band 0 runs slow
     - band 0

Two bands that both lock count exactly and cannot be ordered by their own
counts, but the bands beyond them are pulled towards the clock by an amount
that falls with their distance from it, so the outer band nearer the clock has
the smaller error and names the side of the nearer band of the pair. A band
that counts W + e over a window of W cycles runs at W / (W + e) of half the
clock, so a fast band and a slow one equally far off in frequency ratio do not
count equally far from W (61 and 67 counts are 4.8% and 4.6% off). Two bands
are therefore compared by (W + e_fast)(W + e_slow) against W², and the slow
one is nearer where the product is smaller. With
equal band steps and lock ranges, a locked run of three has the clock within
half a step of its middle band. The chosen band is the nearest, so its centre
is within half a band step of the clock (2.7% at the plan's 5.4% steps, and
within 2.2% in the tt cases of the logic bench, whose steps are about 4%).

Band fail rises when the chosen band runs fast or slow by more than 2 counts of
64 (3.1%), or when the retry of the injection check also fails. A missing
outer band at either end of the code range counts as the farther one.

Note that the IP has no time reference of its own, so a forwarded clock outside
7.2 to 8.8 GHz but within the tuning span at that corner will lock. Band fail is
tested with clocks 10% beyond each end of the span.

Injection check
---------------

Injection stays on in the kept band, and qhold and qrst are released. The
ring moves to its lock phase, which can lie up to half an input period from
where it ran, so the check waits 32 cycles before it counts. The quadrature loop, whose time
constant is near 4 ns, settles in the same wait.

With the quadrature loop enable in CTRL clear, the loop still runs through the
check, and qhold rises in the first cycle in which the check has passed and the
duty correction has ended, so vq keeps the level the loop settled at with the
trims in use. qhold rises at a fixed phase of the pump's ripple, so vq is held
at a corner of its swing rather than at its mean, which adds half the ripple
(about 0.5 ps of centre error at tt) to the residual the pump's offset current
leaves. Left at vref, vq would leave the two qdelay cells' mismatch
(about 1.9 ps sigma of centre error) uncorrected. qrst behaves as with the
loop enabled, high in reset, in the searches, in a retry's band step and
during a kick. Setting the enable again after lock releases qhold without a
restart.

The check then clears an accumulator, and on each cycle adds the increase of
the clk_ref count and subtracts one. It passes when the accumulator has stayed
within ±1 for 256 cycles and fails as soon as it reaches ±2. A shift of the lock
phase, or a clk_ref edge within jitter of the sampling edge, moves the
accumulator by one at most, so a locked ring cannot fail. A ring that slips two
counts in 256 cycles (0.8% of frequency) fails within the window, and a slower
beat is caught later by the lock detector. The last 128 cycles of the check are
the two 64-cycle lock windows. Their counts agree with clk_ring because the
accumulator held within ±1 through them, so lock needs no further count.

When the check fails, the band steps one code towards the count, to a lower code
when the accumulator is positive because the ring is then slow, and the check
runs again from the 32-cycle wait. The duty correction is held for that step and
wait and then carries on from the start of the step it was in. Its decisions so
far stand, because one band step moves a buffer's duty error by 5.4% of itself,
under two codes even at the end of the code range. This keeps a cold start with
one retry within 3 us. If the retry also fails, or the band is already at the
end it would step past, or the band is forced, band fail rises and calibration
stops with lock low until you write restart.

Duty correction
---------------

Duty correction starts when injection starts in the kept band and runs
alongside the check. Each phase has a signed duty code from -32 to 31. The
trims follow from the code: a code c gives rise 16 - c//2 and fall
16 + (c+1)//2 for c of 0 or more, and rise 16 + (1-c)//2 and fall 16 - (-c)//2
for c below 0, so each code step moves one edge trim by one step, alternating
between the rise and fall trims, and a positive code lengthens the high time.

The code of each phase is found by two complete successive approximations of 6
steps, one with chop low and one with chop high, and the comparator decides
against rdac at the code that nulls its offset in that chop state (see
Comparator offset below). The trial bit is kept while the average is
below the reference. The two searches of a phase try the same code until their
kept bits differ, and a shared trial is settled once and decided in both chop
states. Where the kept bits have parted, the step tries the chop-low code, then
the chop-high code, each after its own wait. Each decision is the one that the
same trial would get in a search of its own, so the result equals that of two
searches run one after the other.

The four phases search independently and share only the comparator, which takes
the lowest open request on every other cycle (sel and chop set, cmp_clk high
for one cycle, cmp read in the cycle after the pulse). A phase asks as soon as
its own wait ends, so one phase's decisions overlap the others' waits.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Largest code move of the trial, codes
     - 32 or more
     - 16
     - 8
     - 4
     - 2
     - 1
   * - wait before deciding, cycles
     - 32
     - 26
     - 22
     - 16
     - 11
     - 6

The first trial (code 0) waits 40 cycles from the start of injection, which
also covers the check's 32-cycle wait and the quadrature loop. After that the
wait follows the move from the code in use to the next trial, because each
decision needs the average to have settled to about half a code of that move.
The duty averager is two equal RC sections of 5 ns, whose slower mode has a
time constant of 13 ns at tt, and the waits hold the residual under half a code
at tt with clk_ring at 8.8 GHz. At ss_hot, where res_scale and cap_scale make
the averager about 1.4 times slower, the residual at 8.8 GHz can reach about
1.5 codes at the second step, about 0.35% of duty. The waits were set at tt to
keep the cold start with one retry within 3 us with margin.

The duty code is the mean of the two searches' codes, rounded to the nearest
code with a half rounded towards zero. Each phase takes its mean code as soon
as its own searches end. Note that the two chop decisions of one trial must not
be summed in place of the two searches. The sum is zero for any error smaller
than the offset, which leaves a dead zone of ±2.1% of duty for a 15 mV offset
at 0.7 V.

If either search ends at an end of the code range, or the mean code puts a trim
at 0 or 31, duty fail rises, calibration ends and lock is never asserted. With
force trim set in CTRL the trims are taken from the TRIM registers, and with the
duty loop enable clear every trim stays at 16, and in both cases the duty
correction is skipped.

Comparator offset
-----------------

Each chopped search on its own sees the phase's duty error plus or minus the
comparator offset. Spanning three sigma of offset in each search would need
more than the trims' ±4.6% of duty at ff_cold, so the offset is nulled before
the duty correction instead. While the band search runs, the comparator is
otherwise idle, and the logic converts the mid-rail reference against rdac (sel
5) by 8-step successive approximation, once with chop low and once with chop
high, 16 decisions in about 40 cycles. The chop-low code sits one offset below
the reference and the chop-high code one offset above it, and the duty
correction compares each average with rdac at the code of its chop state. Each
search then sees the duty error alone, to within one rdac step (0.1% of duty),
and the mean of the two removes what is left. The conversion starts with the
range search, and with force band set it runs at the start of the check,
where the duty correction's 40-cycle first wait covers it. Duty decisions wait
for the codes, and the conversion takes the comparator ahead of the other
blocks.

One rdac step is vdd/1024, so the codes reach ±87 mV about the reference. The
StrongARM's own mismatch run (design run of design/strongarm_offset.sp at tt,
schematic, dvt_sigma 0.015, eight comparators a run over the header seeds 1 to
20, 160 comparators at 0.25 mV resolution, each seed run as
``tools/rundeck design/strongarm_offset.sp --set dvt_sigma=0.015 --seed N``) gave an input-referred offset sigma
of 15.4 mV, a mean of 1.7 mV and a worst of 43.3 mV, so three sigma is 46 mV.
The logic bench runs cold starts at ±54 mV of offset, above three sigma.
An offset beyond the rdac's reach clips both codes, and the duty correction
then ends in duty fail.

Monitor
-------

The monitor starts when the duty correction ends, or when the check's wait ends
if the correction is skipped. It converts the four mon_xor pair averages (sel 4,
mon_sel 0 to 3 for I to Q, Q to Ib, Ib to Qb and Qb to I) and the four duty
averages (sel 0 to 3) against rdac by 8-step successive approximation, in the
order pair I to Q, duty I, pair Q to Ib, duty Q and so on. mon_sel moves to the
next pair as soon as a pair reading ends, so each pair's averager settles during
the duty reading between, and no reading waits for it. Each reading is two
complete conversions, one with chop low and one with chop high, whose decisions
alternate so that each conversion's next trial is ready when its previous
decision arrives. A reading takes 16 decisions in about 35 cycles, and the next
starts in the cycle after the last decision. The monitor waits 14 cycles before
the first reading of its first pass after it starts, for the last trims to
settle, and later passes follow at once. Passes repeat while
monitor enable is set. With monitor enable clear no readings are taken, and the
stored ones stand.

The stored reading is the mean of the two codes less the mid-scale code (128),
rounded with a half towards zero. One rdac step is vdd/1024. A duty average is
the duty cycle times vdd, so a duty reading is in steps of 1/1024 of the period
(about 0.098%), positive when the phase is high for more than half the period.
The XOR of two adjacent phases has a duty cycle of twice their centre spacing
over the period, so a pair reading is the centre-spacing error in steps of
1/2048 of the output period. The logic turns it into the rising-edge spacing
error by subtracting half the duty difference of the two phases, which in these
units is the difference of their duty readings from the same pass. The four
quadrature readings are stored together at the end of the pass, once every duty
reading of the pass is in.
For the pair X to Y, where X rises first:

   MON_QUAD_XY = pair reading − (MON_DUTY_Y − MON_DUTY_X)

and the result is held to -128 to 127. To convert a quadrature reading to ps,
multiply it by the output period over 2048 (0.111 ps at 8.8 GHz, 0.136 ps at
7.2 GHz).

A reading is within its limit when its magnitude is at most the limit. The
reset limits admit any part that meets the specification. LIMIT_DUTY is the
1.5% of duty error that the specification allows plus the 1% it allows the
monitor, 2.5% or 25.6 steps, rounded up to 26. LIMIT_QUAD is the 2 ps of
quadrature error allowed under mismatch plus the 1.5 ps allowed the monitor,
3.5 ps or 31.5 steps of 0.111 ps at 8.8 GHz where the step is smallest, rounded
up to 32 (4.3 ps at 7.2 GHz). You can write tighter limits for screening, and
lock follows them as described below.

Lock and loss of lock
---------------------

Lock in STATUS, and the lock output, is asserted when all of these hold:

- the injection check has passed and its accumulator is within ±1,
- band fail and duty fail are clear, and the duty correction has ended or is
  skipped,
- the first monitor pass of this calibration is complete, or monitor enable is
  clear,
- every stored reading is within its active limit,
- the watchdog is not holding lock low after a stall, which it does from the
  stall until the clk_ring domain has seen the kick. While it holds, STATUS
  reads busy set and lock clear, except in ring fail.

The active limits are LIMIT_DUTY and LIMIT_QUAD as held in the clk_ring domain,
which follow a register write within 4 cycles. Every stored reading is compared
with them on every cycle, whether the monitor is enabled or not, and the result
gates lock without a register. Lock therefore falls in the same cycle as an
out-of-limit reading is stored or a lower limit takes effect. Monitor out of
limit in STATUS shows the same comparison.

Once lock has been asserted, lock falls, the sticky loss-of-lock bit is set and
calibration starts again from the 16-cycle wait when any of these happens:

- the accumulator reaches ±2, which also catches a beat too slow for the
  injection check,
- clk_ref stops, which takes the accumulator to -2 within three cycles, and no
  clock is set after 8 cycles without a clk_ref edge,
- a reading goes out of its limit.

Before lock is first asserted, an accumulator that reaches ±2 after the
injection check has passed restarts calibration in the same way, without
setting loss of lock. Only a restart written to CTRL or clearing enable clears
the loss-of-lock bit. The restart that follows a loss keeps it set, so you find
the bit set after the new lock. A change
of the duty loop, force trim or monitor enable restarts calibration from the top
and sets loss of lock once lock has been asserted. Before that, the band found
still holds, so the change starts the injection check, the duty correction and
the monitor pass again in the same band, and a change during either search
takes effect when the check starts. With monitor enable clear, the stored
readings are not refreshed by the new calibration, so a limit written below one
of them keeps lock low until you raise the limit or enable the monitor. While
no clock is set, calibration waits at its start for clk_ref to return.

Calibration ends in lock or in a fail flag, and busy clears then. The fail
flags are band fail, duty fail, ring fail and monitor out of limit. The last is
a fail flag once two monitor passes before the first lock of this calibration
end with a reading out of its limit, for example after you write a limit
tighter than the part can meet. Calibration then stops with the readings of the
second pass stored and monitor out of limit set, until you write a restart,
clear enable or change an enable. A single pass out of limit before lock is
followed by another pass, so a reading disturbed once does not end calibration.

Register port
-------------

The register port is 4-wire SPI in mode 0 (SCLK idle low, data sampled on the
rising edge and changed on the falling edge). A frame is 16 bits, MSB first,
framed by cs_n low: a read bit (1 to read), a 7-bit address and 8 data bits. A
write takes effect on the sixteenth rising edge. In a read, miso carries the
register from the falling edge after the eighth rising edge, and is low
otherwise. cs_n must return high between frames. A high cs_n sets a flag that
holds miso low and makes the next rising edge start the frame from an empty
count. The frame's first falling edge clears the flag and shift_out.

Values from the clk_ring domain (STATUS, BAND, the TRIM registers and the
monitor readings) are copied into a holding register on every clk_ring cycle
while cs_n is high, and held while it is low, so a read sees one consistent
snapshot. The copy stops within 3 clk_ring cycles of cs_n falling (17 ns at the
slowest clk_ring of a calibration), so the eighth falling SCLK edge must come
later than that, which any SCLK up to 100 MHz meets. Written registers cross the other way on a toggle that is
synchronised into the clk_ring domain, and take effect within 4 cycles. The
holding registers are reset with the clk_ring domain, so while enable is clear
STATUS reads 0x40, BAND 0x0F, every TRIM register 16 and every monitor reading
0. A ring that stops with enable still set leaves the last copy readable.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 10 38

   * - Register
     - Address
     - Access
     - Reset
     - Content
   * - CTRL
     - 0x00
     - rw
     - 0x71
     - control bits, below
   * - STATUS
     - 0x01
     - r
     - 0x40
     - status bits, below
   * - BAND
     - 0x02
     - rw
     - 0x0F
     - band in use (bits 3:0) and range in use (bits 6:4), or the forced ones
   * - TRIM_I_R, TRIM_I_F, TRIM_Q_R, TRIM_Q_F, TRIM_IB_R, TRIM_IB_F,
       TRIM_QB_R, TRIM_QB_F
     - 0x03 to 0x0A
     - rw
     - 16
     - 5-bit rise and fall trims in use, or the forced ones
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

Other addresses read 0 and ignore writes. BAND and the TRIM registers always
read the values in use. A value written to them is stored and used while force
band or force trim is set, so to read back what you wrote, set the force bit
first.

.. list-table::
   :header-rows: 1
   :widths: 10 24 10 56

   * - Bit
     - CTRL
     - Reset
     - Effect
   * - 0
     - enable
     - 1
     - bias enable; clear holds the calibration in reset and clears loss of
       lock
   * - 1
     - restart
     - 0
     - writing 1 restarts calibration and clears loss of lock; reads 0
   * - 2
     - force band
     - 0
     - skip both searches and use BAND as written; a failed check then sets
       band fail without a retry
   * - 3
     - force trim
     - 0
     - skip duty correction and use the TRIM registers as written
   * - 4
     - quadrature loop enable
     - 1
     - clear holds vq, from the end of the injection check and duty
       correction, where the loop settled during the check
   * - 5
     - duty loop enable
     - 1
     - clear skips duty correction with every trim at 16
   * - 6
     - monitor enable
     - 1
     - monitor passes repeat while set

.. list-table::
   :header-rows: 1
   :widths: 10 24 66

   * - Bit
     - STATUS
     - Meaning
   * - 0
     - lock
     - the lock output
   * - 1
     - loss of lock
     - sticky, cleared by a written restart or by clearing enable, never by
       the restart that follows a loss
   * - 2
     - band fail
     - no band locks, or the retry failed
   * - 3
     - duty fail
     - a search or a trim reached an end of its range
   * - 4
     - monitor out of limit
     - a stored reading exceeds its active limit, or, as a fail flag, two
       passes before lock were out of limit
   * - 5
     - no clock
     - no clk_ref edge in the last 8 cycles
   * - 6
     - busy
     - calibration in progress, set in reset; clear once calibration ends in
       lock or in band fail, duty fail, monitor out of limit or ring fail
   * - 7
     - ring stopped
     - sticky, cleared by restart, by clearing enable or by rst_n; set when
       the watchdog finds clk_ring still for 64 clk_ref cycles. With bits 0, 2, 3, 4 and 6 clear it
       reads as ring fail (``STATUS & 0xDD == 0x80``), the second stall
       before a lock, after which calibration stops until a restart

Cold start
----------

The budget is worked at 7.2 GHz, where a clk_ring cycle is 2.22 ns in lock. The
wait and the range search run at the ring frequency of each trial, 2.1 to
3.6 GHz. The times are those of a design run of the logic bench's cold_7g2 and
retry_7g2 cases on the model with the tt parameters in tests/cases (model, with
its parameters from schematic block and ring runs), counted from reset release.
The comparator offset conversion runs alongside the range search and adds no
time.

.. list-table::
   :header-rows: 1
   :widths: 62 18 20

   * - Step
     - clk_ring cycles
     - At 7.2 GHz
   * - reset synchroniser and bias wait
     - 18
     - 0.14 us
   * - range search, 3 trials of 4 + 32 cycles
     - 108
     - 0.28 us
   * - band search, 4 trials of 16 + 64 cycles and one neighbour counted
       (up to 2 neighbours, 480 cycles and 1.07 us, and where a pair
       straddles the clock 2 counts of 16 + 128 more, 288 cycles and
       0.64 us)
     - 400
     - 0.91 us
   * - injection check, 32 + 256 cycles, with duty correction alongside
     - (288)
     -
   * - duty correction, both searches of every phase, from injection on
     - 243
     - 0.54 us
   * - first monitor pass, 8 readings, from the end of duty correction
     - 306
     - 0.68 us
   * - lock, against 3 us
     -
     - 2.56 us
   * - a check that fails early, its band step and retry wait, and the duty
       steps held meanwhile
     - about 35
     - 0.08 us
   * - lock with one retry
     -
     - 2.68 us

A check fails as soon as its accumulator reaches ±2, so a failed check always
ends before the duty correction does, and the retry adds only the held part of
the duty correction. The band above the top band is always one of the trials,
so at most the two below it are counted. Counting both adds 0.18 us to these
figures, which leaves the retry case at about 2.86 us, and a straddling pair in
the retry case would take it past 3 us. No start of the logic bench's sweeps at
the three corners' model parameters compared a straddling pair, and their
latest locks were 2.633 us at tt (7.5 GHz, two neighbours counted), 2.742 us at
ss_hot and 2.518 us at ff_cold (design runs of benches/logic.py at commit
c05d441, model). Design runs of the model bench with that logic (schematic
block and ring runs, with the circuits of commit bbb0802) gave cold_start_us,
the retry case, of 2.596 us at tt, 2.914 us at ss_hot and 2.561 us at ff_cold,
with the 7.2 GHz start at 2.498, 2.751 and 2.430 us. The retry case at ss_hot
keeps 3% of margin.

Testbenches
-----------

The reset test (benches/reset.py) compiles the logic in Icarus with every input
driven, asserts reset and checks every output bit for x or z, once with the
clocks stopped, once after eight clock edges in reset and once after release
with the clocks running. It then stops the clocks, sets the register port's
frame flops unknown with cs_n high, as power-up leaves them, asserts reset
again and checks once more. It prints unknown_bits and checked_bits.

The logic bench (benches/logic.py) closes the logic's loops around the model,
whose parameters it takes from tests/cases/model_params_tt.svh, and prints PASS
or FAIL with the reason for each case, then failures and cases. The cold-start
sweeps take each corner's parameters from tests/cases/model_params_CORNER.svh
in their own simulation, and a corner whose file is missing or does not
compile fails every case of its sweep. A case that
starts from the state an earlier case left runs in the same simulation, and
fails when that state was not reached.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Passes when
   * - cold_7g2, cold_8g0, cold_8g8
     - lock comes within 3 us of reset release, holds for 0.2 us, STATUS
       shows lock with no fail, loss or no-clock bit, and the band in use is
       within 2.7% of the clock (every cold start prints this distance, and
       judges it unless a retry moved the band)
   * - retry_7g2
     - with the ring detuned half a band step beyond its lock range when the
       check starts, one retry moves the band one code slower and lock still
       comes within 3 us
   * - span_high, span_low
     - with a clock 10% beyond the fastest or slowest state, band fail is set,
       busy is clear and lock never rises
   * - offset_3sigma_pos, offset_3sigma_neg
     - with ±54 mV of comparator offset (above the 46 mV three sigma of the
       StrongARM's mismatch run), lock comes within 3 us and every phase is within 0.5% of
       50% duty
   * - centre_off_0 to centre_off_4
     - with the clock on the centre of the band nearest 8 GHz and 1, 2, 3 and
       4% off it (alternately above and below), lock comes within 3 us and the
       band in use is within 2.7% of the clock
   * - drift_2pct
     - after centre_off_4, the clock drifts 2% further from the band in use,
       staying inside 7.2 to 8.8 GHz, and lock holds through 2.5 us
   * - monitor_fail
     - with LIMIT_QUAD written to 1 before enable, under every reading the
       loop's residual leaves, calibration ends with monitor out of limit set,
       busy clear and lock never high
   * - duty_fail
     - with a 200 mV comparator offset, beyond the rdac's reach, calibration
       ends with duty fail set, busy clear and lock never high
   * - loss_kept_by_relock, loss_cleared_by_restart, loss_cleared_by_enable
     - after a loss of lock and the automatic restart, STATUS reads lock with
       loss of lock set; a written restart, or clearing and setting enable
       after a further loss, leaves lock with loss of lock clear
   * - slow_beat
     - as the clock glides 8% at 2% a microsecond, lock falls when the
       bench's own count of clk_ref against clk_ring, taken from the check's
       count start with the crossing's three-cycle delay, stands at ±2, and
       loss of lock is set
   * - clock_stop
     - lock falls within 8 cycles of the clock stopping, and no clock and loss
       of lock are set
   * - limit_duty_monitor_on, limit_quad_monitor_on, limit_duty_monitor_off,
       limit_quad_monitor_off
     - a limit written one below the largest reading takes effect in the same
       cycle as lock falls, loss of lock and monitor out of limit are set, lock
       stays low through a new calibration with the monitor off, and returns
       once the limit is raised. The quadrature cases first clear the
       quadrature loop enable and, from the readings at the held vq, step vq
       to 3 ps of centre error, under the default limit of 32 (3.9 ps at
       8 GHz), so that a reading lies above zero and lock holds
   * - phase_0 to phase_7
     - with the clock started at eight phases spread over a clk_ref period and
       the nearest band forced, the count check passes and lock comes within
       1.5 us
   * - ring_stop_relock
     - with the model ring dropped into its common-mode state after lock, lock
       falls before the kick, the kick comes at least 64 clk_ref cycles after
       the last clk_ring toggle and lasts 32, qrst is high in it, lock returns
       within 3 us of its end, and STATUS shows lock and ring stopped
   * - ring_stop_twice
     - with the ring stopped after lock and again 0.3 us after the kick's end,
       the second kick is followed by 2 us with no third kick, lock low, the
       range and band still, and STATUS showing ring stopped and not busy
   * - gap_band_search, gap_injection_check
     - with a 200 ns gap in the forwarded clock during the band search or the
       check's count, band fail never rises and lock comes within 3 us of the
       clock's return with no fail, loss or no-clock bit
   * - enable_duty, enable_force_trim, enable_monitor
     - clearing duty loop enable, setting force trim (with the trims in use
       written as the forced ones) or clearing monitor enable after lock drops
       lock within 0.2 us, restarts calibration (injen falls), sets loss of
       lock, and lock returns within 3.2 us of the write
   * - force_trim_decision
     - force trim taking effect while the duty search of a restart waits on a
       comparator decision, lock still comes within 3 us of the restart, the
       monitor ends a pass in the microsecond after, and STATUS reads 0x01
   * - between_1 to between_4
     - a cold start midway, by frequency ratio, between the centres of two
       neighbouring bands of the range that a start near 7.4, 7.9, 8.3 or
       8.7 GHz ends in locks within 3 us in one of the two bands; the retry
       count is printed
   * - quad_loop_off
     - with the quadrature loop enable cleared after reset release and vq
       moved 40 mV off where the check releases the pump, vq has moved less
       than 2 mV over the last 32 cycles when qhold rises, which is after the
       check has passed, vq is held within its last swing (0.1 mV allowed,
       since the frozen ripple corner belongs to the cycle in progress), lock comes within
       3 us, vq moves less than 0.1 mV in the 1 us after lock with qhold high
       and STATUS reads 0x01, and with the enable set again qhold falls, lock
       holds and vq runs within 2 mV of where it settled. The bench prints vq
       settled, held and running
   * - straddle_nearer_fast, straddle_nearer_slow
     - with the model's lock range narrowed to a tenth of a band step once the
       range is found, and the clock 0.35 of a step from the faster or the
       slower band of the pair around 8 GHz, the search compares the pair over
       128 cycles and picks the nearer band
   * - sweep_CORNER_7g2 to sweep_CORNER_8g8, for tt, ss_hot and ff_cold
     - a cold start every 0.1 GHz from 7.2 to 8.8 GHz at that corner's model
       parameters locks within 3 us on a band within 2.7% of the clock,
       retried or not. Each start prints its band's distance from the clock,
       its lock time and its band trials, and each corner its worst distance
       and latest lock
   * - registers
     - on the logic alone, every register reads its reset value (STATUS 0x40)
       with the clocks stopped, STATUS reads 0x40 once they run, and every
       writable register reads back what was written

Every case also fails on a failed model assertion or a lock pulse of zero
width. While lock is high, the bench reads the monitor registers and STATUS
through the register port, frame after frame, and a case fails if the lock
output stayed high through the read of a register beyond the limit the bench
last wrote, or if STATUS read lock before and after a pass of readings of
which one was beyond it.

Logic blocks
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Function
   * - ourquad_logic
     - top level, codes in use, output registers
   * - ourquad_reset_sync, ourquad_sync
     - reset synchroniser and two-stage synchroniser
   * - ourquad_refcount
     - clk_ref counter in its own domain, Gray crossing and decode
   * - ourquad_search
     - range and band search and the choice of the nearest band
   * - ourquad_offset
     - conversion of the comparator offset against rdac
   * - ourquad_check
     - injection check, count accumulator and no clock
   * - ourquad_sequencer
     - calibration order, retry, band fail, monitor fail, busy, lock and loss
       of lock
   * - ourquad_compare
     - comparator port shared by the offset conversion, the duty loop and the
       monitor
   * - ourquad_duty
     - duty correction
   * - ourquad_monitor
     - monitor conversions, stored readings and the limit comparison
   * - ourquad_spi
     - SPI frames and the SCLK-domain registers
   * - ourquad_regsync
     - register crossings into the clk_ring domain and the read snapshot
   * - ourquad_pkg
     - the duty-code mapping and the rounding of means
