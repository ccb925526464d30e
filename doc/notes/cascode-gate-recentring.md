# Cascode gate bias for the 3675 um cascode

## What was seen

After the mirror section was rebuilt and M2 grew from 2400 to 3675 um, the bias bench (`signoff sim signoff/rieta.toml bias --corner tt,slow,slow_hot,fast --samples 0 --schematic`) missed three rows, and the pulse bench at fast (`signoff sim signoff/rieta.toml pulse --corner fast --samples 0 --schematic`) showed a large dip of vgc.

| figure (schematic) | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| vgc 50 ns after bias_en, off settled (%) | 7.3 | 14.2 | 15.2 | 3.7 |
| middle node at rest (V) | 1.112 | 0.971 | 1.047 | 1.119 |
| VCAS current awake (uA) | 3.4 | 0.96 | 2.2 | 6.5 |
| vgc dip in the pulse (V) | | | | 0.143 |
| M1's peak, pulse bench (V) | | | | 1.164 |

## Causes

A copy of the bias deck that saves the replica's nodes and the branch currents of the replica, the follower and the sink was run at every corner. The sink carried 1.7 uA at tt and 2.2 uA at fast instead of about 10 uA. Its bias copies vcp through a 0.3 um by 0.5 um thin-oxide device, and the rebuilt vcp diode carries only about 1.5 uA, so vsn's diode got 0.24 uA. M2 then ran at a fifth of the replica's current density, and the middle node rested about 0.1 V high.

The replica's leg was mirrored from vcn through a 0.3 um by 6 um thin-oxide device. Against the new 1 um by 1 um diode it carried 0.39 uA at tt and 0.96 uA at fast, and the follower's source five times that, so VCAS drew 6.5 uA at fast.

vgc's decoupling grew from 75 to 90 pF behind the same 180 ohm pull-up. At slow the pull-up also started late, because the boost level shifter's 0.5 um by 1 um loads raised its output only 6 to 12 ns after bias_en, and vgc reached 1.46 V of 1.71 V at 50 ns.

The dip comes from the kit model's fixed 35 ohm gate resistance in every thick-oxide instance. Each of the seven 9.1 pF MOS capacitors on vgc charged through 35 ohm (about 320 ps), so during the pulse only the MIM part and a fraction of the bulk held vgc.

## Fix

- The sink's bias device is 1.8 um wide, so the sink carries 8.0 to 9.3 uA over the four corners.
- The replica's leg is a 1 um by 4 um thick-oxide device on vsn, a quarter of the sink's bias diode. The replica then carries 0.22 to 0.33 uA at tt, slow_hot and fast and runs at nearly the sink's density (2.1 against 2.4 nA per um at tt).
- The thick-oxide diode under the replica is 1 um wide, so the replica's source rests at 0.97 V at tt and 0.81 V at fast.
- The level-shift diode is 20 um wide. At 0.3 uA the 10 um diode left the replica's drain at its source at fast in a run with a wider stack, which put the replica in its linear region.
- The follower's source is 10 um by 2 um, ten times the replica's current (2.4 uA at tt, 3.1 uA at fast).
- The boost level shifter's loads are 1 um by 0.45 um, the window's rhigh resistor is 45 um long instead of 75 um, and the pull-up resistor is 110 ohm. The shorter window keeps the RC step at fast from passing the replica's lower value.
- The bulk capacitance on vgc is 120 instances of 150 um (0.7 pF each, about 25 ps through 35 ohm), 84 pF beside the 26 pF of MIM, so 110 pF in all and about 15 times M2's gate capacitance.

## Result

| figure (schematic) | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| vgc settled (V) | 1.629 | 1.694 | 1.613 | 1.420 |
| vgc 50 ns after bias_en, off settled (%) | 0.4 | 8.5 | 6.6 | 0.7 |
| vgc 150 ns after bias_en, off settled (%) | 0.4 | 0.1 | 0.6 | 0.1 |
| middle node at rest (V) | 0.984 | 0.922 | 0.963 | 0.917 |
| VDD current awake, whole tx_bias (uA) | 5.9 | 5.1 | 4.7 | 7.0 |
| VCAS current awake (uA) | 2.94 | 0.65 | 2.64 | 3.75 |
| VDD and VCAS current asleep, larger (nA) | 0.4 | 0.3 | 0.7 | 5.6 |

At fast the pulse bench gives 1.014 V for M1's peak and 0.047 V for vgc's dip. The peak is the resting middle node (0.916 V) plus 0.098 V from the switch gate's rising edge, which couples through M1's gate-drain capacitance before M1 conducts. Before the fix the same split was 1.069 V plus 0.095 V, so the edge's share does not depend on the rest point. Vpp at fast was 2.197 V before, 1.962 V with the lower vgc alone and 2.124 V once the bulk capacitance was split.

At slow_hot (`signoff sim signoff/rieta.toml pulse --corner slow_hot --samples 0 --schematic`) the dip fell from 0.096 V to 0.038 V, the middle node at rest from 1.063 V to 0.960 V and M1's peak from 1.155 V to 1.052 V, and Vpp rose from 1.347 V to 1.382 V, although vgc rests 0.05 V lower.

## Wake-up at slow

The wake-up bench at slow (`signoff sim signoff/rieta.toml wakeup --corner slow --samples 0 --schematic`) gives 186.0 ns before and after the fix, against a 180 ns target. The pulse fired at release, 116.6 ns after EN, swings 0.673 V against 0.810 V for the next pulse (0.668 V against 0.766 V before the fix), so only the second pulse counts as settled. vgc is within 0.3% of its settled value 100 ns after bias_en at slow in the bias bench, and the first pulse is the same with either bias, so the short first pulse does not come from the cascode gate.

## vgc at VCAS at slow_hot

vgc rests at 1.613 V at slow_hot, 0.10 V under VCAS, and 0.05 V lower than before the fix. The replica's rest point moves almost equally at tt and slow_hot (1.629 V and 1.613 V), so a stack that lifts slow_hot by 0.1 V lifts tt by the same amount, and tt's middle node would rest near 1.08 V, above its 1.05 V row. The middle node at slow_hot itself would also rest near 1.06 V with vgc at 1.71 V and the 8 uA sink.

Two stacks of two thick-oxide diodes in place of the thick and thin pair were run in the copy of the bias deck. With 1 um and 4 um diodes at L 1 um the replica's source rested at 1.18 V at tt and 1.16 V at fast, nearly equal, where the thick and thin pair gives 0.97 V and 0.81 V. With 6 um and 24 um diodes the replica's source still rested at 1.134 V at tt and the replica asked for 1.765 V, close to VCAS. That would hold tt at VCAS with its middle node above 1.05 V, so the thick and thin pair was kept. A larger sink lowers the middle node at a given vgc and would allow a higher replica value at slow_hot, at about 0.12 pJ per pulse for every 1 uA at a 10 MHz rate.
