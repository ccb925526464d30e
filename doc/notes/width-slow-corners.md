# Switch gate width at the slow corners

The signed-off design reaches the switch gate's top at every corner, but its width at VDD/2 is 131.4 ps at slow and 132.3 ps at slow_hot, against 75 to 105 ps. This note traces where the width comes from on the extracted core, describes a candidate that meets the width rows at all four corners, and records why it was not adopted. The circuits are left as signed off.

## Where the width comes from

The times below are 50% crossings after TRIG's 50% point, from the shaper bench of the signed-off design with the extracted core (`signoff sim signoff/rieta.toml shaper --corner slow,fast --samples 0 -j 2 --out build/w-base`), read from a copy of its deck that saves the inner nodes.

| node | slow (ps) | fast (ps) |
|---|---|---|
| shaper early output rises | 613.6 | 309.1 |
| shaper late output falls | 725.1 | 375.7 |
| early taper output rises | 865.1 | 434.2 |
| gb falls | 921.8 | 459.8 |
| g rises | 966.6 | 480.1 |
| late taper output falls | 992.3 | 508.7 |
| gb rises | 1050.2 | 537.2 |
| g falls | 1099.0 | 558.3 |

The width is the window between the taper outputs plus 4 to 5 ps, so the window is 1.70 times longer at slow than at fast, while the gate needs about 1.3. Most of that ratio comes from the two plain inverters in the late path. The tapers add 18 ps to the window at slow and 11 ps at fast, because the late output falls through 140 um of NMOS into 1.26 mm of combiner gate. From the early output to g's 50% point takes 101 ps at slow and 46 ps at fast.

## Exploration on the extracted core

The runs in the tables below are ngspice runs of copies of the decks that `signoff sim signoff/rieta.toml shaper --corner tt,slow,slow_hot,fast --samples 0` wrote for the signed-off design (build/w-base and build/w-base2), with sizes edited in the copy's netlist and more nodes saved. The core's sizes were edited in the merged extraction, so a wider device keeps the old wiring capacitance. This setup gives 132.4 ps at slow where the sign-off run gives 131.4 ps, so its figures are good for comparing attempts to within about 1 ps. The conditions m108c, m108h, m132c and m132h are the tt corner at 1.08 or 1.32 V and -40 or 85 C without mismatch, the centres of width_mismatch. A width of "none" means the top stayed below 90% of VDD, with the top in parentheses.

| attempt | change from the signed-off design | starve device | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|---|
| 1 | late path inverters removed | 7.6 um | | none (0.904 V) | | 83.4 ps |
| 2 | as 1 | 7.0 um | | 114.5 ps | | 89.3 ps |
| 3 | as 1, starve set for a 1.0 V top at slow | 7.16 um | | 108.3 ps | | 87.8 ps |
| 4 | as 1, late taper output NMOS 280 um | 7.18 um | 103.0 ps | 100.0 ps | none (0.958 V) | 79.4 ps |
| 5 | as 1, late taper output NMOS 400 um | 7.5 um | | 98.8 ps | | 76.6 ps |
| 6 | as 4, late taper stage 3 at 60/138 um | 7.61 um | | 95.5 ps | | 79.1 ps |
| 7 | as 6, early taper output 80/200 um | 6.97 um | | 95.6 ps | | 78.1 ps |
| 8 | as 1, combiner NMOS pair 1.5 times wider | 7.27 um | | 114.6 ps | | 94.6 ps |
| 9 | as 1, inverter 6 at 0.65 of its size | 7.6 um | | none (0.910 V) | | 85.5 ps |
| 10 | as 6, inverter 6 PMOS 1.2 times wider | 7.7 um | 101.4 ps | 95.0 ps | none (0.970 V) | 80.3 ps |
| 11 | as 6, inverter 6 PMOS 1.4 times wider | 7.69 um | | 96.4 ps | | 82.1 ps |
| 12 | as 10, both weak legs removed | 7.7 um | 177.2 ps | 161.6 ps | 162.5 ps | 176.2 ps |
| 13 | as 10, rhigh leg alone | 7.7 um | 113.9 ps | 105.7 ps | none (0.967 V) | 92.4 ps |
| 14 | as 10, thick-oxide leg alone | 7.7 um | 141.8 ps | 139.8 ps | 151.6 ps | 128.6 ps |
| 15 | as 4, VDD resistor 210 um | 6.0 um | 107.4 ps | 117.6 ps | 110.6 ps | 80.5 ps |
| 16 | as 10, thick-oxide leg 1.12 um, rhigh leg 3.94 um | 7.68 um | 111.2 ps | 110.9 ps | 111.8 ps | 89.9 ps |
| 17 | as 16 | 8.5 um | 99.0 ps | none (0.918 V) | none (0.945 V) | 81.6 ps |
| 18 | as 10, VDD resistor 210 um, thick-oxide leg 1.12 um, rhigh leg 5.6 um | 7.0 um | 115.6 ps | 121.0 ps | 126.2 ps | 93.7 ps |
| 19 | as 10, VDD resistor 105 um, thick-oxide leg 1.12 um, rhigh leg 9.3 um | 5.5 um | 132.9 ps | 153.5 ps | 162.4 ps | 107.1 ps |
| 20 | as 10, VDD resistor 231 um, thick-oxide leg 1.2 um, rhigh leg 4.22 um | 7.58 um | 100.6 ps | 93.1 ps | 100.6 ps | 81.1 ps |
| 21 | as 10, VDD resistor 140 um, thick-oxide leg 1.3 um, rhigh leg 7.0 um | 7.1 um | 103.3 ps | 100.0 ps | 115.1 ps | 84.3 ps |
| 22 | as 21 | 7.4 um | 98.0 ps | none (0.956 V) | 105.9 ps | 80.5 ps |
| 23 | as 10, VDD resistor 105 um, thick-oxide leg 1.12 um, rhigh leg 9.3 um | 6.9 um | 102.8 ps | 97.6 ps | 116.8 ps | 84.8 ps |
| 24 | as 21 with the signed-off tapers and inverter 6 | 6.8 um | 111.1 ps | 106.3 ps | 123.6 ps | 90.5 ps |
| 25 | as 24 | 7.1 um | 105.5 ps | none (0.916 V) | 113.4 ps | 86.5 ps |
| 26 | as 1, rhigh leg removed, thick-oxide leg 2 um, VDD resistor 105 um | 5.6 um | 122.6 ps | 133.8 ps | 162.7 ps | 101.7 ps |
| 27 | as 26 | 6.1 um | 111.7 ps | 110.3 ps (1.017 V) | 143.9 ps | 93.7 ps |

Attempts 8 and 9 failed because a wider combiner NMOS pair loads the late taper output, and a smaller inverter 6 slows g's rise more than it speeds gb. Attempts 2 and 3 show the cause of the remaining floor at slow. Without the inverters the window's ratio between slow and fast is near 1.3, but the gate needs 108 ps before its top reaches 1.0 V at slow. Doubling the late taper's pull-down (attempt 4) and widening its third stage (attempt 6) keep the trailing edge from starting before the gate has topped out, which cuts the width at slow for a 1.0 V top from 108 to 96 ps. A 1.2 times wider inverter 6 PMOS (attempt 10) narrows the gap between slow and fast by another 2 ps, and beyond that it loads gb as much as it helps.

Attempts 12 to 14 show how the window is made up. With the weak legs removed the starved delay grows with VDD, so fast and the 1.32 V conditions come out longer than slow. The rhigh leg's current rises with temperature and with the bcs corner, and the thick-oxide leg's falls with temperature. The resistor from VDD into the bias diode adds current at 1.2 and 1.32 V against 1.08 V and so shortens tt against slow (attempt 15), but it also shortens fast, where the bcs corner lowers it. Attempt 20 came from a Nelder-Mead search over the starve device, the VDD resistor and the two legs, scored on the four corners and the four mismatch centres (16 candidates, stopped). Its mismatch centres were 89.0 ps (m108c, top 1.044 V), 92.1 ps (m108h, 1.047 V), 95.3 ps (m132c) and 97.0 ps (m132h). One further run took the rhigh leg out and widened the thick-oxide leg to 2 um, with the VDD resistor at 105 um and the starve device at 5.5 um. It gave 121.9 ps at tt, 139.0 ps at slow, 164.1 ps at slow_hot and 100.8 ps at fast, so tt came down against slow_hot, but fast stayed at 0.83 of tt, as it did (0.79 to 0.83) in attempts 16 to 23. A second run with a 3 um leg and the VDD resistor at 140 um stopped at slow with no operating point (time step too small at vdd_bond).

Attempts 21 to 25 looked for a point that keeps slow_hot near 115 ps, where Vpp holds (see below), and saves energy through a shorter width at tt. Wherever slow keeps a top near 1.0 V, tt stays at 103 ps or more. With the signed-off tapers and inverter 6, which draw 1.6 pJ less, slow loses its top first (attempts 25 and 27), because the width at slow then falls about twice as fast as at tt for each step of the starve device.

## Candidate

The candidate is attempt 20 rounded, in the circuit files with the core drawn again (`make extract`) and run through signoff.

| block | device | signed off | candidate |
|---|---|---|---|
| tx_shaper | late path inverters xn_l4, xp_l4, xn_l5, xp_l5 | 2/4 um twice | removed, xn_l3 and xp_l3 driven from d2 |
| tx_shaper | starve device xn_st | 11.5 um by 1 um | 7.5 um by 1 um |
| tx_shaper | thick-oxide leg xn_wk | 1 um by 0.45 um | 1.2 um by 0.45 um |
| tx_shaper | rhigh leg xr_wn | 0.5 um by 2.8 um | 0.5 um by 4.2 um |
| tx_bias | resistor from VDD xr_s | 0.5 um by 420 um | 0.5 um by 230 um |
| tx_driver | late taper stage 3 | 40/92 um | 60/138 um |
| tx_driver | late taper output NMOS | 140 um | 280 um |
| tx_pa_core | inverter 6 PMOS | 840 um | 1000 um, 200 fingers, in layout/pa_core.py too |

The planted fault tests/faults/late_taper_stage_narrow.patch applies to the candidate's tx_driver once its context lines carry the new stage 3 and output sizes. With the starve device at 7.6 um the slow top was 0.974 V, 2 mV above the limit, so it was set to 7.5 um.

| bench | command | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| shaper, starve 7.6 um | `signoff sim signoff/rieta.toml shaper --corner tt,slow,slow_hot,fast --samples 0 -j 2 --out build/w-1` | 99.2 ps | 91.1 ps (0.974 V) | 98.6 ps (1.004 V) | 80.1 ps |
| shaper | the same with `--out build/w-2` | 100.8 ps (1.210 V) | 95.0 ps (0.996 V) | 101.7 ps (1.018 V) | 81.2 ps (1.299 V) |
| trig_edge | `signoff sim signoff/rieta.toml trig_edge --corner tt,slow,slow_hot,fast --samples 0 -j 1 --out build/w-2t` | 100.1 ps | 94.3 ps | 100.7 ps | 80.8 ps |
| core, gate rise | `signoff run signoff/pa_core.toml` (SIGNOFF PASS) | 44.3 ps | 61.6 ps | 63.0 ps | 35.1 ps |
| core, gate fall | the same | 50.2 ps | 70.5 ps | 67.0 ps | 51.0 ps |
| pulse, Vpp | `signoff sim signoff/rieta.toml pulse --corner slow_hot -j 1 --out build/w-2p1` | | | 1.493 V | |

The gate's excursion after TRIG falls stayed below 0.002 of VDD in both benches. The core configuration passed DRC, LVS and its planted layout fault with the wider PMOS.

`signoff sim signoff/rieta.toml shaper --corner tt --samples 30 -j 2 --out build/w-2m` gave 116 of 120 samples within 75 to 105 ps, against 70 in the last sign-off.

| condition | without a width | width range | sigma | outside 75 to 105 ps |
|---|---|---|---|---|
| 1.08 V, -40 C | 2 (tops 0.952 and 0.970 V) | 79.2 to 105.2 ps | 6.6 ps | 1 |
| 1.08 V, 85 C | 0 | 79.5 to 105.9 ps | 7.3 ps | 1 |
| 1.32 V, -40 C | 0 | 88.3 to 102.2 ps | 3.2 ps | 0 |
| 1.32 V, 85 C | 0 | 90.5 to 104.3 ps | 3.7 ps | 0 |

`signoff sim signoff/rieta.toml energy --corner tt -j 1 --out build/w-2e` gave 43.08 pJ per pulse, of which 19.41 pJ went through L1 and 20.73 pJ to the rest of VDD. Against the signed-off 42.05 pJ, L1 lost 0.67 pJ with the shorter width at tt and the rest of VDD gained 1.61 pJ from the larger late taper and inverter 6.

With IREF at zero (the shaper decks of build/w-2 with the reference leg set to zero, run by ngspice), the width was 238.5 ps at slow, 224.7 ps at slow_hot, 168.0 ps at tt and 119.6 ps at fast. At ss with bcs passives (`signoff sim benches/outside.toml shaper --corner ss_passive_fast --samples 0 -j 1 --out build/w-2x`) the gate topped out at 0.762 V and gave no width, because the bcs resistors raise the current of the VDD resistor and the rhigh leg.

The shaper bench now takes the reference current as the parameter iref, and `make no-bias` runs it with IREF at zero (`signoff sim benches/outside.toml shaper --corner tt,slow,slow_hot,fast --samples 0 --at iref=0 --out build/outside/no_bias_width`). For the signed-off design with the extracted core it gave 178.0 ps at tt, 268.5 ps at slow, 244.5 ps at slow_hot and 122.6 ps at fast, against the 200 ps bound.

## Why the candidate was not adopted

The row vpp needs at least 1.6 V at slow_hot, and Vpp there follows the gate width at about 13 mV per ps.

| design | slow_hot width | Vpp at slow_hot | command |
|---|---|---|---|
| signed off | 132.3 ps | 1.84 V | last sign-off |
| candidate, starve 6.9 um | 118.7 ps | 1.714 V | `signoff sim signoff/rieta.toml pulse --corner slow_hot -j 1 --out build/w-3p` |
| candidate | 101.7 ps | 1.493 V | as in the table above |
| candidate, L1 at 0.215 nH | 101.7 ps | 1.511 V | `signoff sim signoff/rieta.toml pulse --corner slow_hot,tt -j 1 --out build/w-4p` |

With the present stack and network, Vpp reaches 1.6 V at slow_hot only for a gate width near 110 ps, so the rows width and vpp cannot both be met at slow_hot. Lowering L1 by 10% gained only 18 mV (tt gave 2.458 V). The stack and network search found about 70 mV at slow_hot for each pJ through L1 at tt (Stack and network search at slow_hot, section Search), so the missing 0.11 V would cost about 1.6 pJ at tt on top of an energy row that is already 3 pJ over. Lowering L1 also added 0.36 pJ through L1 at tt (`signoff sim signoff/rieta.toml energy --corner tt -j 1 --out build/w-4e`, 43.44 pJ in all). The candidate also breaks the crossing at ss with bcs passives and raises the energy, so the circuits stay as signed off and the candidate is kept here for the stack and network retune.

## Unmet

| row | signed off | best here | state |
|---|---|---|---|
| width | 131.4 and 132.3 ps at slow and slow_hot | 95.0 and 101.7 ps (candidate, tops 0.996 and 1.018 V) | open, the candidate breaks vpp at slow_hot |
| width_slow_trig | 131.6 and 132.3 ps | 94.3 and 100.7 ps (candidate) | open, as width |
| width_mismatch | 70 of 120 within limits | 116 of 120 (candidate) | open |
| energy | 42.05 pJ | 42.05 pJ | open, the candidate gave 43.08 pJ |
| no-bias width | 268.5 and 244.5 ps at slow and slow_hot (extracted core) | 238.5 and 224.7 ps (candidate) | open |
| ss with bcs passives | 121.9 ps | no candidate meets it | open, the candidate gives no width |

Meeting width and vpp together at slow_hot needs about 0.11 V more from the stack and network at a 105 ps gate. The energy for it must come from a shorter width at tt, near 90 ps with slow_hot at 105 ps, or from the driver, whose share of VDD is 19 to 21 pJ. The candidate at 100.8 ps gave 19.41 pJ through L1, so the 103 ps at tt of attempts 21 and 23 cannot bring the total under 40 pJ. The candidate's widths at tt and slow_hot are almost equal (100.8 and 101.7 ps), because the starved stage's current is mostly the fixed reference.
