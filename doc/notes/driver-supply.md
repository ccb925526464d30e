# Driver supply and switch gate width

## Design

The shaper, both tapers, the edge combiner and inverter 6 run from their own supply, vdrv. It is made in tx_supply by a thick-oxide PMOS header from VDD (8 x 100 um, L 0.45 um) whose gate is bias_en inverted, and it is decoupled by 30 MIM units of 3.76 pF, which together with the 37.6 pF inside tx_pa_core give about 150 pF. The switch stack and L1 stay on VDD, so the sag caused by L1's current no longer reaches the trailing edge of the gate pulse. In sleep the header is open and the driver draws only the header's leakage.

With the driver's supply cut, inverter 6 cannot hold the switch gate. A thick-oxide NMOS from g to VSS does it, gated by an inverter of vgc that is supplied from D. D rests at the outer VDD through L1 in sleep and while awake, and vgc is at VSS in sleep and above D while awake, so the hold is released only while the bias is up. No port was added to tx_pa_core.

Measured in the shaper bench on the schematic:

| corner | VDD minimum during the pulse | vdrv minimum during the pulse |
|---|---|---|
| tt | 0.918 V | 1.125 V |
| slow | 0.920 V | 1.030 V |
| slow_hot | 0.938 V | 1.030 V |
| fast | 1.049 V | 1.224 V |

The droop of vdrv (50 to 96 mV) is about twice the estimate from 5 pC on 150 pF, and its cause was not traced.

## Retune

With vdrv alone the gate still failed at the slow corners (`signoff sim signoff/rieta.toml shaper --corner tt,slow,slow_hot,fast --samples 0 --schematic`): tt 102.4 ps, slow top 0.837 V, slow_hot top 0.967 V, fast 81.5 ps. The trailing edge lagged the leading one by about 30 ps at tt, which widened the pulse without helping the top. The combiner's late PMOS was raised from 535 to 800 um and inverter 6's NMOS from 305 to 460 um, and the last two taper stages from 28/64 and 90/200 um to 40/92 and 140/310 um, which cut that lag to about 12 ps. The window was then widened at every corner by a smaller starve device (8.2 to 7.6 um), and the thick-oxide weak leg was halved (2 to 1 um) because it made the window at fast too short against slow_hot.

| corner | width | top | width, 5 ns TRIG edges |
|---|---|---|---|
| tt | 98.9 ps | 1.213 V | 98.3 ps |
| slow | 91.2 ps | 1.003 V | 90.9 ps |
| slow_hot | 89.1 ps | 0.983 V | 88.8 ps |
| fast | 79.6 ps | 1.300 V | 79.2 ps |

The gate's excursion after TRIG falls stayed below 0.002 of VDD. The tops at slow and slow_hot are 31 and 11 mV above the 90% limit, so the slow corners have little margin for mismatch.

The planted late-taper fault, applied to the tt run's netlist and run by hand, gave 469 ps, so the width row still catches it.

## Sleep

`signoff sim signoff/rieta.toml sleep --corner fast --schematic -j 1` gave 0.827 uA (0.778 uA from VDD), against 5.30 uA before the header.

## Unmet: energy

The energy row was run with `signoff sim signoff/rieta.toml energy --corner tt --schematic -j 1`.

| attempt | change | total | through L1 | rest of VDD |
|---|---|---|---|---|
| 1 | header and vdrv only, 102 ps at tt | 41.07 pJ | 22.46 pJ | 15.51 pJ |
| 2 | retuned driver, 98.9 ps at tt | 43.25 pJ | 21.91 pJ | 18.24 pJ |

Both miss the specification's 40 pJ. The larger combiner, inverter 6 and taper stages added about 2.7 pJ to the rest of VDD. The width at tt is the main lever on the energy through L1, but the window at fast is about 20 ps shorter than at tt, so narrowing tt towards 90 ps drops fast below 75 ps. A flatter window over the corners (the starve component that scales with VDD in tx_bias) is needed before the width at tt and the driver's size can come down together.

## Unmet: width with no bias current

The shaper bench was copied with the reference leg at zero and run at each corner.

| corner | width | top |
|---|---|---|
| tt | 177.8 ps | 1.208 V |
| slow | 262.9 ps | 1.113 V |
| slow_hot | 232.5 ps | 1.099 V |
| fast | 122.5 ps | 1.300 V |

The slow corners exceed the 200 ps bound, as they did in the first round (287 and 258 ps).

## Unmet: width under mismatch

`signoff sim signoff/rieta.toml shaper --corner tt --samples 30 --schematic -j 1` gave the following. Of the 120 samples, 107 are within 75 to 105 ps.

| condition | without a width | width range | sigma | outside 75 to 105 ps |
|---|---|---|---|---|
| 1.08 V, -40 C | 0 | 73.3 to 107.5 ps | 9.2 ps | 4 |
| 1.08 V, 85 C | 6 (top 0.933 to 0.971 V) | 77.0 to 103.8 ps | 7.0 ps | 0 |
| 1.32 V, -40 C | 0 | 91.7 to 109.6 ps | 4.1 ps | 2 |
| 1.32 V, 85 C | 0 | 88.4 to 107.8 ps | 4.7 ps | 1 |

The sigma at 1.08 V is about three times the mismatch share of the width budget, and the tops at 85 C lack margin. Both come from the shaper's starved stage and weak legs, which were not resized for matching here.

## Extracted core

The extracted tx_pa_core adds about 0.45 pF on the switch gate and 0.25 pF on gb. With the schematic sizes, `signoff sim signoff/rieta.toml shaper --corner tt,slow,slow_hot,fast --samples 0` gave tt 97.8 ps (top 1.198 V) and fast 78.9 ps (1.287 V), but no width at slow (top 0.763 V) or slow_hot (0.745 V). At slow the window between the early and late taper outputs (50% crossings) was 85.5 ps, against 84.8 ps at tt and 71.2 ps at fast, while the delay from the early output to the gate's 50% point was 91 ps at slow against 55 ps at tt. The late output also falls over about 90 ps at slow, so the combiner's late PMOS turns on before gb has settled (gb bottoms at 0.17 V) and the gate never reaches the rail.

The window must therefore grow at slow faster than the driver's own delay does. Two plain inverters were added to the late path ahead of its output stage, because their delay follows the same corners as the combiner and inverter 6, and the starve device was widened to take the added delay back out at tt. The early taper was then scaled to its load (the combiner's early input is 0.4 of the late one), from 40/92 and 140/310 um to 15/35 and 55/125 um in its last two stages. All runs below use the same command on the extracted core.

| attempt | late path inverters | starve device | early taper | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|---|---|
| 0 | none | 7.6 um | as late | 97.8 ps | no width (0.763 V) | no width (0.745 V) | 78.9 ps |
| 1 | 1u/2u | 7.6 um | as late | 149.9 ps | 215.6 ps | 197.2 ps | 107.6 ps |
| 2 | 1u/2u | 12 um | as late | 109.4 ps | 154.7 ps | 148.6 ps | 76.7 ps |
| 3 | 1u/2u | 16 um | as late | 87.1 ps | 127.2 ps | 125.9 ps | 57.1 ps |
| 4 | 2u/4u | 10 um | as late | 112.6 ps | 143.9 ps | 138.7 ps | 84.2 ps |
| 5 | 2u/4u | 11.6 um | as late | 97.6 ps | 121.1 ps | 120.7 ps | 72.9 ps |
| 6 | 2u/4u | 11 um | as late | 102.9 ps | 129.3 ps | 127.1 ps | 77.0 ps |
| 7 | 2u/4u | 11 um | scaled | 108.6 ps | 138.5 ps | 136.3 ps | 80.8 ps |
| 8 | 2u/4u | 11.5 um | scaled | 104.3 ps | 132.0 ps | 131.3 ps | 77.5 ps |
| 9 | 4u/8u | 10 um | scaled | 135.8 ps | 171.8 ps | 172.6 ps | 104.2 ps |

Attempt 8 is kept. Its tops are 1.202, 1.106, 1.080 and 1.290 V, so the slow corners clear 90% of VDD by 134 and 108 mV. The trig_edge bench gives the same widths within 0.3 ps (104.3, 132.2, 131.2 and 77.2 ps), and the gate's excursion after TRIG falls stays below 0.002 of VDD.

## Unmet: width at slow on the extracted core

With a top of 1.0 V at slow the gate needs about 51 ps from its 50% point to 1.0 V and about 30 ps to fall back, so the width at slow cannot drop much below 95 ps even with an ideal window. The slow fall of the late output adds about 20 ps more. Every window tried that keeps fast at or above 75 ps leaves slow and slow_hot between 120 and 135 ps, because the added inverters and the starve device both lengthen the window at slow by about twice what they add at fast. The floor at slow is set by the edges of g, gb and the late output, so meeting the row needs faster edges at slow (a larger late taper output stage, combiner late PMOS and inverter 6). That raises the energy drawn from VDD, which is already above its share.

## Unmet: energy on the extracted core

`signoff sim signoff/rieta.toml energy --corner tt -j 1` was run on the extracted core. The rest of VDD is the supply's energy less the part through L1.

| attempt | change | total | through L1 | rest of VDD |
|---|---|---|---|---|
| 0 | schematic sizes | 32.09 pJ | 8.89 pJ | 20.10 pJ |
| 6 | late path inverters, starve device 11 um | 32.84 pJ | 9.46 pJ | 20.27 pJ |
| 7 | early taper scaled to its load | 31.86 pJ | 9.63 pJ | 19.12 pJ |

Of the 20.1 pJ in attempt 0, about 1.4 pJ per period is drawn at rest, 10.0 pJ within 5 ns of the trigger, 5.2 pJ while TRIG stays high (the header refilling vdrv) and 2.9 pJ within 5 ns of TRIG's fall. Most of it is the charge of g, gb and the combiner's inputs, plus the crowbar current of inverter 6 while gb falls through the series NMOS pair. The rest of VDD stays about 4 pJ above its 15 pJ share.

A sharper late output was also tried on attempt 8 (late taper output NMOS from 140 to 220 um). It gave 97.2, 122.8, 121.1 and 71.2 ps at tt, slow, slow_hot and fast, so it shortens every corner by about the same share and leaves the ratio between slow and fast unchanged. It was not kept.

## Extracted core under mismatch

`signoff sim signoff/rieta.toml shaper --corner tt --samples 30 -j 2` on attempt 8 gave the following. Of the 120 samples, 72 are within 75 to 105 ps.

| condition | without a width | width range | sigma | outside 75 to 105 ps |
|---|---|---|---|---|
| 1.08 V, -40 C | 1 (top 0.963 V) | 101.6 to 124.1 ps | 6.1 ps | 26 |
| 1.08 V, 85 C | 1 (top 0.951 V) | 94.7 to 117.7 ps | 6.3 ps | 19 |
| 1.32 V, -40 C | 0 | 89.6 to 106.4 ps | 3.6 ps | 1 |
| 1.32 V, 85 C | 0 | 84.9 to 103.2 ps | 4.2 ps | 0 |

At 1.08 V the nominal width is already near the top of the range, so the spread pushes most samples past 105 ps, while the sample with the shortest window loses its top.

## Sleep on the extracted core

`signoff sim signoff/rieta.toml sleep --corner fast -j 1` gave 0.827 uA (0.778 uA from VDD), unchanged by the retune.
