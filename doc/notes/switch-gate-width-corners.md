# Switch gate width at the corners and under mismatch

The pulse is formed at the combiner from two full-swing steps, so it no longer dies in the taper. Two effects outside the shaper now set the width. The combiner and inverter 6 need a window of about 100 ps between the early and the late step before the gate reaches 90% of VDD at 1.08 V, and the supply sag described in the note on supply sag stretches the trailing edge by 20 to 40 ps at 1.2 V and 1.32 V. A late delay that is flat over the corners therefore gives too long a pulse at tt or no full pulse at 1.08 V. The rows width (slow) and width_mismatch were not met after the three attempts below. All figures are on the schematic.

## Attempt 1: delay set by the mirror alone

The starve device was 16 um by 1 um (sixteen times the bias diode), with no effective weak leg, the combiner at 240 um NMOS, 40 um and 300 um PMOS, and inverter 6 at 200 um and 400 um. The shaper bench deck, run directly in ngspice with the corner models and measured by the shaper post, gave:

| corner | width | top |
|---|---|---|
| tt | 122.5 ps | 1.187 V |
| slow | none | 0.953 V |
| slow_hot | 109.2 ps | 1.018 V |
| fast | 108.6 ps | 1.264 V |

The late delay itself was flat (84 to 92 ps), and the spread came from the stretch behind the tapers.

## Attempt 2: rhigh weak leg

A weak leg of rhigh (2 um) and a 2 um switch was placed beside a starve device of 8 um by 1 um, the combiner was raised to 300 um NMOS and 350 um late PMOS, and inverter 6 to 550 um PMOS, so that the slow corner reaches its top. The rhigh leg slows in the cold and at the wcs corner. Run as in attempt 1:

| condition | width | top |
|---|---|---|
| tt | 118.9 ps | 1.187 V |
| slow | 112.8 ps | 1.044 V |
| slow_hot | 100.4 ps | 0.983 V |
| fast | 90.1 ps | 1.279 V |
| tt, 1.08 V, -40 C | 114.3 ps | 1.090 V |
| tt, 1.08 V, 85 C | 96.4 ps | 1.039 V |
| tt, 1.32 V, -40 C | 130.4 ps | 1.263 V |
| tt, 1.32 V, 85 C | 109.3 ps | 1.289 V |

## Attempt 3: thick-oxide weak leg beside rhigh (adopted)

A thick-oxide NMOS leg (2 um by 0.45 um, gate at the late path's first inverter) was added beside the rhigh leg, which was shortened to 2.8 um, and the starve device was set to 8.2 um by 1 um. The leg's current falls at low supply and in the ss corner, so the late edge waits longer where the combiner needs the longer window. `signoff sim signoff/rieta.toml shaper --corner tt,slow,slow_hot,fast --samples 0 -j 2` and the same command for the trig_edge bench gave:

| corner | width | top | rise | fall | width, 5 ns TRIG edges |
|---|---|---|---|---|---|
| tt | 103.9 ps | 1.195 V | 37.5 ps | 39.2 ps | 103.1 ps |
| slow | none | 0.903 V | | | none |
| slow_hot | 102.9 ps | 0.996 V | 45.9 ps | 47.4 ps | 102.6 ps |
| fast | 79.6 ps | 1.285 V | 28.7 ps | 31.4 ps | 79.3 ps |

The gate's excursion after TRIG falls stayed below 0.002 of VDD wherever a run gave figures.

`signoff sim signoff/rieta.toml shaper --corner tt --samples 30 -j 2` gave the following for width_mismatch. A sample without a width is one whose top stayed below 90% of VDD.

| condition | samples without a width | width range | sigma |
|---|---|---|---|
| 1.08 V, -40 C | 11 of 30 (top down to 0.76 V) | 84.0 to 116.7 ps | 8.6 ps |
| 1.08 V, 85 C | 5 of 30 (top down to 0.88 V) | 82.6 to 118.7 ps | 8.4 ps |
| 1.32 V, -40 C | 0 | 85.3 to 104.9 ps | 4.5 ps |
| 1.32 V, 85 C | 0 | 88.0 to 109.2 ps | 4.8 ps |

Each mismatch run took about 5 s of one core (121 runs in 5 min on two), against the 4 s planned.

A variant with four times the area in the bias diode (2 um by 2 um), the thick-oxide leg (4 um by 0.9 um) and the rhigh leg (1 um by 5.6 um), and a 12 um starve device, gave 93.5 ps at tt and 68.1 ps at fast but no full pulse at slow or slow_hot, and was not adopted.

## Remaining work

The sigma of 4.5 ps at 1.32 V is twice the share of the width budget, and it comes mainly from the small bias diode (1 um by 1 um), the weak legs and the skewed inverter after the starved node. The window that the combiner needs at 1.08 V and the sag at 1.2 V pull the design in opposite directions, so the slow corner cannot be closed by the late delay alone. More decoupling at L1 (the note on supply sag) or a stack with less current per pulse would remove most of the stretch. With IREF at zero, and the rhigh leg at 3 um, the width was 182 ps at tt and 118 ps at fast, but 287 ps at slow and 258 ps at slow_hot, above the 200 ps bound.
