# Driver leakage in sleep at the fast corner

The sleep bench at fast (ff, 1.32 V, 85 C) gave 5.30 uA, of which 5.25 uA from VDD, against the specification's 5 uA. It was run on the schematic within the clean run of `signoff run signoff/rieta.toml --only faults -j 2`. The other corners gave 0.44 to 0.58 uA.

In sleep the early step is low and the late step high, so the combiner's early NMOS (300 um), inverter 6's PMOS (550 um) and half of each taper's devices are off with the full supply across them. These were widened so that the gate pulse reaches 90% of VDD at slow, and their leakage at fast took the driver past its 2.5 uA share. The fix planned for this case is a thick-oxide header on the driver's supply, opened in sleep, with a pull-down that holds the switch gate at VSS. It is not built, so the sleep row stays unmet at fast.
