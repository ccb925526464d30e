# Energy per pulse with the bias settled

The energy row allows 40 pJ per pulse at 10 MHz at tt. The energy bench now counts energy at the macro's pins and fires its five triggers 2 us after EN, and with main's tx_bias (commit 5945317) it reads 40.99 pJ, so the row is missed. The sign-off run before these changes gave 40.56 pJ, counted at the bench's sources with the bench mirror's diode leg included, on pulses that came within 0.6 us of EN while vgc was near 1.48 V.

All figures below come from the extracted core, `signoff sim signoff/rieta.toml energy --corner tt --samples 0`, on the same deck. Only tx_bias differs between the columns.

| part (pJ per pulse) | tx_bias of 8486055, vgc 1.51 V | tx_bias of 5945317, vgc 1.65 V |
|---|---|---|
| through L1 | 18.90 | 20.51 |
| rest of VDD | 18.55 | 18.67 |
| VCAS | 0.53 | 0.61 |
| IREF | 1.20 | 1.20 |
| total | 39.19 | 40.99 |

The settled cascode gate is the cause. Almost all of the extra energy, 1.6 pJ, is drawn through L1, which fits a stack that conducts harder in the switch window with its cascode gate 0.14 V higher. Vpp rises with it, from 2.426 V to 2.444 V in the pulse bench at 2 us. The rest of VDD, mostly the driver, hardly moves.

No fix is made here. The circuits are unchanged on this branch, and the energy row stays open with the figure above.
