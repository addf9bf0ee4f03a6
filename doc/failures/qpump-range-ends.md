# Pump currents apart at the ends of the vq range

The first full switching run (design/qpump_slope.sp at tt) was balanced at mid-rail but gave net slopes of +2.3 mV/ns at vq = 0.15 V and -3.4 mV/ns at 0.55 V, which is 5% and 7.5% of up and down current mismatch. The follower alone (design/qpump_amp.sp) was 11 mV high at 0.15 V and 16 mV low at 0.55 V, because only one input pair conducts there and its one-fin mirror sat in its knee at the output. The replica amplifier compared the replica node with vd and so added the follower's error to its own, and its PMOS pair could not raise vpg above its tail at low vq, which left the replica node 38 mV high at 0.15 V.

Three changes fixed it. The mirrors became four long fins, which brought the follower within 4.5 mV over the range. The replica amplifier now compares with vq and is built with diode loads and a mirror-only output, so vpg can sit near 0.4 V with either pair conducting, and the replica node then tracks vq within 2 mV. The sink and source arrays became four and eight units wide at 0.5 and 0.25 uA a unit, which cut the knee's sensitivity to a drain error by about 40% (design/qpump_knee.sp at tt). In the final design the same deck gives +0.42 and -0.24 mV/ns at the range ends, which is 0.9% and 0.5% of mismatch.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
