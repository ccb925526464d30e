# Gate resistance of the thick-oxide cascode

The kit's sg13_hv_nmos model places a fixed gate resistance of 35 ohm in every instance, and the resistance is not divided by the number of fingers. A single 1500 um cascode therefore charges its gate through 35 ohm into several picofarads. With a 90 ps trapezoid on M1's gate and the cascode gate at 1.8 V, such a device carried only about a third of the current that the same width delivers when it is split, and the energy into the load fell accordingly.

M2 is built as ten repeated 150 um instances (ng=30), which settle in about 20 ps. Every wide thick-oxide device in the design must be split into instances of about 75 to 150 um for the same reason. With M1 at 500 um, M2 split this way, an ideal 90 ps trapezoid on M1's gate and a resistor behind an RF choke, the stack delivered 4.6 pJ per pulse at 10 to 12 ohm at the typical corner, 1.96 pJ at 2 ohm and 4.3 pJ at 20 ohm.
