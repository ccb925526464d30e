# Cascode gate replica and wake-up

## Design

The cascode gate (vgc) is set by a thick-oxide replica of M2 in tx_bias. The replica is a 120 um sg13_hv_nmos at L 0.45 um in 5 um fingers, as M2. Its source sits on a stack of one thick-oxide and one thin-oxide diode that stands for the middle node's rest point, and its drain holds the level-shift diode of the follower (20 um sg13_hv_pmos). The replica's gate node (rep) is therefore the gate voltage that M2 needs at the replica's current density with its source at the rest point, and the follower's gate node (vp) lies one PMOS gate-source voltage below it without loading it.

The middle-node sink in tx_pa_core is a 7 um thick-oxide device at L 1 um whose gate (vsn) is a diode fed from vcp. It carries 8 to 9.3 uA over the four corners, about 2.5 nA per um of M2's 3675 um. The replica's current is taken from the same diode (a 1 um by 4 um thick-oxide device on vsn, mirrored from VCAS), so it carries about 0.3 uA and runs at nearly the sink's density at every corner. A 60 um sg13_hv_pmos source follower (gate vp, drain VSS) sinks from vgc, and a PMOS mirror from VCAS sources ten times the replica's current into vgc, so vgc rests close to rep. Where the replica asks for more than VCAS (slow), its own current source saturates and vgc sits at VCAS.

At wake-up a 200 um sg13_hv_pmos switch pulls vgc toward VCAS through a 110 ohm rppd resistor for the boost window, which is set by an rhigh resistor and a 0.3 pF cap_cmim and is cleared at once in sleep. The window lasts 22 ns at fast, 40 ns at typical, 58 ns at slow_hot and 88 ns at slow. With vgc's 110 pF the pull-up is an RC step of about 14 ns, so the short window at fast ends near the replica's value and the long one at slow reaches VCAS. The follower then takes vgc to rep. In sleep vgc is held at VSS through the level shifter and a thick-oxide switch, the replica is cut at its drain with rep and vp held at VCAS, and its middle node is held at VSS.

| figure (bias bench, schematic) | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| vgc settled (V) | 1.629 | 1.694 | 1.613 | 1.420 |
| vgc 50 ns after bias_en, off settled (%) | 0.4 | 8.5 | 6.6 | 0.7 |
| vgc 150 ns after bias_en, off settled (%) | 0.4 | 0.1 | 0.6 | 0.1 |
| middle node at rest (V) | 0.984 | 0.922 | 0.963 | 0.917 |
| IREF pin minus vcn (V) | 0.015 | 0.067 | 0.046 | 0.011 |
| VDD current awake, whole tx_bias (uA) | 5.9 | 5.1 | 4.7 | 7.0 |
| VCAS current awake (uA) | 2.94 | 0.65 | 2.64 | 3.75 |
| VDD current asleep (nA) | 0.4 | 0.3 | 0.7 | 2.1 |
| VCAS current asleep (nA) | 0.1 | 0.2 | 0.6 | 5.6 |

The figures come from `signoff sim signoff/rieta.toml bias --corner tt,slow,slow_hot,fast --samples 0 --schematic`.

## Problems met in the first cut

A thick-oxide NMOS follower cannot source vgc. With its gate and drain at VCAS it reached only 1.09 V into 100 uA at the fast corner, against a replica value of 1.55 V (DC run of the device alone). The pull-up is therefore the timed PMOS switch, and only the pull-down is a follower.

A replica of 0.3 um width at M2's current density gave 1.78 V at fast and 1.88 V at typical, while M2 in 5 um fingers needed 1.47 V and 1.61 V for 10 uA with its source at 0.95 V (DC runs). The narrow-width shift of the thick-oxide threshold is large, so the replica copies M2's finger width.

In the first cut the follower's level-shift diode and its boosted sink hung from the replica's gate node. They drew their current out of the 0.5 uA replica, and vgc settled at 1.05 V at fast (`signoff sim signoff/rieta.toml bias --corner fast --samples 0`). The diode now sits in the replica's drain and carries the replica's own current. The replica's drain then keeps about 0.1 V at fast, which leaves it in saturation in weak inversion.

Thin-oxide gates in the enable chain leak in sleep (1.9 nA for a 1 um sg13_lv_nmos and 4.3 nA for a 1 um sg13_lv_pmos at ff, 1.32 V and 85 C, DC run). They were replaced by thick-oxide gates, and the sink bias's thin-oxide mirror device got a thick-oxide switch in series. The VDD current of the whole tx_bias asleep fell from 58 nA to 32 nA at fast. Of the rest, 28 nA is the off current of the 2 um by 0.5 um thin-oxide NMOS on vcp in the mirror section (DC run of that device alone).

After a wake-up the VCAS current asleep decayed only as the inverse of time (390 nA 100 ns after bias_en fell and 90 nA after 400 ns, at fast). The replica's gate stayed at VCAS while its channel drained slowly through the diode stack, and the gate pin supplied the charge. The replica's middle node is now pulled to VSS in sleep, and the current is 3.9 nA.

## vgc 50 ns after wake-up

With the switch straight to VCAS, vgc reached VCAS in the window at every corner, and at fast it then had to come down by 0.34 V through the follower, whose pull-down current grows only exponentially above its 3 uA rest. vgc was 17.8% above its settled value 50 ns after bias_en and 6.0% after 150 ns, and the middle node rested near 1.27 V with M1 off during the overshoot. Three changes to the follower did not help. Each was run with `signoff sim signoff/rieta.toml bias --corner fast --samples 0` and a copy of the deck that saves the replica's nodes.

| change | vgc at 50 ns | vgc at 150 ns |
|---|---|---|
| 1 pF cap_cmim on vp, to hold it against the follower's gate coupling (wells at their sources, replica not yet cut at its drain) | 1.894 V | 1.893 V |
| follower and level-shift wells tied to their sources instead of VCAS | 1.889 V | 1.771 V |
| five times the follower and its bias during a 100 ns settling window | 1.893 V | 1.859 V |
| none of these, replica cut at its drain in sleep and its middle node held at VSS | 1.821 V | 1.639 V |

The first and third load vp, whose only source is the 0.5 uA replica, so the replica settles more slowly than vgc. The second couples vgc's rise into vp through the follower's well.

A narrower switch alone trades the corners against each other: at 60 um vgc was 4.7% off at fast and 19.9% at slow_hot after 50 ns, and at 70 um 10.1% and 12.9%. With 75 pF the 180 ohm resistor in series with the 200 um switch brought both under 10% (8.7% at fast and 7.9% at slow after 50 ns), because the boost window is four to five times longer at slow than at fast.

vgc at slow_hot rests below VCAS, because the diode stack gives almost the same rest point at ss and 85 C as at ff and 85 C. That costs M2 some overdrive at slow_hot.
