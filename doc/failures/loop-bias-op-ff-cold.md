# Bias operating point that failed at ff_cold with the redesigned pump

The loop bench solves an operating point of the bias, skew, pump, receivers, injection and ring before every whole-deck run, and starts the transient from it. With the pump of branch qpump-null-loop, that point failed at ff_cold (`python3 benches/loop.py --corner ff_cold --workers 2` on branch swap-trial, design run, schematic, vq 0.3527 V, range 2 band 6). Dynamic and true gmin stepping, source stepping and the transient start all failed, every node came out as nan, and the bench stopped after the model's calibration with no loop figure. The same step converged at tt and ss_hot on this branch, and at every corner with the product's pump.

## Cause

The detector is not placed in this deck, so up and dn reach only the pump's gates and have no DC path. The product's pump converged with them floating, but the redesigned pump does not at ff_cold. The pump's block runs already give every node 1 Gohm for the same reason at ff_cold.

## Fix

The bias deck now carries `.option rshunt=1e9`. Two copies of the failed deck, one with that option and one with up and dn tied to ground, both converged, and their bias currents agreed within 11 uV on ibias (0.35846 and 0.35847 V). The ss_hot and tt runs in "Loop with up and dn exchanged at the pump" were made before the change. The ff_cold figures there were made after it.
