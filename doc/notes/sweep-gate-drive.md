# Gate drive of the optimum-load sweep

The sweep and the Bode-Fano bench drive tx_pa_core's combiner from step sources and look for the load that takes the most energy from the stack. They drove the combiner through six sg13g2_inv_16 on each input and set the step spacing for 90 ps at VDD/2 on the switch gate. Once the extracted core loaded the gate, that pulse reached only 0.74 V at the slow corners, so the stack hardly turned on, the energy still rose at 60 ohm and neither row had a value at slow.

Two changes were made. The steps now reach the combiner through the transmitter's own tapers (tx_driver) on the switched and decoupled supply of tx_supply, as in the chip, so the combiner sees its real input edges. The spacing is the narrowest that gives a whole pulse (top at 90 % of VDD) at least 90 ps wide, because the combiner and inverter 6 need more than 90 ps to reach the rail at slow, as they do in the transmitter. The calibration run was lengthened from 0.7 to 1 ns, since the widest spacing ends after 0.7 ns at slow.

Runs on the extracted core, `signoff sim signoff/rieta.toml fano --corner CORNER --samples 0 -j 1` (the fano bench runs the sweep first):

| corner | spacing rule | gate width | gate top | ropt | fractional bandwidth with C1 |
|---|---|---|---|---|---|
| tt | 90 ps through six inv_16 | 90 ps | about 1.0 V | 9.53 ohm | 3.12 |
| slow | 90 ps through six inv_16 | 90 ps | 0.74 V | none (peak at 60 ohm) | none |
| slow_hot | 90 ps through six inv_16 | 90 ps | below 0.97 V | 46.65 ohm | 0.636 |
| tt | whole pulse, six inv_16 | 130.7 ps | 1.080 V | 5.12 ohm | 5.81 |
| slow | whole pulse, six inv_16 | 151.9 ps | 0.972 V | 9.29 ohm | 3.19 |
| tt | whole pulse, through tx_driver and tx_supply | 90.0 ps | 1.180 V | 5.77 ohm | 5.16 |
| slow | whole pulse, through tx_driver and tx_supply | 103.6 ps | 0.991 V | 14.88 ohm | 1.99 |
| slow_hot | whole pulse, through tx_driver and tx_supply | 102.5 ps | 0.979 V | 18.24 ohm | 1.63 |

The first three rows are from the last sign-off run before the change. The last three are the bench as it now stands, and the rows ropt_inside and fano_band hold at tt, slow and slow_hot. signoff marks them as met on the schematic, because tx_driver and tx_supply are schematic blocks.

The match bench runs the same sweep for its optimum load, so it needs tx_driver and tx_supply in its cell list too. Its AC decks copy the lead instances of rieta_tx, which scale with the parameter lead since the review run with doubled leads, and they now set lead to 1. `signoff sim signoff/rieta.toml match --corner tt --samples 0 -j 1` then gave an optimum load of 5.77 ohm and a worst return loss in the band of 7.34 dB with the switch on and 4.43 dB with it off, both at 10.49 GHz.
