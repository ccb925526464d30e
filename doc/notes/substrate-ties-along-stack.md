# Substrate ties along the switch stack

The kit's latch-up rule LU.b allows at most 20 um from each part of N+ diffusion outside an N-well to a substrate
tie. In tx_pa_core the cascode (M2) half rows have no taps of their own: they lie between the switch (M1) half rows,
whose instances carry taps along their bottom edges. The switch instances stand at a wider pitch than the cascode
instances (7 and 6 switch instances against 13 and 12 cascode instances in the two halves), and each switch half row
ends before its cascode half row (by 26 um in the lower half and 48 um in the upper), so the switches' own taps leave
parts of both cascode half rows more than 20 um from any tie. The kit's KLayout deck flags a diffusion region only
where no part of it comes within 20 um of a tie, and each cascode diffusion region has some part near a switch tap,
so its deck passes that drawing.

Cause: ties drawn only under the switch instances, with the cascodes relying on them at a pitch that does not match.

Fix: layout/pa_core.py lays a row of ptap1 ties in line with the switch taps along the whole stack, in every gap
between the switch instances and on to the end of the cascode rows (`ties_along`), under the VSS bars that already
run there. Each cascode half row then lies between its tie row and the drain bus, and its far edge is 12.8 um from the
tie row by the drawing's dimensions. The ties are wires to VSS in LVS and add no device; the extracted core's
coupling capacitances moved in their fourth or fifth digit (three capacitors of the joined netlist, `make extract`
before and after).
