# Stack and network search at slow_hot

The switch stack and the six network values are chosen together on a short bench, `stack` in signoff/rieta.toml (benches/stack.py). It holds M1 and M2 split as in tx_pa_core (M1 in instances of at most 100 um, M2 three times M1 in instances of at most 150 um), C1, C2 and C3 as identical cap_cmim units, the three rieta_ind coils with the estimated leads of rieta_tx, tx_decap at L1's supply end and 50 ohm at OUT. VDD comes through 0.2 ohm and 1 nH. The cascode gate comes from a bench source through 0.2 ohm and 1 nH, at VCAS at slow and slow_hot and at VCAS minus 0.15 V at tt and fast, with 81 pF on it (tx_decap's 40.5 pF and eleven 3.76 pF units). The middle-node sink is off, so M1's peak is judged as its kick above the resting middle node plus the 0.95 V at which the replica holds it. One run is a 1.5 ns transient of about 3 s.

The switch gate is driven by a trapezoid through two banks of sg13g2_inv_16, the last bank 48 cells per 800 um of M1. The source width is set per corner and corrected once when the gate width misses 95 ps by more than 3 ps, which gives 95 to 97 ps at VDD/2 with a top at or above VDD at tt, slow and slow_hot, and 104 ps at fast. The core's own stage 5 and inverter 6, driven by early and late steps through kit inverters, reached only 0.83 V at 96 ps on the gate at slow_hot with M1 at 800 um, and the width rose from 68 to 149 ps for a 30 ps change of the step spacing, so they were not used for the search.

## Search

`make search` runs a coordinate search (benches/search.py) from the first cut's values. For each candidate it calls `signoff sim signoff/rieta.toml stack --corner tt,slow,slow_hot,fast --samples 0 -j 2` with the candidate's values as `--at` parameters. Each value is stepped up and down by a factor, the first improvement is kept, and the factors are square-rooted after each pass. Besides the seven values, one step ("level") widens M1 and M2 by the factor and lowers the impedance of the drain side (L1, C1, L2, C2) by the same factor, because a wider stack only pays when L1 is lowered with it. The search stops after four passes or 64 candidates. The score is the lower Vpp of slow and slow_hot, less penalties for an in-band share under 77% at any corner, energy through L1 over 17 pJ at tt, and M1 over 1.2 V or M2 over 3.0 V at any corner. The recorded run took 55 candidates (about 12 minutes on two cores).

## Result

| value | first cut | chosen |
|---|---|---|
| M1 | 8 x 100 um | 13 x 94.23 um (1225 um) |
| M2 | 16 x 150 um | 25 x 147 um (3675 um) |
| L1 | 0.19 nH | 0.102 nH |
| C1 (external) | 200 fF (3 units) | 143 fF (one 9.72 um unit) |
| L2 | 0.33 nH | 0.271 nH |
| C2 | 200 fF (3 units) | 552 fF (two 13.51 um units) |
| C3 | 600 fF (9 units) | 707 fF (three 12.48 um units) |
| L3 | 3.0 nH | 1.6 nH |

M1 at 1200 um in twelve 100 um instances gave 1.411 V at slow_hot and 1.635 V at slow, against 1.438 V and 1.680 V at 1225 um, so the search's width is kept. Inverter 6 and stage 5 are sized for 800 um and must grow by 1225/800 (1.53).

Short bench with the chosen values, schematic, `signoff sim signoff/rieta.toml stack --corner tt,slow,slow_hot,fast --samples 0 -j 1`:

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| Vpp into 50 ohm (V) | 2.18 | 1.68 | 1.44 | 2.19 |
| in-band share (%) | 95.0 | 92.3 | 94.4 | 90.2 |
| energy through L1 (pJ) | 15.4 | 9.34 | 9.67 | 23.0 |
| energy into the load (pJ) | 1.82 | 1.05 | 0.82 | 2.05 |
| share of L1's energy at the load (%) | 11.9 | 11.3 | 8.5 | 8.9 |
| gate width at VDD/2 (ps) | 96.3 | 97.0 | 96.0 | 105.2 |
| M1 peak above its rest (V) | 0.10 | 0.11 | 0.09 | 0.08 |
| M2 peak (V) | 1.11 | 0.79 | 0.68 | 1.18 |
| vgc dip (V) | 0.083 | 0.065 | 0.065 | 0.109 |

Vpp at slow_hot rose from 1.28 to 1.44 V and at slow from 1.49 to 1.68 V, with the energy at tt at 15.4 pJ inside the 14 to 17 pJ of its budget. Vpp at slow_hot stays short of the 1.75 V target and of the specification's 1.6 V limit. The in-band share and both voltage peaks are met with margin. The vgc dip at fast is twice the 0.05 V that the decoupling is meant to hold with 81 pF.

## Attempts on Vpp at slow_hot

| attempt | what was changed | best Vpp at slow_hot |
|---|---|---|
| 1 | coordinate search from the first cut's values, gate driven through stage 5 and inverter 6 scaled three times with the step spacing fixed per corner | 1.284 V; stopped after 15 candidates because the gate width moved with M1 (88 ps at slow at 1000 um against 95 ps at 800 um) |
| 2 | the same search with the inverter-driven gate, and a grid at slow_hot over L1 (0.08 to 0.14 nH) and C1 (133 to 1000 fF) | 1.294 V; no single step moved it by more than 3%, and the energy through L1 stayed at 7.3 to 7.7 pJ |
| 3 | the recorded `make search`, with the gate width corrected per run and the "level" step added | 1.438 V |

With the first cut's stack at slow_hot the drain falls to 0.4 V within 50 ps of turn-on, M1 and M2 are both in triode, and L1's current peaks near 100 mA. The current is set by the time that the gate is fully on and by L1 together with the 65 pH of leads in its loop, so neither a wider stack alone (1.276 V at 1040 um) nor a smaller L1 alone (1.163 V at 0.10 nH) helps. Both together raise the energy through L1 at slow_hot to 9.7 pJ, and 8.5% of it reaches the load. About 1.2 pJ at the load would be needed for 1.75 V at slow_hot. Beyond 1225 um the energy at tt approaches its 17 pJ budget while Vpp at slow_hot falls again (1.409 V at 1266 um).

## Optimum load, Bode-Fano limit and match

The sweep, fano and match benches drive tx_pa_core itself, with early and late steps through six sg13g2_inv_16 each, so their gate pulse comes from the core's stage 5 and inverter 6. With those stages still sized for 800 um, the sweep at slow_hot reaches only 0.645 V on the gate for 90 ps at VDD/2, the energy rises up to the 60 ohm end of the sweep and no optimum load is found. The figures below come from a run with stage 5 and inverter 6 scaled by 1.53 in the working copy only (`signoff sim signoff/rieta.toml sweep fano match --corner tt,slow_hot --samples 0 -j 2`, schematic). Even so the gate's top reaches 0.81 V at tt and 0.67 V at slow_hot, so the slow_hot figures describe the core's drive more than the stack.

| figure | tt | slow_hot |
|---|---|---|
| step spacing for 90 ps at VDD/2 (ps) | 92.7 | 120.6 |
| gate top (V) | 0.814 | 0.667 |
| largest energy into the load (pJ) | 3.48 | 0.575 |
| optimum load (ohm) | 22.8 | 54.3 |
| largest in-band energy (pJ, at 4 ohm at tt) | 0.874 | |
| stack's own drain capacitance (fF) | 1513 | 1514 |
| Bode-Fano fractional bandwidth with C1 | 1.677 | 0.698 |
| worst \|Gamma\| against the optimum load, switch on | 0.760 at 3.17 GHz | 0.897 at 3.20 GHz |
| worst \|Gamma\| against the optimum load, switch off | 0.789 at 3.59 GHz | 0.909 at 3.47 GHz |

The in-band energy into a resistor behind the choke peaks at a far lower load than the whole energy (4 ohm against 23 ohm at tt), because the choke lets the low-frequency part of a long current pulse through. The match bench shows the network with the switch on and off against the optimum load. Both states stay close to each other over the band, as the design intends, but the worst reflection sits at the low band edge in both, so no project row is set on it yet.

## Whole transmitter

The whole transmitter does not yet confirm these values, because the first cut of the shaper holds the switch on for more than 1.8 ns at slow_hot.

| bench | command | figures |
|---|---|---|
| pulse | `signoff sim signoff/rieta.toml pulse --corner slow_hot --samples 0 -j 1` | no value: the middle node stays below 0.6 V from 171.2 ns to the record's end at 173 ns after the trigger at 170 ns, so the record ends inside the pulse's envelope |
| energy | `signoff sim signoff/rieta.toml energy --corner tt --samples 0 -j 1` | 420.7 pJ per pulse, of which 407.5 pJ through L1 and 10.8 pJ for the rest of VDD (the first cut's values gave 283.1, 270.6 and 10.1 pJ), because the switch stays on for nanoseconds |

## Second search with MIM decoupling and drain wiring

### VDD decoupling at L1

The first cut of tx_decap held 37.6 pF of cap_cmim and 160 pF of thick-oxide MOS (1 um channels) on VDD. Gated at 1.08 V, the MOS part has about 0.3 V of overdrive at slow and slow_hot, so little of it acts within the pulse. The VDD part is now all cap_cmim, 54 units of 50 um (203 pF), because no thick-oxide MOS is well on at 1.08 V and thin oxide would leak in sleep. The sag of the inner supply (`vdd_sag_v`, the drop of the node between the feed lead and the decoupling lead from its rest) was measured on the short bench with the first round's network values, schematic, `signoff sim signoff/rieta.toml stack --corner slow_hot,slow --samples 0 --schematic -j 2`.

| VDD decoupling | sag at slow_hot (V) | Vpp at slow_hot (V) | Vpp at slow (V) |
|---|---|---|---|
| 10 MIM units and 16 MOS (first cut) | 0.164 | 1.423 | 1.659 |
| 10 MIM units alone | 0.274 | 1.185 | 1.244 |
| 40 MIM units | 0.105 | 1.747 | 2.073 |
| 40 MIM units and 16 MOS | 0.091 | 1.762 | 2.091 |
| 60 MIM units | 0.082 | 1.809 | 2.151 |
| 80 MIM units | 0.074 | 1.840 | 2.191 |

With the adopted 54 units and the network below, the sag left is 0.079 V at slow_hot, 0.082 V at slow, 0.120 V at tt and 0.166 V at fast. Most of what remains is the drop across the 13 pH decoupling lead and the 26 pH lead to L1, so more MIM gains little. The same change raises the energy through L1 at tt from 15.5 to 19.5 pJ with the first round's values, which is why the network was searched again.

### Drain wiring

The short bench now carries the drawn core's drain wiring as estimated capacitors from D, 180 fF to vgc, 170 fF to mid and 40 fF to VSS (`DRAIN_WIRING_FF` in the bench). Added alone to the first round's design it moved Vpp at slow_hot from 1.437 to 1.423 V. The search lowered C1 to its 60 fF floor to absorb it, and rieta_tx carries no such load because the extracted core brings its own.

### Search

The score is the one described above, except that an excess of energy through L1 at tt over 17 pJ now costs 0.5 V per pJ, and every candidate runs with `--schematic`. Both runs started from the first round's values with the MIM decoupling in place.

| attempt | command | candidates | best Vpp at slow_hot | energy through L1 at tt |
|---|---|---|---|---|
| 1 | `python3 -m benches.search --hold w1 --out /tmp/network/search1` | 26, stopped | 1.705 V (L1 0.161 nH, C1 70 fF, L2 0.429 nH, C2 306 fF, C3 707 fF, L3 2.65 nH) | 17.9 pJ |
| 2 | `python3 -m benches.search --start w1=1225 l1=0.1614 c1=70.43 l2=0.4289 c2=306.3 c3=706.9 l3=2.65 --out /tmp/network/search2` | 19, stopped | 1.614 V | 17.0 pJ |

Attempt 1 kept M1 at 1225 um and moved L1 up to pay for the energy at tt, about 1 pJ for a 50% larger L1 and 0.09 V at slow_hot. Attempt 2 let the stack move as well. A wider stack (1397 and 1592 um) raised Vpp at slow_hot to 1.66 and 1.81 V, but the energy at tt to 18.9 and 21.9 pJ. A narrower one (1074 um) gave 1.593 V at 15.6 pJ, so M1 stays at 1225 um, for which inverter 6 is sized. Along every step tried, Vpp at slow_hot rose about 0.07 V per pJ at tt, so 1.75 V at slow_hot needs about 18.6 pJ through L1 at tt. The adopted point is the best one at 17.0 pJ.

| value | first round | adopted |
|---|---|---|
| M1 | 13 x 94.23 um (1225 um) | unchanged |
| M2 | 25 x 147 um (3675 um) | unchanged |
| L1 | 0.102 nH | 0.2098 nH |
| C1 | 143 fF (one 9.72 um unit) | 60 fF (one 6.27 um unit) |
| L2 | 0.271 nH | 0.5576 nH |
| C2 | 552 fF (two 13.51 um units) | 236 fF (one 12.48 um unit) |
| C3 | 707 fF (three 12.48 um units) | 707 fF (three 12.48 um units) |
| L3 | 1.6 nH | 3.71 nH |

Short bench with the adopted values, the drain wiring and the MIM decoupling, schematic, `signoff sim signoff/rieta.toml stack --corner tt,slow,slow_hot,fast --samples 0 --schematic -j 2`:

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| Vpp into 50 ohm (V) | 2.45 | 1.83 | 1.61 | 2.82 |
| in-band share (%) | 95.9 | 96.8 | 96.5 | 93.2 |
| energy through L1 (pJ) | 17.0 | 10.9 | 10.9 | 26.5 |
| share of L1's energy at the load (%) | 15.9 | 14.6 | 11.6 | 13.4 |
| gate width at VDD/2 (ps) | 94.4 | 93.1 | 94.0 | 107.2 |
| M1 peak above its rest (V) | 0.09 | 0.10 | 0.09 | 0.08 |
| M2 peak (V) | 1.58 | 1.14 | 1.02 | 1.84 |
| VDD sag (V) | 0.120 | 0.082 | 0.079 | 0.166 |
| vgc dip (V) | 0.074 | 0.062 | 0.060 | 0.096 |

Vpp at slow_hot and slow meets the specification's 1.6 V on this bench and misses the 1.75 V design target at slow_hot by 0.14 V. The in-band share and both voltage peaks are met with margin.

### Whole transmitter

`signoff sim signoff/rieta.toml pulse --corner slow_hot --schematic -j 1` with these values forms one pulse of 0.33 ns, with Vpp 1.482 V (row vpp missed), in-band 96.5%, M1 at 1.155 V, M2 at 1.077 V and a vgc dip of 0.104 V. The short bench gives 0.13 V more, because its gate comes from a clean trapezoid and its vgc is held by a bench source.

## Sweep bench cost

Each load of the sweep took minutes because the 10 nF DC block held ngspice's time step near 0.1 ps from the operating point on, before any edge (100 s for the first 100 ps at tt). A 1 nF block cured it at tt and slow but not at slow_hot, and 300 pF cured it at every corner, so the block is 300 pF. The loads were cut from 14 to nine (2, 4, 6, 10, 16, 25, 40, 50, 60 ohm), and the calibration takes six bisection steps on 0.7 ns runs and interpolates inside the last bracket. The 1.5 ns transient is kept, because at slow the energy is flat from 40 to 60 ohm and the choke's current decays into the load over about 2 ns. An 0.8 ns transient moved the optimum at slow from 54 to 40 ohm.

`signoff sim signoff/rieta.toml sweep fano --corner tt,slow,slow_hot --samples 0 --schematic -j 2` takes 59 s for all six runs, each run about 20 s.

| figure | tt | slow | slow_hot |
|---|---|---|---|
| optimum load, 14 loads, 1.5 ns (ohm) | 6.25 | 54.27 | |
| optimum load, nine loads, 1.5 ns (ohm) | 6.42 | 54.27 | 38.55 |
| switch gate top (V) | 1.08 | 0.78 | 0.80 |
| Bode-Fano fractional bandwidth with C1 | 6.28 | 0.74 | 1.04 |

The row ropt_inside is met at all three corners. The row fano_band misses its 1.095 at slow and slow_hot. These benches drive the core's own stage 5 and inverter 6, whose gate top reaches only 0.78 to 0.80 V at the slow corners for 90 ps at VDD/2, so the optimum load rises and the band narrows there.

## Search with the drawn core's measured drain wiring

The drawn core's extraction at 3675 um of cascode gave 277 fF from D to vgc, 265 fF to mid and 54 fF to VSS, 0.60 pF in all, where the search above had assumed 0.39 pF (see the note on the drain capacitance of the drawn core). The short bench now carries the measured values, and the network was searched again with M1 and C1 held (`python3 -m benches.search --out build/search --hold w1 c1`, 37 candidates, schematic stack with the estimated wiring, 11 min 55 s of wall time on two cores).

| value | before | chosen |
|---|---|---|
| L1 | 0.2098 nH | 0.2392 nH |
| C1 | 60 fF | 60 fF (held at the search's lower limit) |
| L2 | 0.5576 nH | 0.5762 nH |
| C2 | 236 fF | 279 fF (one 13.58 um unit) |
| C3 | 707 fF | 806 fF (three 13.33 um units) |
| L3 | 3.71 nH | 3.411 nH |

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| Vpp into 50 ohm (V) | 2.350 | 1.761 | 1.562 | 2.705 |
| in-band share (%) | 95.0 | 95.1 | 94.6 | 93.5 |
| energy through L1 (pJ) | 17.0 | 11.0 | 11.1 | 26.3 |
| share of L1's energy at the load (%) | 16.4 | 14.9 | 12.0 | 14.0 |
| VDD sag during the pulse (V) | 0.117 | 0.080 | 0.078 | 0.162 |

With the larger drain capacitance that the extraction shows, Vpp at slow_hot on the short bench falls to 1.562 V, under the specification's 1.6 V limit, at the 17 pJ energy budget at tt. This is the third recorded attempt on that row in this note, after 1.438 V (the first search) and 1.614 V (the search with effective decoupling and 0.39 pF assumed).
