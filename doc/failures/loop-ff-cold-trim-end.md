# Duty trims at the end of their range at ff_cold

With vq held at mid-rail at ff_cold, range 2 band 6 (the state of the loop bench in the CI run of commit ba2f521), the model's trims (I 20/13, Q 29/3) gave duty 53.44% on I and Ib and 50.39% on Q and Qb. The duty loop's algorithm then found 30/2 for I and Ib and 31/2 for Q and Qb, and from the run with those trims 31/2 on every phase. A rise trim of 31 is the top of its range, so the duty loop's search ends there and the chip would flag a duty fail. Those trims gave 49.94 to 50.11% duty and rising edges 0.418 ps off quadrature (design runs of design/held_midrail.py at ff_cold, schematic, recorded in the note on the loop held at mid-rail).

## Cause

Not found. At the model's trims the buffered I and Ib pulses are 3.4% of a period longer than 50%, and removing that takes 10 more rise codes and 11 fewer fall codes of about 0.41 ps. From the base trims (16/16) the found trims are 15 rise codes up and 14 fall codes down, so the pair has one code left. The model's trims were found for 50%, so at this state the model's duty is about 3.4% off the transistors' for I and Ib. Neither the ring's own duty nor the buffers' input duty was read in these runs.

## Attempts

1. Band 4, the band the earlier search picked, in the same runs: from the model's trims the duty was 52.26% on I and Ib, and the duty loop's trims were 27/6 and 27/5, inside their range. With them the duty was 49.86 to 50.02% and the rising edges 0.020 ps off (design runs of design/held_midrail.py at ff_cold with `--band 4`, schematic). So the band the new search picks costs the duty loop its margin at this corner, as it costs the loop its lock range (design failure "Phase order lost at ff_cold with the band the new search picks"). The band choice was not changed here.

The limit is not missed in these runs, because 31/2 still gave duty within 50 ±0.11%, but the duty loop would flag the search's end. This stays open.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
