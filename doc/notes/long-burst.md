# Long burst

The sign-off benches once fired their pulses within 0.6 us of EN, while the cascode gate (vgc) was still rising, and now fire them 2 us after EN. The burst bench (benches/burst.sp, run by `make burst` outside CI) shows what a longer burst does to the pulse, the stress on the switch stack and the energy per pulse. It wakes the macro with EN at 2 ns, as the other benches do, and fires 30 TRIG edges at 10 MHz from the trigger release, so the burst lasts 3 us.

RDY rises on the fifth CLK edge after EN, at 125.7 ns at tt, 126.1 ns at slow_hot and 125.5 ns at fast, and the first TRIG edge reaches the pin at 130.1 ns. The clock source stops after six periods, at 150 ns, so the time step between pulses is not held down by clock edges. RDY stays above 0.96 of VDD from the first trigger to the end of every run below, so the release holds without the clock. The transient step is limited to 0.5 ns. Around each pulse ngspice takes steps of about 3 ps, and a parabola through the samples at each extreme changes Vpp by less than 0.1% (pulses 01 and 30 of the tt run on the landed design).

## Figures

The post (measure/burst_post.py) prints these figures for every pulse KK, from 01, and three for the burst.

| figure | unit | definition |
|---|---|---|
| vpp_KK | V | output peak to peak in the period that starts at trigger KK |
| vds_lv_KK | V | peak of the middle node over vss_pin (M1) in that period |
| vds_hv_KK | V | peak of the drain over the middle node (M2) in that period |
| vgc_KK | V | vgc over vss_pin, 0.2 ns before trigger KK reaches the pin |
| energy_KK | pJ | energy into the macro's VDD, VCAS and IREF pins in that period |
| vpp_settled_v | V | mean Vpp of the last five pulses |
| vpp_off_count | | pulses whose Vpp is more than 2% from vpp_settled_v |
| stress_over_first_count | | pulses after the first whose M1 or M2 peak exceeds that of pulse 01 |

A period runs from one TRIG edge at the pin to the next, and the last one lasts 100 ns. The energy is the integral of vdd_pin times the VDD current, vcas_pin times the VCAS current and vref_src times the current into IREF. The bench mirror's diode leg and the bond resistors are not counted. The energy bench counted at the sources until it was moved to the macro's pins, and then included both (the diode leg alone takes 1.2 pJ per period at tt).

The post fails, and prints no figure, when a pulse's Vpp stays below the corner's VDD (the floor of the row on Vpp over VDD), when fewer than 30 TRIG edges are found or they are not 100 ns apart within 1%, when RDY is below VDD/2 at any time from the first trigger on, when the record ends before the last period does, or when a period takes no energy from the pins.

## Runs

Every run simulates tx_pa_core from its extraction and the other blocks from their schematics, with one ngspice thread. The wall times are those of `signoff sim` for one corner.

### Landed design

The design is that of main at 8486055, with the bench at 1be3d9d.

| run folder | command | corner | wall time (s) |
|---|---|---|---|
| build/burst/landed_tt | `signoff sim benches/outside.toml burst --corner tt --samples 0 --out build/burst/landed_tt` | tt | 441 |
| build/burst/landed_slow_hot | `signoff sim benches/outside.toml burst --corner slow_hot --samples 0 --out build/burst/landed_slow_hot` | slow_hot | 471 |
| build/burst/landed_fast | `signoff sim benches/outside.toml burst --corner fast --samples 0 --out build/burst/landed_fast` | fast | 463 |

The slow_hot and fast runs were run side by side.

| figure | tt | slow_hot | fast |
|---|---|---|---|
| Vpp of pulse 01 (V) | 2.396 | 1.785 | 2.259 |
| lowest Vpp (V) | 2.396 (01) | 1.775 (05) | 2.240 (03) |
| settled Vpp, last five pulses (V) | 2.436 | 1.826 | 2.277 |
| pulses more than 2% off the settled Vpp | 0 | 10 | 0 |
| M1 peak, pulse 01 and highest later (V) | 1.0298, 1.0139 (30) | 1.0276, 1.0114 (30) | 1.0203, 1.0067 (30) |
| M2 peak, pulse 01 and highest later (V) | 1.6669, 1.6728 (02) | 1.2882, 1.2877 (04) | 1.6913, 1.6951 (04) |
| pulses with a stress peak above pulse 01's | 7 | 0 | 15 |
| middle node 0.2 ns before pulses 01 and 30 (V) | 0.923, 0.907 | 0.931, 0.915 | 0.926, 0.911 |
| vgc before pulses 01 and 30 (V) | 1.480, 1.536 | 1.501, 1.554 | 1.393, 1.413 |
| vgc rise over the last five periods (mV per period) | 2.1 | 2.2 | 0.9 |
| energy in periods 01 and 30 (pJ) | 38.02, 39.46 | 29.69, 31.00 | 43.59, 44.30 |
| mean energy of periods 02 to 05 (pJ) | 38.51 | 30.23 | 43.72 |

Findings on the landed design:

- vgc is still rising when the burst ends, at every corner, by 2.1 mV per period at tt. The settled Vpp of the post is therefore the level at 3 us and not the level at vgc's DC value, and Vpp grows by 1.7% at tt and 2.4% at slow_hot from pulse 01 to pulse 30.
- At slow_hot, pulses 01 to 10 are more than 2% below the settled Vpp of 1.826 V (2.08% to 2.79% below, lowest 1.775 V at pulse 05). vgc falls by 7 mV over the first four pulses before it rises (by 19 mV over three pulses at fast), and Vpp follows it. Every pulse stays above the 1.6 V limit. At tt and fast every pulse is within 2%.
- At tt, M2's peak in pulses 02 to 08 exceeds that of pulse 01 by up to 5.9 mV (1.6728 V at pulse 02). At fast, pulses 02 to 13, 16, 17 and 20 exceed it by up to 3.8 mV (1.6951 V at pulse 04). Both are far below the 3.3 V limit. M1's peak is highest at pulse 01 at every corner, where the middle node starts from 0.923 V at tt against 0.860 V before pulse 02.
- The energy per period grows through the burst with vgc, by 3.8% at tt, 4.4% at slow_hot and 1.6% at fast.

### After the merge of main

`git merge main` brought in 5945317, the tx_bias with a settling window that pulls vgc to a copy of its follower, and merged without conflicts (4a6fa01). The three corners were run again on that commit, tt and slow_hot side by side and fast after them.

| run folder | command | corner | wall time (s) |
|---|---|---|---|
| build/burst/merged_tt | `signoff sim benches/outside.toml burst --corner tt --samples 0 --out build/burst/merged_tt` | tt | 523 |
| build/burst/merged_slow_hot | `signoff sim benches/outside.toml burst --corner slow_hot --samples 0 --out build/burst/merged_slow_hot` | slow_hot | 505 |
| build/burst/merged_fast | `signoff sim benches/outside.toml burst --corner fast --samples 0 --out build/burst/merged_fast` | fast | 478 |

| figure | tt | slow_hot | fast |
|---|---|---|---|
| Vpp of pulse 01 (V) | 2.449 | 1.826 | 2.266 |
| lowest Vpp (V) | 2.439 (04) | 1.826 (01) | 2.266 (01) |
| settled Vpp, last five pulses (V) | 2.445 | 1.860 | 2.298 |
| pulses more than 2% off the settled Vpp | 0 | 0 | 0 |
| M1 peak, pulse 01 and highest later (V) | 1.0628, 1.1150 (04) | 1.0306, 1.0964 (04) | 0.9978, 1.0298 (02) |
| M2 peak, pulse 01 and highest later (V) | 1.6154, 1.5723 (30) | 1.2669, 1.2390 (02) | 1.6871, 1.6872 (29) |
| pulses with a stress peak above pulse 01's | 29 | 29 | 29 |
| middle node 0.2 ns before pulse 01 and highest (V) | 0.957, 1.010 (04) | 0.935, 1.001 (04) | 0.902, 0.934 (02) |
| vgc before pulses 01 and 30 (V) | 1.591, 1.651 | 1.553, 1.646 | 1.400, 1.426 |
| highest vgc before a pulse (V) | 1.660 (04) | 1.661 (04) | 1.441 (02) |
| energy in periods 01 and 30 (pJ) | 61.45, 40.95 | 47.69, 31.83 | 61.22, 44.73 |
| mean energy of periods 02 to 05 (pJ) | 46.81 | 41.34 | 48.13 |
| VCAS current above 20 uA until (ns) | 478 | 659 | 368 |

The last row is the time from the start of the run, with EN at 2 ns, at which the VCAS current averaged over 20 ns last exceeds 20 uA.

Findings after the merge:

- Every pulse is within 2% of the settled Vpp at every corner, and vgc moves by less than 0.3 mV per period over the last five periods.
- vgc at the first pulse is still 3.6% below its level at pulse 30 at tt, 5.7% at slow_hot and 1.8% at fast. The trigger is released on the fifth CLK edge after EN, about 124 ns after it here, which is earlier than the 150 ns at which the bias row judges vgc. vgc then overshoots its final level by 9 mV at tt, 15 mV at slow_hot and 15 mV at fast and comes back over the rest of the burst.
- M1's peak in every pulse after the first exceeds that of pulse 01 at every corner, by up to 52 mV at tt (1.1150 V at pulse 04), 66 mV at slow_hot and 32 mV at fast. The middle node rises with vgc and rests at up to 1.010 V at tt (pulse 04), against the 1.05 V limit of the bias row on the middle node at rest. The highest M1 peak, 1.115 V at tt, is below the 1.32 V limit. M2's peak exceeds pulse 01's only at fast, by 0.2 mV (pulse 29).
- The settling window draws 45 to 130 uA from VCAS while it is open, which adds about 21 pJ to period 01 at tt. The energy bench's four periods (260 to 660 ns) overlap the window, which stays open until 478 ns at tt.
- After the window has closed, the energy per period at the pins is 40.95 pJ at tt (pulse 30), against 39.46 pJ on the landed design. The VDD share rose from 37.72 to 39.14 pJ with vgc at 1.651 V against 1.536 V, while the current between pulses changed by less than 0.3 uA.

### Later tx_bias revisions

The settling window was reworked after 5945317 (note on the cascode gate settling), and the burst was run again on
two later revisions with `make burst` (`signoff sim benches/outside.toml burst --corner tt,slow_hot,fast --out
build/outside/burst`, or the corners named), extracted core, one thread per run, side by side with other runs.

| commit, corner | Vpp 01 (V) | lowest Vpp (V) | settled Vpp (V) | >2 % off | M1 peak 01, highest later (V) | M2 peak 01, highest later (V) | stress above 01 | vgc before 01 and 30 (V) | energy 01 and 30 (pJ) |
|---|---|---|---|---|---|---|---|---|---|
| 8a7276a, tt | 2.452 | 2.442 (03) | 2.445 | 0 | 1.0635, 1.1103 (02) | 1.6177, 1.5751 (04) | 29 | 1.588, 1.649 | 62.62, 40.95 |
| 8a7276a, slow_hot | 1.847 | 1.847 (01) | 1.860 | 0 | 1.0697, 1.0935 (06) | 1.2471, 1.2278 (02) | 28 | 1.592, 1.646 | 46.54, 31.82 |
| 8a7276a, fast | 2.256 | 2.256 (01) | 2.297 | 0 | 0.9908, 1.0212 (02) | 1.6897, 1.6881 (13) | 29 | 1.391, 1.425 | 62.56, 44.66 |
| 544543b, tt | 2.446 | 2.444 (29) | 2.445 | 0 | 1.0814, 1.1093 (02) | 1.5996, 1.5753 (10) | 29 | 1.616, 1.649 | 57.66, 40.95 |
| 544543b, fast | 2.284 | 2.284 (01) | 2.297 | 0 | 1.0115, 1.0212 (02) | 1.6849, 1.6880 (12) | 29 | 1.417, 1.424 | 56.13, 44.65 |
| 7d633fe, tt | 2.452 | 2.444 (04) | 2.445 | 0 | 1.0635, 1.1104 (02) | 1.6183, 1.5748 (03) | 29 | 1.588, 1.649 | 62.69, 40.95 |

544543b kicks vcn at wake-up as well, which 7d633fe takes out again. slow_hot was not run on 544543b, and only tt on
7d633fe. The design that was signed off next differs from 7d633fe only in six window nodes that are no longer held in
sleep, which does not touch the awake circuit; the burst was not run on it.

Findings on these revisions:

- Every pulse is within 2 % of the burst's settled Vpp at every corner run.
- vgc before the first pulse, which comes about 128 ns after EN, is 3.7 % below its level at pulse 30 at tt, 3.3 % at
  slow_hot and 2.4 % at fast on 8a7276a, and 2.0 % and 0.5 % at tt and fast with the vcn kick. The bias bench, which
  has the same blocks, gives at most 0.5 % at that time. In the macro the IREF pin falls to vcn's sleep level at
  wake-up, vcn takes about 60 ns to come up on the reference current, and vcp, vsn, pb and the replica sag between 40
  and 120 ns after EN (scratch copy of the pulse deck at tt saving those nodes). The cause was vcp's decoupling,
  returned to the shaper's switched supply; c6dbd84 mends it (section below).
- M1's peak exceeds the first pulse's in every later pulse at every corner, by up to 47 mV at tt (1.110 V), because
  the middle node rises with vgc. It stays under the 1.2 V design margin and the 1.32 V limit.
- M2's peak exceeds the first pulse's only at fast on 544543b, by 3.1 mV (1.688 V at pulse 12), far under 3.0 V.
- Period 01 takes 56 to 63 pJ, because the settling window draws from VCAS while it is open. After it has closed the
  energy per period is 40.95 pJ at tt.

### vcp's decoupling returned to VDD

c6dbd84 moves vcp's decoupling from the shaper's switched supply to tx_bias's VDD (note on vcp's decoupling return).
`make burst` on it, extracted core, one thread per run, three corners side by side:

| corner | Vpp 01 (V) | lowest Vpp (V) | settled Vpp (V) | >2 % off | M1 peak 01, highest later (V) | M2 peak 01, highest later (V) | stress above 01 | vgc before 01 and 30 (V) | energy 01 and 30 (pJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.444 | 2.439 (03) | 2.445 | 0 | 1.1100, 1.1086 (02) | 1.5717, 1.5763 (08) | 27 | 1.650, 1.649 | 51.94, 40.95 |
| slow_hot | 1.861 | 1.857 (27) | 1.859 | 0 | 1.0868, 1.0936 (06) | 1.2127, 1.2148 (29) | 28 | 1.648, 1.646 | 44.78, 31.82 |
| fast | 2.292 | 2.292 (01) | 2.297 | 0 | 1.0174, 1.0203 (02) | 1.6859, 1.6886 (10) | 29 | 1.423, 1.424 | 55.00, 44.66 |

- vgc before the first pulse is now within 0.15 % of its level at pulse 30 at every corner run, against 2.4 to 3.7 %
  on 8a7276a.
- Every pulse is within 2 % of the burst's settled Vpp.
- Later stress peaks still exceed the first pulse's, by at most 6.8 mV on M1 (slow_hot, 1.094 V) and 4.6 mV on M2
  (tt, 1.576 V), under the 1.2 V and 3.0 V design margins; this stays listed (burst_stress_above_first).
- Period 01 takes 45 to 55 pJ while the settling window is open, 40.95 pJ at tt after it.

## Pulse by pulse

The figures of every pulse, as the post prints them, rounded. M1 and M2 are vds_lv and vds_hv, and vgc and the energy are as defined above.

### tt, landed design (landed_tt)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 2.396 | 1.0298 | 1.6669 | 1.480 | 38.02 |
| 02 | 2.406 | 0.9673 | 1.6728 | 1.479 | 38.22 |
| 03 | 2.405 | 0.9669 | 1.6725 | 1.479 | 38.53 |
| 04 | 2.404 | 0.9681 | 1.6712 | 1.480 | 38.64 |
| 05 | 2.406 | 0.9699 | 1.6707 | 1.483 | 38.66 |
| 06 | 2.408 | 0.9716 | 1.6698 | 1.485 | 38.72 |
| 07 | 2.409 | 0.9734 | 1.6692 | 1.487 | 38.72 |
| 08 | 2.412 | 0.9752 | 1.6687 | 1.489 | 38.77 |
| 09 | 2.411 | 0.9769 | 1.6659 | 1.491 | 38.80 |
| 10 | 2.412 | 0.9787 | 1.6651 | 1.493 | 38.75 |
| 11 | 2.416 | 0.9805 | 1.6664 | 1.496 | 38.85 |
| 12 | 2.416 | 0.9822 | 1.6650 | 1.498 | 38.89 |
| 13 | 2.417 | 0.9840 | 1.6634 | 1.500 | 38.88 |
| 14 | 2.418 | 0.9859 | 1.6627 | 1.502 | 38.92 |
| 15 | 2.420 | 0.9875 | 1.6626 | 1.504 | 38.97 |
| 16 | 2.423 | 0.9893 | 1.6623 | 1.506 | 39.05 |
| 17 | 2.423 | 0.9911 | 1.6614 | 1.509 | 38.99 |
| 18 | 2.426 | 0.9928 | 1.6619 | 1.511 | 39.05 |
| 19 | 2.426 | 0.9946 | 1.6603 | 1.513 | 39.09 |
| 20 | 2.428 | 0.9963 | 1.6594 | 1.515 | 39.12 |
| 21 | 2.426 | 0.9981 | 1.6572 | 1.517 | 39.16 |
| 22 | 2.432 | 0.9999 | 1.6578 | 1.519 | 39.17 |
| 23 | 2.430 | 1.0016 | 1.6560 | 1.521 | 39.25 |
| 24 | 2.433 | 1.0034 | 1.6559 | 1.524 | 39.29 |
| 25 | 2.433 | 1.0051 | 1.6548 | 1.526 | 39.25 |
| 26 | 2.433 | 1.0069 | 1.6524 | 1.528 | 39.28 |
| 27 | 2.434 | 1.0086 | 1.6522 | 1.530 | 39.36 |
| 28 | 2.437 | 1.0104 | 1.6515 | 1.532 | 39.44 |
| 29 | 2.438 | 1.0121 | 1.6504 | 1.534 | 39.41 |
| 30 | 2.438 | 1.0139 | 1.6493 | 1.536 | 39.46 |

### slow_hot, landed design (landed_slow_hot)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 1.785 | 1.0276 | 1.2881 | 1.501 | 29.69 |
| 02 | 1.778 | 0.9779 | 1.2855 | 1.498 | 29.94 |
| 03 | 1.775 | 0.9640 | 1.2873 | 1.495 | 30.24 |
| 04 | 1.776 | 0.9631 | 1.2876 | 1.494 | 30.39 |
| 05 | 1.775 | 0.9647 | 1.2838 | 1.496 | 30.36 |
| 06 | 1.778 | 0.9665 | 1.2860 | 1.499 | 30.43 |
| 07 | 1.781 | 0.9685 | 1.2855 | 1.501 | 30.46 |
| 08 | 1.785 | 0.9704 | 1.2855 | 1.503 | 30.50 |
| 09 | 1.787 | 0.9723 | 1.2847 | 1.506 | 30.52 |
| 10 | 1.788 | 0.9742 | 1.2832 | 1.508 | 30.53 |
| 11 | 1.792 | 0.9761 | 1.2831 | 1.510 | 30.58 |
| 12 | 1.794 | 0.9780 | 1.2828 | 1.513 | 30.61 |
| 13 | 1.796 | 0.9798 | 1.2819 | 1.515 | 30.63 |
| 14 | 1.797 | 0.9818 | 1.2796 | 1.518 | 30.61 |
| 15 | 1.801 | 0.9837 | 1.2802 | 1.520 | 30.69 |
| 16 | 1.803 | 0.9856 | 1.2790 | 1.522 | 30.70 |
| 17 | 1.803 | 0.9875 | 1.2773 | 1.525 | 30.68 |
| 18 | 1.808 | 0.9894 | 1.2776 | 1.527 | 30.74 |
| 19 | 1.808 | 0.9912 | 1.2761 | 1.529 | 30.74 |
| 20 | 1.809 | 0.9931 | 1.2744 | 1.532 | 30.76 |
| 21 | 1.811 | 0.9950 | 1.2745 | 1.534 | 30.72 |
| 22 | 1.815 | 0.9968 | 1.2749 | 1.536 | 30.84 |
| 23 | 1.818 | 0.9987 | 1.2727 | 1.538 | 30.86 |
| 24 | 1.818 | 1.0005 | 1.2732 | 1.541 | 30.91 |
| 25 | 1.822 | 1.0024 | 1.2731 | 1.543 | 30.91 |
| 26 | 1.821 | 1.0042 | 1.2717 | 1.545 | 30.94 |
| 27 | 1.824 | 1.0060 | 1.2715 | 1.548 | 30.96 |
| 28 | 1.827 | 1.0078 | 1.2698 | 1.550 | 30.96 |
| 29 | 1.827 | 1.0096 | 1.2681 | 1.552 | 30.96 |
| 30 | 1.829 | 1.0114 | 1.2666 | 1.554 | 31.00 |

### fast, landed design (landed_fast)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 2.259 | 1.0203 | 1.6912 | 1.393 | 43.59 |
| 02 | 2.247 | 0.9829 | 1.6920 | 1.382 | 43.66 |
| 03 | 2.240 | 0.9767 | 1.6942 | 1.374 | 43.74 |
| 04 | 2.241 | 0.9770 | 1.6951 | 1.375 | 43.73 |
| 05 | 2.242 | 0.9785 | 1.6943 | 1.376 | 43.78 |
| 06 | 2.243 | 0.9800 | 1.6937 | 1.378 | 43.80 |
| 07 | 2.245 | 0.9816 | 1.6935 | 1.381 | 43.81 |
| 08 | 2.251 | 0.9830 | 1.6944 | 1.383 | 43.86 |
| 09 | 2.253 | 0.9844 | 1.6942 | 1.384 | 43.89 |
| 10 | 2.253 | 0.9854 | 1.6931 | 1.386 | 43.91 |
| 11 | 2.254 | 0.9868 | 1.6919 | 1.388 | 43.93 |
| 12 | 2.257 | 0.9884 | 1.6925 | 1.390 | 43.94 |
| 13 | 2.260 | 0.9895 | 1.6930 | 1.392 | 44.01 |
| 14 | 2.258 | 0.9918 | 1.6905 | 1.393 | 44.01 |
| 15 | 2.262 | 0.9922 | 1.6903 | 1.395 | 44.05 |
| 16 | 2.264 | 0.9942 | 1.6916 | 1.397 | 44.06 |
| 17 | 2.266 | 0.9949 | 1.6914 | 1.398 | 44.08 |
| 18 | 2.267 | 0.9959 | 1.6911 | 1.400 | 44.11 |
| 19 | 2.269 | 0.9970 | 1.6909 | 1.401 | 44.12 |
| 20 | 2.271 | 0.9985 | 1.6913 | 1.402 | 44.14 |
| 21 | 2.272 | 0.9995 | 1.6912 | 1.404 | 44.18 |
| 22 | 2.272 | 1.0002 | 1.6898 | 1.405 | 44.19 |
| 23 | 2.274 | 1.0015 | 1.6905 | 1.406 | 44.18 |
| 24 | 2.275 | 1.0023 | 1.6901 | 1.407 | 44.21 |
| 25 | 2.273 | 1.0029 | 1.6883 | 1.408 | 44.23 |
| 26 | 2.276 | 1.0037 | 1.6889 | 1.409 | 44.24 |
| 27 | 2.276 | 1.0049 | 1.6883 | 1.410 | 44.24 |
| 28 | 2.274 | 1.0052 | 1.6868 | 1.411 | 44.25 |
| 29 | 2.279 | 1.0060 | 1.6892 | 1.412 | 44.30 |
| 30 | 2.279 | 1.0067 | 1.6887 | 1.413 | 44.30 |

### tt, after the merge (merged_tt)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 2.449 | 1.0628 | 1.6154 | 1.591 | 61.45 |
| 02 | 2.442 | 1.1128 | 1.5654 | 1.659 | 50.27 |
| 03 | 2.441 | 1.1140 | 1.5668 | 1.659 | 50.19 |
| 04 | 2.439 | 1.1150 | 1.5649 | 1.660 | 45.49 |
| 05 | 2.443 | 1.1147 | 1.5653 | 1.660 | 41.28 |
| 06 | 2.443 | 1.1133 | 1.5670 | 1.658 | 41.25 |
| 07 | 2.443 | 1.1121 | 1.5678 | 1.657 | 41.15 |
| 08 | 2.445 | 1.1113 | 1.5692 | 1.655 | 41.19 |
| 09 | 2.444 | 1.1107 | 1.5691 | 1.655 | 41.13 |
| 10 | 2.444 | 1.1102 | 1.5694 | 1.654 | 41.10 |
| 11 | 2.444 | 1.1099 | 1.5697 | 1.654 | 41.03 |
| 12 | 2.444 | 1.1096 | 1.5699 | 1.653 | 41.02 |
| 13 | 2.444 | 1.1093 | 1.5703 | 1.653 | 41.07 |
| 14 | 2.444 | 1.1091 | 1.5702 | 1.653 | 41.04 |
| 15 | 2.444 | 1.1089 | 1.5704 | 1.653 | 41.03 |
| 16 | 2.444 | 1.1087 | 1.5707 | 1.652 | 41.00 |
| 17 | 2.444 | 1.1085 | 1.5710 | 1.652 | 41.02 |
| 18 | 2.444 | 1.1084 | 1.5708 | 1.652 | 40.98 |
| 19 | 2.444 | 1.1083 | 1.5712 | 1.652 | 41.02 |
| 20 | 2.444 | 1.1081 | 1.5711 | 1.652 | 41.00 |
| 21 | 2.444 | 1.1080 | 1.5713 | 1.652 | 40.99 |
| 22 | 2.444 | 1.1079 | 1.5715 | 1.651 | 40.99 |
| 23 | 2.444 | 1.1078 | 1.5716 | 1.651 | 40.99 |
| 24 | 2.445 | 1.1077 | 1.5717 | 1.651 | 41.00 |
| 25 | 2.444 | 1.1076 | 1.5715 | 1.651 | 40.94 |
| 26 | 2.445 | 1.1076 | 1.5719 | 1.651 | 41.00 |
| 27 | 2.444 | 1.1075 | 1.5718 | 1.651 | 40.94 |
| 28 | 2.445 | 1.1074 | 1.5720 | 1.651 | 40.95 |
| 29 | 2.445 | 1.1073 | 1.5721 | 1.651 | 40.94 |
| 30 | 2.445 | 1.1073 | 1.5723 | 1.651 | 40.95 |

### slow_hot, after the merge (merged_slow_hot)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 1.826 | 1.0306 | 1.2669 | 1.553 | 47.69 |
| 02 | 1.853 | 1.0507 | 1.2390 | 1.607 | 46.12 |
| 03 | 1.862 | 1.0903 | 1.2079 | 1.655 | 40.05 |
| 04 | 1.859 | 1.0964 | 1.2039 | 1.661 | 39.60 |
| 05 | 1.858 | 1.0950 | 1.2039 | 1.659 | 39.61 |
| 06 | 1.861 | 1.0950 | 1.2061 | 1.659 | 34.23 |
| 07 | 1.859 | 1.0939 | 1.2058 | 1.658 | 32.01 |
| 08 | 1.860 | 1.0931 | 1.2071 | 1.657 | 31.98 |
| 09 | 1.861 | 1.0923 | 1.2087 | 1.656 | 32.01 |
| 10 | 1.858 | 1.0915 | 1.2072 | 1.655 | 31.97 |
| 11 | 1.861 | 1.0910 | 1.2095 | 1.654 | 31.96 |
| 12 | 1.860 | 1.0903 | 1.2100 | 1.653 | 31.98 |
| 13 | 1.858 | 1.0898 | 1.2090 | 1.653 | 31.92 |
| 14 | 1.860 | 1.0893 | 1.2107 | 1.652 | 31.95 |
| 15 | 1.860 | 1.0889 | 1.2108 | 1.651 | 31.90 |
| 16 | 1.861 | 1.0885 | 1.2116 | 1.651 | 31.90 |
| 17 | 1.861 | 1.0882 | 1.2120 | 1.650 | 31.89 |
| 18 | 1.861 | 1.0877 | 1.2124 | 1.650 | 31.91 |
| 19 | 1.861 | 1.0875 | 1.2125 | 1.649 | 31.87 |
| 20 | 1.861 | 1.0872 | 1.2128 | 1.649 | 31.87 |
| 21 | 1.860 | 1.0869 | 1.2119 | 1.649 | 31.86 |
| 22 | 1.860 | 1.0867 | 1.2132 | 1.648 | 31.87 |
| 23 | 1.861 | 1.0864 | 1.2135 | 1.648 | 31.85 |
| 24 | 1.860 | 1.0862 | 1.2135 | 1.648 | 31.86 |
| 25 | 1.859 | 1.0860 | 1.2111 | 1.648 | 31.79 |
| 26 | 1.860 | 1.0858 | 1.2141 | 1.647 | 31.86 |
| 27 | 1.861 | 1.0856 | 1.2134 | 1.647 | 31.82 |
| 28 | 1.861 | 1.0854 | 1.2129 | 1.647 | 31.81 |
| 29 | 1.860 | 1.0853 | 1.2145 | 1.647 | 31.83 |
| 30 | 1.860 | 1.0851 | 1.2144 | 1.646 | 31.83 |

### fast, after the merge (merged_fast)

| pulse | Vpp (V) | M1 peak (V) | M2 peak (V) | vgc (V) | energy (pJ) |
|---|---|---|---|---|---|
| 01 | 2.266 | 0.9978 | 1.6871 | 1.400 | 61.22 |
| 02 | 2.307 | 1.0298 | 1.6804 | 1.441 | 53.64 |
| 03 | 2.300 | 1.0266 | 1.6812 | 1.437 | 48.65 |
| 04 | 2.309 | 1.0253 | 1.6838 | 1.436 | 45.21 |
| 05 | 2.303 | 1.0239 | 1.6841 | 1.434 | 45.04 |
| 06 | 2.306 | 1.0227 | 1.6852 | 1.432 | 44.98 |
| 07 | 2.301 | 1.0216 | 1.6853 | 1.431 | 44.93 |
| 08 | 2.301 | 1.0210 | 1.6857 | 1.431 | 44.88 |
| 09 | 2.301 | 1.0206 | 1.6857 | 1.430 | 44.84 |
| 10 | 2.300 | 1.0202 | 1.6858 | 1.430 | 44.81 |
| 11 | 2.300 | 1.0206 | 1.6857 | 1.429 | 44.79 |
| 12 | 2.300 | 1.0199 | 1.6864 | 1.429 | 44.81 |
| 13 | 2.300 | 1.0196 | 1.6861 | 1.429 | 44.76 |
| 14 | 2.300 | 1.0193 | 1.6859 | 1.428 | 44.74 |
| 15 | 2.299 | 1.0189 | 1.6866 | 1.428 | 44.77 |
| 16 | 2.299 | 1.0187 | 1.6865 | 1.428 | 44.73 |
| 17 | 2.299 | 1.0185 | 1.6866 | 1.427 | 44.72 |
| 18 | 2.299 | 1.0184 | 1.6867 | 1.427 | 44.71 |
| 19 | 2.298 | 1.0182 | 1.6865 | 1.427 | 44.70 |
| 20 | 2.298 | 1.0181 | 1.6867 | 1.427 | 44.70 |
| 21 | 2.298 | 1.0180 | 1.6870 | 1.427 | 44.70 |
| 22 | 2.298 | 1.0183 | 1.6864 | 1.427 | 44.65 |
| 23 | 2.298 | 1.0180 | 1.6868 | 1.427 | 44.65 |
| 24 | 2.298 | 1.0176 | 1.6868 | 1.426 | 44.68 |
| 25 | 2.297 | 1.0175 | 1.6869 | 1.426 | 44.68 |
| 26 | 2.297 | 1.0175 | 1.6869 | 1.426 | 44.68 |
| 27 | 2.298 | 1.0177 | 1.6872 | 1.426 | 44.73 |
| 28 | 2.297 | 1.0173 | 1.6870 | 1.426 | 44.68 |
| 29 | 2.298 | 1.0176 | 1.6872 | 1.426 | 44.73 |
| 30 | 2.298 | 1.0175 | 1.6871 | 1.426 | 44.73 |
