# Shaper output and the wire loads

With the NOR's PMOS at 4 um and NMOS at 1 um, the shaper bench gave 101 ps at the switch gate at the typical corner, yet the whole transmitter fired no pulse. The top level carries estimated wire loads of 6 fF on the shaper output and 15 fF on the driver output, which the shaper bench did not have. With them the NOR output only reached 1.02 V as a triangle, and the taper removed it.

The NOR devices were doubled (PMOS 8 um, NMOS 2 um), the shaper bench now carries the same wire loads as the top level, and the starve device was set again to 3.8 um (102.5 ps at tt, 95.4 ps at slow and 93.4 ps at fast in the shaper bench, schematic). The pulse bench then gave 1.80 V at the typical corner.
