# The operating point's first Newton iteration

## Failure

In the sign-off run of 4b25869, 5 of the 120 mismatch runs of the shaper bench at tt (samples 15, 18 and 20 at
1.08 V and -40 C, 12 and 17 at 1.32 V and -40 C) stopped with 'Transient op failed, timestep too small'. Their logs
show every node voltage as not-a-number after ngspice's first attempt, and every later method (dynamic gmin stepping,
true gmin stepping, source stepping and the transient operating point) failed from there. The project's CI on
another machine failed the spec group on the same commit; its printed part does not show which run failed.

## What was tried

Each case was rerun as a copy of the failing run folder with one option changed (scratch runs under /tmp, not kept).

| options added | cases run | failed |
|---|---|---|
| none (the sign-off run) | 120 samples at tt, 4b25869 | 5 |
| rshunt=1e13 | the 5 failures of 4b25869 | 0 |
| rshunt=1e13 | 30 samples at 1.08 V, -40 C, this change | 1 (another sample) |
| gminsteps=100, srcsteps=100, gmin=1e-14 or itl1=1000 | one failure | 1 each |
| noopiter | 120 samples at tt, 4b25869 | 1 (sample 18 at 1.32 V, -40 C) |
| noopiter | 60 samples at -40 C at tt, this change | 0 |
| noopiter, in `signoff sim ... shaper --corner tt,slow,slow_hot,fast` | 480 samples, this change | 9 (none at tt; 2 at slow, 2 at slow_hot, 5 at fast, all at 1.08 V) |
| noopiter rshunt=1e13 | the first 98 of those 480 | 2 (others than before) |
| noopiter rshunt=1e13 or rshunt=1e12 | sample 29 at slow, 1.08 V, 85 C | 1 |

## Cause, as far as it was found

The logs show a failed first Newton iteration from zero, then every later method failing, with every node voltage
not-a-number at the end; the likeliest reading, not shown here, is that the later methods start from the voltages
that the failed iteration left. Skipping that iteration (noopiter) starts with gmin stepping from zero. The remaining
failures move from sample to sample with any change of options or circuit, so the device or node that gives the
first not-a-number was not found; nodes between two switches that are both off (the settling window's legs at rest,
the NAND stacks of the timers) are defined only by leakage, which is smallest at -40 C.

## What was kept

[spice] options now hold noopiter. With it, on this change, no run failed among the 120 tt mismatch runs that CI
makes, the pulse and shaper benches at the four corners and the wake-up bench at tt and slow (`signoff sim` on a
scratch configuration that includes the sign-off one). The mismatch runs at the other corners, which CI does not
make, still failed in 9 of 360; the sign-off run of this change is recorded in the README.

## Again on 2026-12-24

In `.ci/run` on a fresh clone of 51cbbf2, 3 of the 120 tt mismatch runs of the shaper bench stopped with 'Transient
op failed, timestep too small' after every method failed (sample 25 at 1.08 V and -40 C, samples 16 and 21 at 1.32 V
and -40 C), where the sign-off run of c6dbd84 and the CI run of 1af369b, on 2026-12-23, had lost none. 51cbbf2 only
moves the core netlist's path into a variable of the sign-off configuration. On this machine, `signoff sim` of the
pulse bench at tt gave the same figures with a7c7d53's configuration and with 51cbbf2's, and `signoff sim` of the
shaper bench at tt with 30 samples at 1.08 V and -40 C on a7c7d53's configuration stopped the same sample 25 (scratch
runs under build/, not kept). The failures therefore follow the machine that runs ngspice, or the tools installed on
it, not the change, and the figures of the runs that did converge moved in their third or fourth digit with it.
noopiter is kept; no further option was tried in this stop.

## On 2026-12-25

In `.ci/run` on a fresh clone of c097d5e, which adds substrate ties to the drawn core and moves three of its coupling
capacitors in their fourth or fifth digit, 3 of the 120 tt mismatch runs stopped in the same way: samples 16, 20 and
21 at 1.32 V and -40 C. Sample 25 at 1.08 V and -40 C gave a value this time. No option was tried in this stop.
