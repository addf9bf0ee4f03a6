# Starve skew that moved only the duty cycle

With the latch NMOS sourced at the tail, the behavioural loop deck (design/loop_behavioural.sp at tt, band 9, 8 GHz) showed the I to Q rising-edge spacing moving by about 170 ps/V with vq while the XOR duty stayed at 50.0 to 50.2%. The rising and falling spacings moved by equal amounts in opposite directions, so the pulse centres, which the detector balances, did not move.

The cause is that more tail current both speeds the starved pull-down and strengthens the tail-sourced latch NMOS that the unstarved pull-up must overcome. The stage's switching instant stays where the injection puts it and only the edge shapes change.

The fix sources the latch at the rails, so the starve sets the drive against a fixed latch and moves the switching instant. The centre gain became about 50 ps/V at the balance point and the behavioural loop settled from a 5 ps offset to 0.2 ps.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
