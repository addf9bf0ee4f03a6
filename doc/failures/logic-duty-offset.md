# Duty fail from the comparator offset

With ±25 mV of comparator offset the duty correction ended in duty fail at tt, because one chopped search clipped at code 0, while ±15 mV passed (design review of the repair work, finding 55). Each chopped search sees the phase's duty error plus or minus the offset, and 25 mV is 3.6% of duty at 0.7 V. Widening each search to span three sigma of offset would need 8 to 14% of duty range against the trims' ±4.6% at ff_cold and two more steps (finding 60).

## Fix

The offset is nulled before the duty correction. While the band search leaves the comparator idle, the logic converts the mid-rail reference against rdac (sel 5) in both chop states, and the duty correction compares each average with rdac at the code of its chop state, so each search sees the duty error alone. The conversion takes 16 decisions and runs beside the range search, so it adds no time to the cold start.

The StrongARM's own mismatch run (design run of design/strongarm_offset.sp at tt, schematic, dvt_sigma 0.015, header seeds 1 to 20 with eight comparators each) gave an input-referred offset sigma of 15.4 mV over 160 comparators, so three sigma is 46 mV. With ±54 mV the logic bench's offset_3sigma_pos and offset_3sigma_neg cases lock with every phase within 0.5% of 50% duty. A 200 mV offset, beyond rdac's ±87 mV, ends in duty fail with busy clear (duty_fail).
