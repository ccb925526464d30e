# Cascode gate settling at wake-up

## Design

vgc must be within 2% of its DC value when the sequencer releases the trigger. The boost window of the earlier design stopped short of the replica's value so that it never overshot at fast, and the rest was left to the 2.4 uA source of the follower, which moves vgc's 110 pF by about 22 mV per microsecond. tx_bias now adds a settling window of about 0.6 us at tt (rppd and cap_cmim, like the boost window) in which two rectifying transconductors pull vgc towards vgr, a copy of the follower at a fifth of its width and current. Each pair's diode carries only the difference of the pair's currents, with the mirror giving the other side 10% more, so the pull-up stops a few mV below vgr, the pull-down a few mV above it, and no standing current flows between them. The pull-up is a hundred times its diode and the pull-down fifty times its diode. Outside the window the pairs have no tail current, their diodes are held off, and vgc is held by the follower as before.

The reference itself was the slow part. The replica runs at the middle-node sink's current density, about 2.5 nA per um, and every node of the chain (vcp, vsn, pb, rep, vp and the replica's stack at rmid) starts from a rail after sleep. Without help vgr reached its DC value only 0.5 to 0.9 us after wake-up. Three changes make it ready within about 100 ns:

- A kick of about 5 ns at wake-up pulls vcp down and vsn and rmid up, past their operating points. Each is a diode node, so it returns within tens of ns from the far side.
- In the window, the pb leg gets about eight more legs (the nmos trimmed to 8.1 um against the pmos's 9 um) and the stack at rmid a nine-times copy with nine times the replica's current. The densities stay those of the replica, so the levels do not move when the window closes.
- vgr is held at VSS in sleep, lifted to VCAS by the kick and falls to its level through the follower copy, which
  sinks strongly.

## Figures

From the sign-off run in `.ci/run` on a fresh clone of 4b25869 (bias bench; vgc against its DC value from the bench's
operating point with bias_en high):

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| vgc 50 ns after bias_en, off DC (%) | 0.2 | 14.7 | 8.7 | 12.5 |
| vgc 150 ns after bias_en, off DC (%) | 0.32 | 0.08 | 0.37 | 0.33 |
| middle node at rest (V) | 1.00 | 0.93 | 0.99 | 0.92 |
| tx_bias current from VCAS awake (uA) | 3.4 | 0.4 | 2.5 | 4.4 |
| tx_bias current from VCAS asleep (nA) | 0.2 | 0.4 | 1.3 | 4.8 |

At fast vgc overshoots to about 1.61 V some 30 to 50 ns after bias_en, because vgr starts above its level while the replica settles from above, and it is back within 2% by 100 ns. No trigger can be released then. The 50 ns row is listed as unmet.

On c6dbd84 the bias bench gives 0.1, 15.0, 8.9 and 12.1 % at 50 ns at tt, slow, slow_hot and fast. At slow the
enable node itself is slow: a scratch copy of the bias deck (tt and slow, saving tx_bias's nodes) shows en at 0.35 V
4 ns after bias_en and 0.6 V at 8 ns, against 0.86 V at 4 ns at tt, because the thick-oxide pull-up of en (4 um) feeds
the input resistors of the kick and of both windows as well as their gates, so the kick comes about 15 ns later than
at tt. At fast vgc follows vgr, which follows the replica as it settles from above, to about 1.58 V 40 to 50 ns after
bias_en. Neither was changed here; the row stays listed.

After the release vgc strays a little while the window is open, because the replica's window legs do not copy its
density exactly, and it drifts back through the follower once the window has closed. From the scratch copies of the
bias deck on the same tx_bias (EN at 100 ns, 1.5 us run):

| time after bias_en | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 500 ns, window open (%) | +0.01 | -0.28 | +0.86 | -0.05 |
| 1000 ns, window closed (%) | -0.23 | -0.23 | +0.57 | -0.15 |

The pulse, energy and wake-up benches fire 2 us after EN and print the distance there (rows at 0.5 %).

## Crossings

On 8a7276a, whose window differs from 4b25869 only in vgr's hold in sleep, `signoff sim benches/outside.toml bias --corner ff_low,ff_cold,ss_passive_fast,ff_passive_slow --samples 0` (the bias
bench of `make crossings`):

| figure | ff_low | ff_cold | ss_passive_fast | ff_passive_slow |
|---|---|---|---|---|
| vgc 50 ns after bias_en, off DC (%) | 12.02 | 6.25 | 10.63 | 15.67 |
| vgc 150 ns after bias_en, off DC (%) | 0.33 | 0.44 | 2.82 | 0.07 |
| middle node at rest (V) | 0.905 | 0.974 | 0.930 | 0.917 |
| tx_bias current from VCAS asleep (nA) | 6.6 | 1.4 | 1.9 | 6.6 |

At ss with bcs passives the 150 ns figure misses the 2 % of the bias row. The rppd timing of the kick and of the
settling window is at its shortest there while the replica is at its slowest. The case is listed as open.

On c6dbd84, which returns vcp's decoupling to VDD and puts the bias bench's shaper, driver and core on tx_supply's
vdrv, `make crossings` (the same command) gave:

| figure | ff_low | ff_cold | ss_passive_fast | ff_passive_slow |
|---|---|---|---|---|
| vgc 50 ns after bias_en, off DC (%) | 11.49 | 5.91 | 11.29 | 15.32 |
| vgc 150 ns after bias_en, off DC (%) | 0.45 | 0.45 | 2.82 | 0.14 |
| middle node at rest (V) | 0.905 | 0.974 | 0.930 | 0.917 |
| tx_bias current from VCAS asleep (nA) | 4.8 | 0.3 | 0.4 | 4.8 |

The case at ss with bcs passives is unchanged and stays listed.

## In the whole macro

The bias bench once had its shaper on an unswitched supply. In the macro the shaper sits on vdrv, which ramps up with
bias_en, and the shaper's vcp decoupling to vdrv lifted vcp by about 0.25 V; the chain behind vcp then left vgc 2.4 to
3.7 % low at the first pulse after the release (note on vcp's decoupling return). With the capacitor returned to VDD
in tx_bias, `make burst` on c6dbd84 gives vgc at the first pulse within 0.15 % of its level at pulse 30 at tt,
slow_hot and fast (note on the long burst).

## Attempts

Each attempt below was run as a copy of the bias deck with the working tx_bias, at the corners named (scratch runs, not kept). The figures are vgc's distance from its DC value 150 ns after bias_en.

| attempt | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| pull-up only, nine extra pb legs, vcp kick | +0.60 | -64.8 | -5.00 | +7.83 |
| as above, rmid helper stack | -0.93 | -6.17 | -7.87 | +3.19 |
| two-sided, vsn and pb kicks, rmid and vp precharged in sleep | +2.18 | no operating point | +2.40 | +2.13 |
| two-sided, vsn kick only, no precharge | +1.23 | | -1.97 | +0.70 |
| smaller pairs, vgr held at VCAS in sleep | +0.87 | -7.97 | -2.41 | +0.59 |
| rmid kick, pull-up diodes halved | +0.61 | -1.58 | +0.60 | +0.62 |
| pb legs trimmed to 7 um | -1.53 | -1.72 | -0.20 | -1.60 |
| pb legs 8.1 um | -0.32 | -1.62 | +0.50 | -0.34 |
| vgr lifted by the kick instead of held at VCAS in sleep | -0.32 | -0.08 | +0.36 | -0.34 |

The first row's slow figure is the enable stall described below. The one-sided versions followed vgr up when the replica settled from above and could not come back, so the pull-down was added. With 9 um in the pb legs the replica ran about 30% above its density in the window (pb 10 mV low at slow_hot), and vgc dropped by 0.9% to 1.5% when the window closed. With 7 um it ran below it.

## Problems met

- The clears of the new timers hung on enb. At slow the enable inverter then fought the timers' resistors through the clears, and en stalled near 0.6 V for 140 ns. The clears now hang on lag, which falls at once.
- Precharging rmid to VDD in sleep, with a switch at the bottom of the stack, and precharging vp from VDD both broke the transient's operating point at slow ('timestep too small' at vdd_bond). A kick of rmid at wake-up serves instead.
- With vgr held at VCAS in sleep, the pairs' common source charged through the pair and the tail resistor after every window, and tx_bias drew a decaying 12.5 nA from VCAS at fast 300 ns after sleep entry. The tail switch was moved to the pairs' sources and vgr is left floating in sleep.
- The bias post's span before the wake-up ended at bias_en's half-way point, and the bench supplies' bond inductors ring with the enable edge a few hundred ps before it. That ring read as 12.5 nA of sleep current at fast, against 4.7 nA before it. The span now ends 1 ns before the edge.
- A kick of vcn as well (544543b) lifted vgc at the first pulse of the macro's burst from 1.588 to 1.616 V at tt, but the pulse and wake-up decks' sweep of EN then stopped at slow with 'timestep too small' at EN 0.56 V, so it was taken out again.
- With vgr floating in sleep, the transient's operating point stopped in four mismatch samples of the shaper bench at -40 C and in the planted L1 fault's pulse run at slow. Holding vgr and six other window nodes in sleep then stopped the shaper bench's own operating point at slow, so only vgr is held (at VSS) and the kick lifts it at wake-up. Each case was rerun as a copy of the failing deck, cut to its first 30 ns.
- A plain operating point with EN high did not converge in the pulse and energy decks, so those decks sweep EN up from sleep and take the sweep's last point (note on the settled bias in the benches).
