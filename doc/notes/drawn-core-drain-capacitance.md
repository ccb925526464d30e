# Drain capacitance of the drawn core

The first extraction of the drawn tx_pa_core at the merged sizes (M1 1225 um, M2 3675 um) added about 0.6 pF on D that the schematic does not have: 0.28 pF to vgc, 0.26 pF to mid and 0.05 pF to VSS (`make extract`, Magic's coupling capacitors in build/extracted/tx_pa_core.spice). The stack's own drain capacitance is about 1.5 pF and C1 is 0.14 pF, so the drain node grew by more than a third.

The pulse bench at tt, with the same shaper and network, gave 2.30 V on the schematic (`signoff sim signoff/rieta.toml pulse --corner tt --schematic`) and 0.64 V with the extracted core (the same command without `--schematic`), with 28% in band. M1 still switched (the middle node fell below 0.5 V for about 100 ps), but the drain fell only to 0.65 V instead of 0.36 V, so the voltage across L1 and its current stayed small, and the network was detuned.

A single 147 um cascode block drawn alone gave 8.7 fF from drain to gate and 9.6 fF from drain to source, about 0.06 fF for each micrometre of width. Drawing the drain strips in Metal1 at the PCell's own 0.16 um instead of the widened 0.21 um changed the drain-to-gate figure by less than 1%, so it comes from the PCell's contacts and Metal1 beside the gate poly and scales with the width. Taking the sources down in Metal1 instead of Metal2 had already cut the drain-to-middle coupling from 324 fF to 172 fF at the earlier 2400 um cascode.

The network must therefore be chosen with this capacitance on D. The short stack bench carries it as an estimated load that scales with M2's width, and C1 absorbs what it can.
