# Sequencer netlist pin order

The SPICE netlist that Yosys writes with `write_spice` orders each instance's pins by the cell's liberty or blackbox ports and leaves the supplies out. The kit's subcircuits take their own order with VDD and VSS last (`sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS`), so such a netlist connects the wrong nets without any warning from ngspice.

The flow therefore writes the synthesised design as JSON, and `scripts/seq_netlist.py` places every pin by name in the order of the kit's `.subckt` line, adds VDD and VSS as the first two ports, and fails on an unknown cell, an unconnected input or a constant. A transient of `build/rieta_seq.spice` on the kit's transistor cells (`tests/cases/seq_spice_check.sp`) confirms the wake-up count and the asynchronous clear.
