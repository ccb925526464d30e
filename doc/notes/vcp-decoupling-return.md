# vcp's decoupling returned to the switched supply

## Failure

In the whole macro vgc was 3.7 % below its DC value at the first pulse after the release at tt, 3.3 % at slow_hot and
2.4 % at fast (make burst on 8a7276a, note on the long burst), while the bias bench gave at most 0.5 % at the same
time after bias_en. A scratch copy of the burst deck cut to its first 300 ns (EN at 2 ns, no trigger, schematic core,
tt) saved the bias chain:

| time after EN (ns) | 20 | 30 | 60 | 100 | 130 | 300 |
|---|---|---|---|---|---|---|
| vcp (V) | 0.78 | 1.02 | 0.87 | 0.77 | 0.77 | 0.77 |
| vsn (V) | 0.89 | 0.76 | 0.64 | 0.71 | 0.72 | 0.72 |
| vgc (V) | 0.98 | 1.36 | 1.68 | 1.62 | 1.59 | 1.65 |

The same copy of the bias deck kept vcp within 30 mV of 0.77 V from 30 ns on.

## Cause

tx_shaper decoupled vcp with 10 by 10 um of MIM to its own supply pin. In the macro that pin is vdrv, which tx_supply
switches on with bias_en: vdrv ramps from 0 to 1.2 V between about 5 and 30 ns after EN and lifted vcp through that
capacitor by about 0.25 V, after the start-up kick had pulled it down. Only the mirror's 1.5 uA brings vcp back, in
about 90 ns. vcp sets the sink bias vsn, vsn sets pb, and the replica and vgr followed, so the settling window pulled
vgc towards a reference that was itself still 4 % low. The bias bench had the shaper on an unswitched supply and could
not see it.

## Fix

The capacitor moved into tx_bias, from vcp to tx_bias's VDD, the source of the mirror diode xp_d and of the sink
bias's xp_sn. vdrv's ramp now reaches vcp only through the shaper's starve device (2 by 1 um). The bias bench now
puts the shaper, driver and core on tx_supply's vdrv, as in the macro.

From the same scratch deck with the extracted core (run with `signoff sim` on a scratch configuration, folder
build/me/b2_mrel, not kept), vgc about 128 ns after EN, where the sequencer releases the trigger, against the bias
bench's DC value:

| | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| vgc at the release (V) | 1.651 | 1.702 | 1.648 | 1.424 |
| bias bench DC value (V) | 1.650 | 1.707 | 1.644 | 1.425 |
| distance (%) | +0.06 | -0.30 | +0.29 | -0.08 |

The pulse bench's figures, which fire 2 us after EN, moved by less than 0.1 % (Vpp 2.446, 2.183, 1.861 and 2.297 V at
tt, slow, slow_hot and fast).
