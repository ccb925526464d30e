# No pulse at the slow corner in the whole transmitter

At ss, 1.08 V and -40 C the shaper bench gave 95 ps at the switch gate, but in the whole transmitter the driver output reached only a 100 ps pulse and the switch gate 0.68 V, so no pulse formed (pulse bench, Vpp 0.077 V). The width sits on the cliff described in the note on the switch gate taper, where a few picoseconds at the shaper output decide between a full pulse and none. The same cliff gives the width spread of 25 to 132 ps over mismatch at 1.08 V and -40 C.

A wider starve setting restores the slow corner only by pushing the typical width past 105 ps. The fix is a pulse formed after the taper, with two edge chains meeting at the switch gate, or a shaper width that follows the corner. Until then the slow rows stay open.
