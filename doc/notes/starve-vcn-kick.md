# Starve device kicking vcn

With the starve device on top of the starve stack (drain at the starved node, switch below it to VSS), the late delay was far longer than the mirror current predicts. The shaper bench at tt showed vcn falling from 0.60 V to 0.42 V while the starved node fell, and the late edge then took 261 ps with the mirror alone. The source of the starve device is the node between it and the switch, which drops by about 0.6 V when the switch closes, and its gate-source capacitance (16 um by 1 um) pulls vcn down against the 340 fF of decoupling. The starve current collapses with it.

The starve devices now sit at the rails with their sources on VDD and VSS, and the switches sit between them and the starved node. Only the small drain swing couples into vcn, and the decoupling was raised to 20 um by 20 um (about 600 fF). The same change brought the late delay with the mirror alone from 261 ps to 92 ps at tt. The charge shared into the node between the switch and the starve device is now a fixed part of the delay, and the unstarved copy has the same order so that it cancels.
