# Joined fingers and the gate resistance of each instance

Magic writes each finger of the drawn core as a transistor of its own, about 1100 in all, and a shaper run with that netlist took 2 min 48 s against about 20 s on the schematic. scripts/merge_fingers.py joins the fingers again before the benches simulate the core. Its first version joined all fingers with the same model, nets and length into one instance, for example the whole 3675 um cascode with ng=725.

The extracted transmitter then gave 0.64 V at tt (`signoff sim signoff/rieta.toml pulse --corner tt`) against 2.54 V on the schematic. M1 switched, but the drain came back up to 1.1 V while M1 was still on. With Magic's coupling capacitors removed from the netlist the result stayed the same, so the devices themselves differed. The kit's PSP parameters hold a fixed gate resistance for each instance (RGO of 35 ohm in the thick-oxide device), so one instance put the whole cascode gate behind it, and the cascode's gate followed the middle node down through its own gate capacitance while M1 turned on. A transient of 735 um of cascode with its source stepped from 1 V to 0.05 V, at 1.7 V gate and 1.2 V drain, carried 83 mA 20 ps after the step as five 147 um instances and 33 mA as one instance of the same width, although both carry the same DC current.

The script now reads the schematic and joins the fingers into exactly the schematic's instances, each with its finger count (25 cascode instances of 29 fingers, 13 switch instances of 38, and so on). The extracted transmitter then gave 2.34 V at tt against 2.54 V on the schematic.

The join is not neutral either way. With the fingers as Magic writes them (1869 devices), the cascode's gate sits
behind about 0.05 ohm of the model's fixed resistance instead of about 1.4 ohm. `make unjoined` (2026-12-24, 17 min
29 s on one thread) ran the pulse bench at tt on that netlist and gave 2.907 V into 50 ohm and a cascode drain-source
peak of 1.884 V, against 2.445 V and 1.574 V on the joined netlist in the sign-off run of 51cbbf2 on the same machine.
The other corners and the shaper bench were not run on the unjoined netlist. The extraction holds capacitance only, so
no wiring resistance of the gate strap bounds the single-finger case, and the datasheet now says which netlist its
extracted figures hold for.
