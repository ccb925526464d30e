# Order of the starve stack

With the switch above the starve device, the node between them is held at VSS while idle and has the starve device's whole drain capacitance on it. When the switch closed, charge sharing dropped the starved node by 30 to 45% at once, which left only a small swing to the next inverter's switching point and made the delay depend mainly on that point.

The starve device now sits on top, drain to the starved node, with the switch below it to VSS. The drain capacitance then only adds to the node's own load, and the charge drawn into the gate when the device turns on is taken up by the decoupling on vcn.
