# Boost window resistor

The cascode gate vgc is charged at wake-up through a 110 ohm rppd from VCAS for a window timed by a resistor and a MIM capacitor in tx_bias. The follower only sinks, so vgc stays near where the window leaves it until the replica has settled, which takes a few hundred nanoseconds.

The window resistor was rhigh. Its sheet resistance moves from 1020 to 1700 ohm between the bcs and wcs corners, against 234 to 286 ohm for the rppd pull-up. At ff with wcs passives (1.32 V, 85 C) the window was therefore about 1.5 times longer than the charge needed, and vgc overshot to 1.67 V against 1.42 V settled. It was 17.6 % from settled 50 ns after bias_en and 10.4 % at 150 ns, against the 10 % of the bias rows.

The window resistor is now rppd like the pull-up, so the window and the charge follow one resistor corner. At the same typical resistance (235 um) the window was still too long at ff with wcs passives. It was shortened to 190 um.

Runs of the bias bench on the schematic, `signoff sim benches/outside.toml bias --corner ff_passive_slow,fast,tt,slow,slow_hot,ss_passive_fast --samples 0 -j 2` (vgc from settled at 50 and 150 ns, in %):

| window resistor | ff, wcs passives | fast | tt | slow | slow_hot | ss, bcs passives |
|---|---|---|---|---|---|---|
| rhigh 45 um | 17.6 / 10.4 | 0.5 / 0.0 | | | | |
| rppd 235 um | 13.0 / 8.4 | 6.0 / 4.1 | 2.2 / 2.3 | 7.4 / 1.5 | 6.1 / 2.0 | 2.3 / 2.2 |
| rppd 190 um | 5.9 / 4.2 | 1.4 / 1.7 | 3.6 / 3.6 | 5.2 / 2.1 | 3.7 / 3.5 | 2.5 / 2.5 |

The shorter window leaves vgc lower when the first trigger comes. `signoff sim signoff/rieta.toml pulse --corner slow_hot,tt --samples 0 -j 2` on the extracted core gave 1.77 V at slow_hot (1.84 V before) and 2.397 V at tt (2.44 V before, so the stretch row's 2.4 V is now just missed), with M1's peak at 1.04 and 1.01 V. `signoff sim signoff/rieta.toml energy --corner tt --samples 0 -j 1` gave 40.56 pJ (18.63 pJ through L1, 19.07 pJ the rest of VDD), against 42.05 pJ before.
