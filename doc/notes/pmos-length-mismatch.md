# Mismatch of minimum-length PMOS in the shaper

The first shaper used 0.13 um devices throughout and showed a width sigma of 6 ps at 1.08 V and -40 C. A 30-seed run of single devices at that condition gave the reason. The PMOS current spread at full gate drive is about 2.7% at 0.13 um whether the device is 2 um or 8 um wide, because the kit's 2 nm length spread dominates at that length. At 0.2 um it falls to 1.3%. The NMOS spread at 0.13 um is set mainly by area and halves from 2 um to 8 um.

In block runs every PMOS whose edge sets the pulse width (the gate inverter, both first stages, both second stages and the NOR) was moved to 0.2 um, and the NMOS stayed at 0.13 um with more width. The tx_shaper in the repository still has 0.13 um PMOS devices, so this fix is not carried over yet. A copy inverter skewed with a 0.5 um NMOS had added 6 ps on its own, so no device in the timing path is kept narrow for skew.
