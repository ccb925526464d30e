# Supply sag during the pulse

While M1 conducts, L1 draws its current from the VDD decoupling, and the inner supply (VDD against VSS at the macro) sags. The shaper bench, which feeds L1 from the inner VDD as the top level does, showed the following minimum of VDD against VSS during the pulse.

| corner | nominal VDD | minimum during the pulse |
|---|---|---|
| tt | 1.20 V | 1.00 V |
| slow | 1.08 V | 0.99 V |
| slow_hot | 1.08 V | 0.98 V |
| fast | 1.32 V | 1.08 V |

The late step crosses the last taper stage, the combiner and inverter 6 while the supply is low, so the trailing edge of the gate pulse is slowed and the width grows. At the slow corners the sag also takes most of the margin between the inner supply and the required top of 90% of VDD, so the gate pulse needs a longer window there before its top is reached.

The effect was measured by adding an ideal capacitor between VDD and VSS in a copy of the shaper bench, with the design of the first shaper commit. With 300 pF added the widths fell from 119, 113, 100 and 90 ps to 106, 103, 94 and 83 ps at tt, slow, slow_hot and fast, and the top at slow rose from 1.04 V to 1.06 V. With 75 pF added they were 111, 107, 97 and 86 ps.

The inverter supply decoupling in tx_pa_core was raised from 6 pF to 37.6 pF (ten 50 um units), which the combiner and inverter 6 need for their own 4 pC per pulse. The rest of the sag comes from the switch current and belongs to the decoupling at L1, whose 37.6 pF of MIM and slow thick-oxide MOS capacitors leave about 0.2 V at tt. The gate width therefore depends on the stack's current and on that decoupling, and it must be measured again when either changes.
