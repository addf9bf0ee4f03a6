# Closed-loop run that never locked

In the CI sign-off run at tt with every wire load doubled (benches/loop.py, schematic), the three 10 ns locked runs at band 9 all locked, but the closed-loop run reported locked = 0. Its output period wandered between 254 and 304 ps for the whole 56.5 ns, during the 20 ns hold and after release.

The skew gain measured in the locked runs was only 39 ps/V of I to Q rising-edge offset, so the 10 ps preset asked for vq = 0.63 V. That skews the two stages so far that the ring leaves lock, and once the ring is unlocked the XOR no longer measures quadrature, so the loop cannot bring vq back.

The bench now keeps the preset within 60 mV of mid-rail and says so when it clips. The quadrature step row then reads a few ps and stays pending until the skew reaches 10 ps inside the lock range (see the note on the skew range).

A design run of the closed-loop run alone at tt, with the CI run's band and trim codes and the preset clipped to 0.41 V (schematic), held the ring near lock and settled the quadrature error to 0.52 ps and the duty to 49.93 to 49.99%. It still read locked = 0: the loop's error had fallen only to 13% of its step when the last 64 cycles began, so I drifted 1.58 ps against ck in them and the period ratio was 104 ppm off. The loop's time constant was well above the plan's 8 ns. Cq is now 5 fF, and the clipped closed-loop run at tt locks (loop bench in the CI sign-off run, schematic) (see "Quadrature loop too slow for the closed-loop run").
