# Gate excursion when the gate follows TRIG

The shaper post measured the gate pulse before TRIG's fall first and stopped when that failed, so a run whose gate was still high when TRIG fell printed no figure at all. That is the failing case of review finding R16 (both steps of one polarity, so the gate follows TRIG), and the row on the gate's excursion after TRIG falls, which exists to show it, then had no value instead of a failing one. The planted fault that leaves out one of the late path's plain inverters showed it: in the sign-off run, `signoff run signoff/rieta.toml`, the fault check reported that no item of the fall_quiet row went from pass to fail, because every run of the fault gave no value.

The post now reports the excursion after TRIG's fall whenever the record holds one trigger pulse, and gives the gate's width, top and edges only for one whole pulse before the fall. A run without them leaves the width rows without a value, as before. With the fault applied to a copy, `signoff sim signoff/rieta.toml shaper --corner tt --samples 0 -j 2` gave an excursion of 0.894 of VDD against the row's 0.25, and no width.
