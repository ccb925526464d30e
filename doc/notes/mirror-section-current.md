# Current of the bias mirror section

A block run of tx_bias alone with the bench's PMOS reference mirror, enable high, gave 7.3 uA at tt and 8.6 uA at fast from VDD through the supply-scaled resistor and the vcp mirror, against the section's 6 uA share. The vcp branch (1 um by 5 um against a 1 um by 1 um diode) carried 3.7 uA, more than the return edge needs.

The vcp mirror device was lengthened to 12 um and the resistor to 420 um, and the starve device was retuned to hold the width at tt. The same run then gave the following, and below 1 nA from VDD in sleep at every corner.

| corner | resistor | vcp branch | IREF pin above vcn |
|---|---|---|---|
| tt | 3.1 uA | 1.6 uA | 0.015 V |
| slow | 2.1 uA | 1.8 uA | 0.067 V |
| slow_hot | 2.1 uA | 1.5 uA | 0.046 V |
| fast | 4.1 uA | 1.6 uA | 0.011 V |
