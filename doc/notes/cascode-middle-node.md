# Middle node of the switch stack at rest

With the cascode gate at VCAS, M2's gate stands further above the drain than its threshold at every corner, so M2 rests in its linear region and the middle node sits at the drain voltage, which is VDD through L1. At the fast corner the middle node rested at 1.31 V. The gate's rising edge then coupled through M1's gate-drain capacitance before M1 conducted, and a hand run of the whole network at the fast corner with a 96 ps gate pulse reached 1.44 V across M1, above the 1.32 V limit. The same run gave 1.32 V at the typical corner.

With the cascode gate at 1.55 V in the same fast run, M2 rested in saturation, the middle node rested at 1.08 V and peaked at 1.21 V, and Vpp fell from 2.0 V to 1.6 V. The cascode gate must therefore come from a thick-oxide replica that holds the middle node near 0.9 to 1.0 V at every corner instead of from VCAS itself.
