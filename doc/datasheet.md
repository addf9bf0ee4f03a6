# ourquad datasheet

## What it is

ourquad is receive-clock IP for the die-to-die link of an accelerator chiplet, on the ASAP7 predictive PDK. It takes the forwarded clock at 7.2 to 8.8 GHz and gives the lane samplers four phases at half that rate, I, Q, Ib and Qb, 90 degrees apart with 50% duty cycle. You get it as an analog macro (`circuits/ourquad.sp`, hand-written SPICE) and its calibration logic (`logic/`, SystemVerilog, top module `ourquad_logic`), which you place beside the macro and connect port to port.

| Condition | Value |
|---|---|
| Process | ASAP7 predictive PDK, LVT FinFETs |
| Supply | 0.7 V ±5% |
| Temperature | -40 to 125 °C |
| Forwarded clock | 7.2 to 8.8 GHz, differential, driven from a 50 ohm source |
| Outputs | I, Q, Ib and Qb at 3.6 to 4.4 GHz, each loaded by one StrongARM sampler input |
| Sign-off corners | tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C) and ff_cold (0.735 V, -40 °C), with resistors and capacitors spread by 20% over the corners |

The divider is a two-stage pseudo-differential ring injection-locked at its tails. Each stage is a starved inverter pair with a cross-coupled latch. Two AC-coupled inverter receivers with resistive feedback square up the forwarded clock, and the injection pair steers one current source into stage A's tail on one clock phase and into stage B's tail on the other, so the ring locks at half the clock with its four nodes in quadrature. This follows the multi-phase injection principle of programmable ring injection-locked dividers (Yu et al., "Sub-mW Multi-GHz CMOS Dual-Modulus Prescalers Based on Programmable Injection-Locked Frequency Dividers", 2008, Section II). A 3-bit starve range, set by a current DAC in the bias block, and a 4-bit capacitor band in each stage set the free-running frequency. The logic searches both at start-up.

The quadrature loop acts after the ring. A quadrature delay cell (qdelay) follows each stage and drives that stage's two output buffers. It is the ring stage's starved topology without injection, reset or band capacitors. The detector (qdet), XOR gates on the four phases, drives the charge pump (qpump), which integrates on vq, and the skew block steers a copy of the range current between the two cells, so raising vq speeds one cell and slows the other. The ring never sees vq, so its frequency and lock do not move with the loop.

The loop sits after the ring because the injection pins each stage's crossings. An earlier design skewed the starve current between the two ring stages. In lock, that skew moved the stages' common mode and duty rather than their pulse centres. Its gain at the outputs changed sign between corners, so no wiring of the pump was negative feedback at every corner, and its reach stayed well short of the 10 ps preset (design failure "Quadrature skew inside the ring"). With vq at mid-rail the symmetric ring is already close to quadrature (the record "Loop held at mid-rail"), so the cells only have to trim what mismatch and loads add. Their reach is traded against duty. Only part of a cell's delay follows its starve current, because the ring's slow edges set the rest, and a slowed cell's outputs shift in common mode, which the buffers' fixed threshold turns into duty error (design failure "Quadrature delay cells short of reach with duty held").

Each output buffer has a 5-bit rising-edge trim and a 5-bit falling-edge trim, binary-weighted switched MOS capacitors on an internal delay node, and a higher code delays that edge. Four two-section RC averagers (duty_det) give each phase's duty cycle as a voltage. The logic reads them through a multiplexer with a chop swap (sense), an 8-bit R-2R reference DAC (rdac) and a StrongARM comparator, and searches each phase's trims by successive approximation.

The monitor is a separate averaged XOR (mon_xor) of one adjacent phase pair at a time. The logic reads it and the four duty averages against rdac through the same comparator, turns the readings into a duty error for each phase and a rising-edge spacing error for each adjacent pair, and keeps lock low while any reading is beyond its limit.

TSPC dividers give the logic two clocks. clk_ring is I divided by 8 and clk_ref is the forwarded clock's receiver output divided by 16, so in lock both run at a sixteenth of the forwarded clock. The logic runs on clk_ring, which keeps running when the forwarded clock stops, and counts clk_ref against it. A watchdog on clk_ref kicks a stopped ring. You reach the registers through a 4-wire SPI port.

## Ports

### Analog macro

The ports of `.subckt ourquad`, in netlist order.

| Port | Direction | Meaning |
|---|---|---|
| ckp, ckn | input | Forwarded clock, differential. Each leg has its own AC-coupled receiver, so the pads need no DC bias. |
| i, q, ib, qb | output | The four phases at half the forwarded clock, rising in the order I, Q, Ib, Qb. Each drives one lane sampler besides the macro's own detector, monitor and divider inputs. |
| en | input | Bias enable. Low turns off the range DAC and the starve, injection and pump references, so the ring stops. The receivers have no enable. After en rises, the bias holds the ring differential through its reset for a fixed delay before letting it run. |
| kick | input | While high, holds both ring stages differential through their reset switches, so a ring stopped in its common-mode state starts again when kick falls. |
| injen | input | Injection enable. Low parks the injection pair, with each stage's tail taking half the source current, so the stages' mean currents do not move when injection starts. |
| qhold | input | High freezes the pump and holds vq. |
| qrst | input | High ties vq to the mid-rail reference and freezes the pump. |
| vq | analog | The pump's output and loop capacitor, brought out so that a testbench can preset and observe it. Leave it unconnected in use, because any load adds to the loop capacitance. |
| band_t0 to band_t14 | input | Band code, thermometer. band_t*k* is high when the band is above *k*. Each high line switches one capacitor pair into both stages, so a higher band is slower. |
| range_t0 to range_t6 | input | Starve range, thermometer. range_t*k* is high when the range is above *k*. Each high line adds a group of units to the range current, so a higher range is faster. |
| trim_rise0 to trim_rise19 | input | Rising-edge trims, 5 bits a buffer, LSB first. Lines 0 to 4 serve I, 5 to 9 Q, 10 to 14 Ib and 15 to 19 Qb. A higher code delays the rising edge. |
| trim_fall0 to trim_fall19 | input | Falling-edge trims, laid out as trim_rise. A higher code delays the falling edge. |
| sel0 to sel2 | input | Comparator input select, sel0 the LSB. Codes 0 to 3 compare the duty average of I, Q, Ib or Qb with rdac, 4 the monitor average with rdac, 5 the mid-rail reference with rdac, and 6 and 7 the reference with itself. |
| chop | input | High swaps the comparator's two inputs. |
| mon_sel0, mon_sel1 | input | Monitor pair, mon_sel0 the LSB. Code 0 is I to Q, 1 Q to Ib, 2 Ib to Qb and 3 Qb to I. |
| dac0 to dac7 | input | rdac code, binary, dac7 the MSB. The output is 3vdd/8 + code·vdd/1024. |
| cmp_clk | input | Comparator clock. The StrongARM precharges while it is low and decides on its rising edge. |
| cmp_outp, cmp_outn | output | Comparator decision, held in an SR latch until the next one. cmp_outp is high when the selected input is above the other (with chop low, the average above rdac), and cmp_outn is its complement. |
| clk_ring | output | Logic clock, I divided by 8. |
| clk_ref | output | Counted clock, the ckp receiver's output divided by 16. |
| vdd, vss | supply | 0.7 V supply and ground. |

### Logic

The ports of `ourquad_logic`. Bit *k* of each logic bus drives line *k* of the macro bus of the same name, and `cmp` takes cmp_outp.

| Port | Direction | Width | Reset | Meaning |
|---|---|---|---|---|
| clk_ring | input | 1 | | Logic clock, from the macro's clk_ring. |
| clk_ref | input | 1 | | Counted clock, from the macro's clk_ref. |
| rst_n | input | 1 | | Asynchronous reset, active low. Release it while SCLK is idle. |
| sclk, cs_n, mosi | input | 1 each | | Register port. |
| miso | output | 1 | 0 | Register port data, driven low outside a read. |
| cmp | input | 1 | | Comparator decision, from cmp_outp. |
| enable | output | 1 | 1 | CTRL bit 0, to en. |
| kick | output | 1 | 0 | Watchdog kick, to kick. |
| range_t | output | 7 | 0 | Starve range in use, thermometer, to range_t0 to range_t6. Reset is range 0. |
| band_t | output | 15 | all ones | Band in use, thermometer, to band_t0 to band_t14. Reset is band 15, so the ring starts in its slowest state. |
| injen | output | 1 | 0 | To injen. |
| qhold | output | 1 | 1 | To qhold. |
| qrst | output | 1 | 1 | To qrst, also high while kick is high. |
| trim_rise, trim_fall | output | 20 each | 16 on every phase | Trims in use, bits 5*p* to 5*p*+4 for phase *p* in the order I, Q, Ib, Qb. |
| sel | output | 3 | 0 | To sel0 to sel2. |
| chop | output | 1 | 0 | To chop. |
| mon_sel | output | 2 | 0 | To mon_sel0 and mon_sel1. |
| dac | output | 8 | 128 | To dac0 to dac7. Reset puts rdac at mid-rail. |
| cmp_clk | output | 1 | 0 | To cmp_clk, high for one clk_ring cycle for each decision. |
| lock | output | 1 | 0 | Lock flag, the same as STATUS bit 0. |

The reset test (benches/reset.py) checks that every output is known after reset, with the clocks stopped and with them running, and also when the register port's frame flops start unknown with cs_n high. The logic is to be timed with both clocks at 800 ps, the constraint that the calibration guide gives. No constraint file or flow for it is built yet.

## Registers

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x71 | Control bits, below. |
| 0x01 | STATUS | r | 0x40 | Status bits, below. |
| 0x02 | BAND | rw | 0x0F | Band in bits 3:0 and range in bits 6:4. Reads the values in use. A write sets the forced values. |
| 0x03 | TRIM_I_R | rw | 16 | Rising-edge trim of I in bits 4:0. Reads the trim in use. A write sets the forced trim. |
| 0x04 | TRIM_I_F | rw | 16 | Falling-edge trim of I, as TRIM_I_R. |
| 0x05 | TRIM_Q_R | rw | 16 | Rising-edge trim of Q, as TRIM_I_R. |
| 0x06 | TRIM_Q_F | rw | 16 | Falling-edge trim of Q, as TRIM_I_R. |
| 0x07 | TRIM_IB_R | rw | 16 | Rising-edge trim of Ib, as TRIM_I_R. |
| 0x08 | TRIM_IB_F | rw | 16 | Falling-edge trim of Ib, as TRIM_I_R. |
| 0x09 | TRIM_QB_R | rw | 16 | Rising-edge trim of Qb, as TRIM_I_R. |
| 0x0A | TRIM_QB_F | rw | 16 | Falling-edge trim of Qb, as TRIM_I_R. |
| 0x0B | MON_DUTY_I | r | 0 | Duty error of I, signed, in 1/1024 of the period, positive when the phase is high for more than half the period. |
| 0x0C | MON_DUTY_Q | r | 0 | Duty error of Q, as MON_DUTY_I. |
| 0x0D | MON_DUTY_IB | r | 0 | Duty error of Ib, as MON_DUTY_I. |
| 0x0E | MON_DUTY_QB | r | 0 | Duty error of Qb, as MON_DUTY_I. |
| 0x0F | MON_QUAD_IQ | r | 0 | Rising-edge spacing error from I to Q, signed, in 1/2048 of the output period. |
| 0x10 | MON_QUAD_QIB | r | 0 | Rising-edge spacing error from Q to Ib, as MON_QUAD_IQ. |
| 0x11 | MON_QUAD_IBQB | r | 0 | Rising-edge spacing error from Ib to Qb, as MON_QUAD_IQ. |
| 0x12 | MON_QUAD_QBI | r | 0 | Rising-edge spacing error from Qb to I, as MON_QUAD_IQ. |
| 0x13 | LIMIT_DUTY | rw | 26 | Limit on the magnitude of each duty reading. |
| 0x14 | LIMIT_QUAD | rw | 32 | Limit on the magnitude of each quadrature reading. |

Other addresses read 0 and ignore writes. Unused bits read 0. Because BAND and the TRIM registers always read the values in use, you read back what you wrote only while force band or force trim is set.

| Bit | CTRL | Reset | Effect |
|---|---|---|---|
| 0 | enable | 1 | Bias enable. Clear holds the calibration logic in reset and clears loss of lock and ring stopped. |
| 1 | restart | 0 | Writing 1 restarts calibration and clears loss of lock and ring stopped. Reads 0. |
| 2 | force band | 0 | Skip both searches and use BAND as written. A failed injection check then sets band fail without a retry. |
| 3 | force trim | 0 | Skip duty correction and use the TRIM registers as written. |
| 4 | quadrature loop enable | 1 | Clear runs the loop-disabled mode, in which vq is held once the injection check has passed and the duty correction has ended. |
| 5 | duty loop enable | 1 | Clear skips duty correction with every trim at 16. |
| 6 | monitor enable | 1 | Monitor passes repeat while set. |

| Bit | STATUS | Meaning |
|---|---|---|
| 0 | lock | The lock output. |
| 1 | loss of lock | Sticky. Set when lock falls after it has been asserted, and cleared only by a written restart or by clearing enable, never by the restart that follows the loss. |
| 2 | band fail | The chosen band is off the target by more than 2 counts of 64, or the injection check failed with no retry left. |
| 3 | duty fail | A duty search or a trim reached an end of its range. |
| 4 | monitor out of limit | A stored reading exceeds its limit, or, as a fail flag, two monitor passes before lock ended out of limit. |
| 5 | no clock | No clk_ref edge in the last 8 clk_ring cycles. |
| 6 | busy | Calibration in progress, set in reset. Clear once calibration ends in lock or in a fail flag. Outside ring fail it also reads 1 while the watchdog holds lock low. |
| 7 | ring stopped | Sticky. Set when the watchdog kicks the ring. With bits 0, 2, 3, 4 and 6 clear it reads as ring fail (`STATUS & 0xDD == 0x80`). |

A duty reading is the duty error in steps of 1/1024 of the period. A quadrature reading is the rising-edge spacing error of a pair in steps of 1/2048 of the output period, so you convert it to time by multiplying by the output period over 2048. The logic forms it from the pair's XOR reading, which gives the spacing of the pulse centres, less the duty difference of the two phases from the same pass (MON_QUAD_XY = pair reading − (MON_DUTY_Y − MON_DUTY_X) for the pair X to Y, where X rises first), held to -128 to 127. A reading is within its limit when its magnitude is at most the limit. The reset limits are the specification's duty and mismatch quadrature tolerances plus the tolerance it allows the monitor, taken at 8.8 GHz for the quadrature, where a step is smallest. You can write tighter limits for screening.

### Register port

The register port is 4-wire SPI in mode 0. SCLK idles low, data is sampled on the rising edge and changed on the falling edge. A frame is 16 bits, MSB first, sent while cs_n is low.

| Bits, in the order sent | Content |
|---|---|
| 1 | 1 to read, 0 to write |
| 2 to 8 | address |
| 9 to 16 | write data, ignored in a read |

A write takes effect in the SCLK domain on the sixteenth rising edge. A frame that ends sooner writes nothing, and further edges in the same frame are ignored. In a read, miso carries the register from the falling edge after the eighth rising edge. It is driven low at every other time, including while cs_n is high, so a shared miso line needs a gate outside the IP. cs_n must return high between frames, because a high cs_n clears the frame.

STATUS, BAND, the TRIM registers and the monitor readings live in the clk_ring domain. They are copied into a holding register on every clk_ring cycle while cs_n is high and held while it is low, so a read sees one consistent snapshot. The copy stops within 3 clk_ring cycles of cs_n falling, so the eighth falling SCLK edge must come later than that, which any SCLK up to 100 MHz meets. STATUS bits 0, 6 and 7 also depend on the watchdog, whose state is held on clk_ref in the same way. Written registers cross into the clk_ring domain on a toggle through a synchroniser and take effect within 4 cycles. If the ring stops with enable set, reads return the last copy. While enable is clear the clk_ring domain is held in reset, so STATUS reads 0x40, BAND 0x0F, the TRIM registers 16 and the monitor registers 0, while CTRL and the LIMIT registers read what was written.

## Calibration sequence and timing

The logic brings the receive clock into lock from reset without a register write. It runs the same sequence after reset, after a restart written to CTRL, after a loss of lock and after a watchdog kick. Waits and windows are counted in clk_ring cycles unless a clk_ref count is named.

### Reset and range search

rst_n is asynchronous. It is released into the clk_ring and clk_ref domains through their own synchronisers, so the logic leaves reset two cycles after the first clock edges. At reset the ring is in its slowest state (range 0, band 15), injection is parked and vq is held at mid-rail through qrst. Calibration waits 16 cycles for the bias, and stays at its start while no clock is set.

The range search then holds band 8, turns injection on and sets the 3-bit range code from the MSB over three trials. Each trial waits 4 cycles after the code changes and counts clk_ref over a 32-cycle window. A ring at half the forwarded clock counts 32, and the trial bit is kept while the count is above 32, because the ring is then still slow. At the same time the logic converts the mid-rail reference against rdac (sel 5) by 8-step successive approximation, once with chop low and once with chop high. The two codes null the comparator's offset in each chop state, and the duty correction compares against them. With force band set, the conversion runs at the start of the injection check instead.

### Band search

The band search runs with injection on and vq held at mid-rail. It sets the 4-bit band code from the MSB over four trials, each a 16-cycle wait for the ring to pull in and a 64-cycle window. A band that locks counts exactly 64, so the trial bit is kept while the count is 64 or less, because the ring is then locked or still faster than the target. The search ends on the slowest band that locks (the top band), or on the slower of the two bands around the clock when none locks.

The bands next to the top band are then counted over 64 cycles each, after the same 16-cycle wait, where their counts are not known from the trials. The band is chosen as follows.

| Counts | Band chosen |
|---|---|
| the top band runs fast and the one above slow, neither exact | both counted again over 128 cycles after a 16-cycle wait each, then the nearer by frequency ratio, the faster where they are equally near |
| the top band runs fast and the one above is missing or not slow | the one with the smaller count error |
| the top band locks and the one below runs fast | the top band |
| the top band and the one below lock, and the next below runs fast | of this locked pair, the one on the side whose outer band is nearer by frequency ratio, the faster where they are equally near |
| three bands lock | the middle one |
| even band 0 runs slow | band 0 |

A band that counts W + e over a window of W runs at W / (W + e) of half the clock, so two bands are ranked by (W + e_fast)(W + e_slow) against W², and the slow one is nearer where the product is smaller. A missing outer band at either end of the code range counts as the farther one. Band fail rises when the chosen band is off the target by more than 2 counts of 64.

### Injection check and retry

Injection stays on in the chosen band, and qhold and qrst fall, which releases the quadrature loop. The check waits 32 cycles for the ring to move to its lock phase and the loop to settle. It then clears an accumulator, adds the increase of the clk_ref count and subtracts one on every cycle, and passes when the accumulator has stayed within ±1 for 256 cycles. It fails as soon as the accumulator reaches ±2.

When the check fails, the band steps one code towards the count, to a lower code when the accumulator is positive because the ring is then slow. vq returns to mid-rail for the 4-cycle step, and the check runs again from its 32-cycle wait. The duty correction is held through the step and the wait and then repeats the step it was in. There is one retry. If it also fails, or the band is already at the end it would step past, or force band is set, band fail rises and calibration stops with lock low until you write restart.

### Duty correction

Duty correction starts with the injection check and runs alongside it. Each phase has a signed duty code from -32 to 31. A code c of 0 or more gives rise trim 16 - c//2 and fall trim 16 + (c+1)//2, and a code below 0 gives rise 16 + (1-c)//2 and fall 16 - (-c)//2. Each code step therefore moves one edge trim by one step, alternating between rise and fall, and a positive code lengthens the high time.

Each phase's code is found by two 6-step successive approximations, one with chop low and one with chop high, against rdac at the offset-nulling code of that chop state. A trial bit is kept while the average is below the reference. The two searches share a trial until their kept bits differ. The first trial waits 40 cycles from the start of injection, and each later trial waits according to the largest code move.

| Largest code move | 32 or more | 16 | 8 | 4 | 2 | 1 |
|---|---|---|---|---|---|---|
| Wait before deciding, cycles | 32 | 26 | 22 | 16 | 11 | 6 |

The four phases search independently and share the comparator, which takes the lowest open request on every other cycle (sel and chop set, cmp_clk high for one cycle, cmp read in the cycle after the pulse). The offset conversion takes the comparator ahead of the duty correction and the monitor. The phase's duty code is the mean of its two searches' codes, with a half rounded towards zero. Duty fail rises when either search ends at an end of its code range or the mean code puts a trim at 0 or 31. Calibration then ends and lock is never asserted. With force trim set the trims come from the TRIM registers, and with duty loop enable clear every trim stays at 16. In both cases the duty correction is skipped.

### Quadrature loop

The pump runs whenever qhold and qrst are both low. The logic releases both at the start of the injection check and keeps them low from then on, unless the loop-disabled mode below holds vq. qrst is high in reset, during both searches, during a retry's band step and during a kick, and holds vq at mid-rail then.

### Monitor pass and lock

The monitor starts when the duty correction ends, or when the check's wait ends if the correction is skipped. Its first pass waits 14 cycles for the last trims to settle, and later passes follow at once. A pass takes eight readings in the order pair I to Q, duty I, pair Q to Ib, duty Q, and so on. Each reading is two 8-step conversions against rdac, one with chop low and one with chop high, 16 decisions in about 35 cycles. The reading is the mean of the two codes less 128, with a half rounded towards zero. The four quadrature readings are stored together at the end of the pass. Passes repeat while monitor enable is set, and with it clear the stored readings stand.

Lock, in STATUS and on the lock output, is asserted while all of these hold:

- the injection check has passed and its accumulator is within ±1,
- band fail and duty fail are clear, and the duty correction has ended or is skipped,
- the first monitor pass of this calibration is complete, or monitor enable is clear,
- every stored reading is within its limit,
- the watchdog is not holding lock low.

Every stored reading is compared with the limits on every cycle, so lock falls in the same cycle in which an out-of-limit reading is stored or a lower limit takes effect. Once lock has been asserted, lock falls, loss of lock is set and calibration starts again from the 16-cycle wait when the accumulator reaches ±2, when clk_ref stops (which takes the accumulator to -2 within three cycles) or when a reading goes out of its limit. No clock is set after 8 cycles without a clk_ref edge. Changing the duty loop enable, force trim or monitor enable after lock also restarts calibration from the top and sets loss of lock. Before lock such a change runs the check, duty correction and monitor again in the band already found.

### Fail flags

Calibration ends in lock or in a fail flag, and busy clears then. The fail flags are band fail, duty fail, monitor out of limit and ring fail. Monitor out of limit becomes a fail flag when two monitor passes before the first lock end with a reading out of its limit. A single pass out of limit is followed by another. After band fail, duty fail or monitor out of limit, calibration stays stopped until you write restart, clear enable or change the duty loop, force trim or monitor enable.

A forwarded clock beyond the tuning span at the corner leaves no band in lock, so band fail rises, busy clears and lock never rises. The logic bench tests this with clocks 10% beyond each end of the span. Note that the IP has no time reference of its own, so a clock outside 7.2 to 8.8 GHz but within the span will lock.

### Watchdog

The watchdog runs on clk_ref and watches a heartbeat count of clk_ring. If it sees no clk_ring edge for 64 clk_ref cycles (192 after enable rises or after a kick ends, which allows for the bias holding the ring), it raises kick for 32 clk_ref cycles. kick holds both ring stages differential and, through qrst, resets vq to mid-rail. Lock is held low from the stall until the clk_ring domain has seen the kick. Calibration then starts again from the top, and loss of lock is set if lock had been asserted. Ring stopped is set at the kick. A second stall before the ring has locked since the last kick is a ring fail. No further kick is given, calibration stays at its start, and STATUS reads as ring fail until you write restart or clear enable.

### Loop-disabled mode

With quadrature loop enable clear, calibration runs as above and the pump still runs from the start of the injection check, so vq settles with the trims in use. qhold rises in the first cycle in which the check has passed and the duty correction has ended or is skipped, and vq then stays where the loop settled. qhold rises at a fixed phase of the pump's ripple, so vq is held at a corner of its swing rather than at its mean. qrst behaves as with the loop enabled, so a retry resets vq and the pump settles again through the repeated check. Clearing the bit after lock raises qhold at once, and setting it again releases qhold, in both cases without a restart and without moving lock. The figures of this mode are given under Results.

### Cycle counts

These are the RTL's counts, in clk_ring cycles unless marked.

| Step | Cycles |
|---|---|
| reset synchronisers | 2 |
| bias wait | 16 |
| range search | 3 trials of 4 + 32 |
| comparator offset conversion | 16 decisions, alongside the range search |
| band search | 4 trials of 16 + 64 |
| neighbour counts | 0 to 2 of 16 + 64 |
| straddle recount | 2 of 16 + 128, only when the top band and the one above straddle the clock |
| injection check | 32 + 256 |
| retry | 4 for the band step, then the check again |
| duty correction | 40 before the first trial, then 6 to 32 before each decision |
| monitor pass | 14 before the first pass, then 8 readings of 16 decisions |
| no clock | 8 without a clk_ref edge |
| register write into the clk_ring domain | within 4 |
| watchdog stall | 64 clk_ref cycles, 192 after enable rises or a kick ends |
| watchdog kick | 32 clk_ref cycles |

## Results

Every figure below simulates the schematic, or the model with its parameters from schematic runs, in the CI run of commit 06bc5a9 (`.ci/run` in a clean clone, 8 cores) unless a row names another run. The CI runs of commits 65a1e72 and c4d24bd printed every figure that this section takes from that run again, unchanged. Nothing is drawn or extracted, so no figure includes layout parasitics beyond the 0.15 fF wire load on every local net.

### Ring and injection

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | start | Run |
|---|---|---|---|---|---|---|
| tt | 6.753 | 9.413 | 5.64 | +0.13 | locked 1.61 ns after `ring_rst` falls | ring bench, CI run of commit 06bc5a9, schematic |
| ss_hot | 6.890 | 9.115 | 5.80 | -0.60 | locked 2.74 ns after the fall | ring bench, CI run of commit 06bc5a9, schematic |
| ff_cold | 6.883 | 9.243 | 6.16 | +0.20 | locked 1.61 ns after the fall | ring bench, CI run of commit 06bc5a9, schematic |

The specification asks for a contiguous locked range from at most 7.2 GHz to at least 8.8 GHz and at least 1% of overlap between adjacent bands.

### Tuning span

| Corner | Forwarded clock, slowest to fastest state | Run |
|---|---|---|
| tt | 2.88 GHz (range 0 band 15) to 14.77 GHz (range 7 band 0) | ring bench, CI run of commit 06bc5a9, schematic |
| ss_hot | 2.41 to 12.14 GHz | ring bench, CI run of commit 06bc5a9, schematic |
| ff_cold | 3.99 to 18.97 GHz | ring bench, CI run of commit 06bc5a9, schematic |

A clock outside 7.2 to 8.8 GHz but inside this span can lock, because the IP has no time reference of its own.

### Model

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant | Run |
|---|---|---|---|---|---|
| tt | 2.672 | 2 | 0 | 4.89 ns | model bench, CI run of commit 06bc5a9, model with parameters from schematic runs |
| ss_hot | 2.656 | 2 | 0 | 11.54 ns | model bench, CI run of commit 06bc5a9, model with parameters from schematic runs |
| ff_cold | 2.758 | 2 | 0 | 2.77 ns | model bench, CI run of commit 06bc5a9, model with parameters from schematic runs |

The cold start is the worst of starts at 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry, which is the longest at every corner, against 3 us. It includes the range and band search, the injection check, the duty correction and the first monitor pass.

### Closed loop on transistors

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | vq settled | phase_order | model_settle_error_pct | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 10.52 | 0.055 (0.128) | 49.76 to 49.78% | 0.3506 V | 1 | 6.4 | loop bench, CI run of commit 06bc5a9, schematic |
| ss_hot | 1 | 7.59, under the 9 ps asked | 0.183 (0.170) | 49.74 to 49.77% | 0.3289 V | 1 | 46.2, over the 20% allowed | loop bench, CI run of commit 06bc5a9, schematic |
| ff_cold | 1 | 10.54 | 0.051 (0.036) | 50.00 to 50.03% | 0.3677 V | 1 | 2.5 | loop bench, CI run of commit 06bc5a9, schematic |

The quadrature error is the largest deviation of the four rising-edge spacings from a quarter period over 64 output cycles, against 1.5 ps, and the duty is held to 48.5 to 51.5%. Each quad_error figure is one loop-bench run's, at that run's own state and trims at 8 GHz. At other states and trims the loop settles with a larger static error of the Q and Qb edges, inside the 1.5 ps limit but not always inside the 0.75 ps stretch. The loop's settling time constant was 4.60, 21.77 and 2.70 ns on the transistors at tt, ss_hot and ff_cold.

### Power

| Corner | power_mw | Run |
|---|---|---|
| tt | 0.417 | loop bench, CI run of commit 06bc5a9, schematic |
| ss_hot | 0.410 | loop bench, CI run of commit 06bc5a9, schematic |
| ff_cold | 0.456 | loop bench, CI run of commit 06bc5a9, schematic |

Power is the mean supply current of the IP's transistor blocks times vdd in the closed-loop run, without the lane samplers and the clock sources, against 4 mW at tt. The logic's power is not estimated yet, because its flow is not built.

### Quadrature actuator block run

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| I-to-Q centre gain, straight-line fit over the five levels (ps/V) | +56.5 | +27.4 | +72.6 |
| largest over smallest step gain, one sign | 1.68 | 1.81 | 2.17 |
| reach inside the pump's range (ps) | -10.93, +10.65 | -5.51, +4.96 | -13.65, +13.46 |
| largest duty move of any output over that reach | 0.78% | 0.75% | 0.81% |
| loop sign | negative feedback | negative feedback | negative feedback |
| smaller cell swing at the pump's ends (V) | 0.560 | 0.513 | 0.596 |
| time constant from a 2 ns free run of the pump | 6.01 ns | 16.65 ns | 3.20 ns |
| time constant from the loop bench's pump run | 4.38 ns | 10.01 ns | 2.71 ns |

The first six rows and the free-run time constant are the model bench's own curve of the skew, the qdelay cells and the buffers with their loads and the real detector and pump, in the CI run of commit 06bc5a9 (schematic). The last row is the loop bench's in the same run. The plan asks for ±13 ps of reach, at most ±0.5% of duty move, extremes of gain within 3:1 and a time constant of 3 to 12 ns.

### Loop-disabled mode

| Case | vq settled | vq held | vq running again | Run |
|---|---|---|---|---|
| 8 GHz, CTRL written 0x61 (quadrature loop disabled), tt model parameters | 0.3628 V mean over the last 32 cycles before qhold, 0.3553 to 0.3701 V | 0.3700 V, lock 2.337 us after reset release | 0.3628 V mean with the loop enabled again, 0.3554 to 0.3701 V | logic bench case quad_loop_off, CI run of commit 06bc5a9 and design run at commit 87e61d0 with the same figures, on the model with the parameters of the model bench run at commit b84713e |

With vq held, the four quadrature readings 1 us after lock were 7, -10, 11 and -9 steps of 1/2048 of the output period, +0.85, -1.22, +1.34 and -1.10 ps at 8 GHz. The model's pump ripple is about 15 mV peak to peak on vq, and qhold caught vq 7 mV above its mean, which the readings show. On the transistors the loop bench's held window gives the same mode's effect directly: with vq held at its settled value the quadrature error is the figure quad_error_held_ps in the loop table above.

## What is not built or not met

Nothing is drawn or extracted, so every figure comes from the schematic or the model, and the logic has not been through a synthesis or place-and-route flow. Sign-off stays open while any row of the specification is unmet or has no bench, and each such item is kept with its reason, and its best figure where there is one, in the sign-off pending list (`signoff/pending`). The items stand below as that list gives them.

| Item | What stands |
|---|---|
| quad_step | 7.59 ps at ss_hot against at least 9 ps, because the qdelay cells reach only about ±5 ps inside the pump's range there, so the 10 ps preset runs vq to 0.05 V |
| model_agreement | 46.2% at ss_hot against at most 20%: the transistor loop leaves the preset outside the pump's range slowly (21.8 ns fitted against the model's 11.7 ns) |
| quad_error_mismatch, mismatch_seeds | fails on the built circuit, because the bias's vsn reference is a single-device copy. With the specification's mismatch, samples at tt already lose an output or need more duty correction than the trims reach. The fixed-seed mismatch bench is not built, so no figure is given |
| monitor_duty, monitor_quad | the monitor bench is not built |
| flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_derate, flow_period | the logic's OpenROAD flow is not built |
| noise | the noise budget is not built |
| fault-circuit, fault-layout | the planted ring-netlist and flow faults are not written |
| actuator-reach | ±13 ps of reach is met at ff_cold only (about ±10.8 ps at tt, ±5.2 ps at ss_hot) |
| actuator-duty | each output's duty moves 0.75 to 0.81% over the pump's range against ±0.5% |
| actuator-tau | the loop's time constant is 2.71 ns at ff_cold against 3 to 12 ns |
| actuator-seeds | the I-to-Ib and Q-to-Qb spacings over 10 seeds are not measured at every corner |
| crossing-ff_passive_high-actuator | the actuator block run did not reach its decks at that crossing |
| loop-bench-budget, ring-bench-budget, model-bench-budget, logic-bench-budget | the benches run over the plan's time and instance-ns budgets |
| vq-ripple | the running-against-held difference is 0.32 ps at ss_hot against 0.1 ps |
| case-chop-dead-zone, case-monitor-limits, case-band-temperature, case-outer-band-tie | bench cases not yet built, or a search tie no sweep start has met |
| ring-disabled-loads, ring-rst-while-disabled | with en low the ring nodes float and ring_rst stays low, against the plan |

The loop-bench figures are those of the CI run of commit 06bc5a9 (schematic), and `signoff/pending` gives each row's runs and recorded attempts in full.

## Plots

![Lock transient at tt](lock_transient.png)

The lock transient comes from the closed run of the loop bench's design run at tt at commit 51a56a6 (schematic), whose circuits equal those of commit 06bc5a9, drawn by benches/lock_plot.py from that run's own waves (`make lock-transient` makes the run afresh and draws it). The preset holds the I-to-Q spacing 10.5 ps off quadrature until vq is released at 11.5 ns, and the spacing then settles within 0.1 ps of quadrature by about 30 ns without overshoot.
