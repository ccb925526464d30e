# Coarse time steps in the macro decks

The pulse, energy, wakeup, pulse_idle and wakeup_glitch decks run for 1 to 2.5 us, because their judged triggers come after the bias has settled (see the note on the bias state of the macro benches). At the old maximum step of 20 ps, which ngspice takes from the first `.tran` argument when no fourth is given, a 2 us run takes 11 to 15 minutes at tt. The decks therefore give 0.5 ns as the fourth `.tran` argument. ngspice still shortens its steps wherever its error control or a source's breakpoint asks, so the pulses and the trigger edges keep their resolution, and the long stretches between them are crossed in 0.5 ns steps. A 2 ns maximum step once stopped a 3 us run with "timestep too small" on a trigger edge, while 0.5 ns finished.

In the coarse records of the merged design, every TRIG edge has 18 to 21 samples between 10% and 90% of its swing, so the trigger edges that the energy window and the pulse window start from are resolved (see the note on the energy window and sampled trigger edges).

## Comparison with 20 ps

Each deck was run once at tt with its coarse step and once as a copy that differs only in its `.tran` line, which has no fourth argument (for example `.tran 20p 2005n` for the pulse deck). The copies sit in build/fine/benches with a configuration that includes signoff/rieta.toml and adds one bench for each copy, with the same post. All figures come from the extracted core with the tx_bias of commit 5945317. The commands were:

| deck | coarse run | 20 ps run |
|---|---|---|
| pulse | `signoff sim signoff/rieta.toml pulse --corner tt --samples 0 --out build/final_pulse` | `signoff sim build/fine/fine.toml pulse_fine --corner tt --samples 0 --out build/fine2_pulse` |
| energy | `signoff sim signoff/rieta.toml energy --corner tt --samples 0 --out build/final_energy` | `signoff sim build/fine/fine.toml energy_fine --corner tt --samples 0 --out build/fine2_energy` |
| wakeup | `signoff sim signoff/rieta.toml wakeup --corner tt --samples 0 --out build/final_wakeup` | `signoff sim build/fine/fine.toml wakeup_fine --corner tt --samples 0 --out build/fine2_wakeup` |
| pulse_idle | `signoff sim benches/outside.toml pulse_idle --corner tt --samples 0 --out build/coarse_pulse_idle` | `signoff sim build/fine/fine.toml pulse_idle_fine --corner tt --samples 0 --out build/fine2_pulse_idle` |
| wakeup_glitch | `signoff sim benches/outside.toml wakeup_glitch --corner tt --samples 0 --out build/coarse_wakeup_glitch` | `signoff sim build/fine/fine.toml wakeup_glitch_fine --corner tt --samples 0 --out build/fine2_wakeup_glitch` |

Every figure must agree within 0.5%. The distances from the DC levels (NAME_dc_pct) are themselves percentages of a node's level, so their difference in points is the difference of the node's voltage in percent of that level. Those of vdrv and vcn lie near 1e-5 %, where only the difference in points has a meaning.

| deck | figure | 0.5 ns | 20 ps | difference | difference (%) |
|---|---|---|---|---|---|
| pulse | vpp_v | 2.44418 | 2.44417 | +1e-05 | +0.000 |
| pulse | vpp_over_vdd | 2.03682 | 2.03681 | +1e-05 | +0.000 |
| pulse | inband_pct | 93.7314 | 93.6296 | +0.102 | +0.109 |
| pulse | duration_ns | 0.399296 | 0.399294 | +2e-06 | +0.001 |
| pulse | vds_lv_max_v | 1.10802 | 1.10802 | 0 | 0 |
| pulse | vds_hv_max_v | 1.57134 | 1.57134 | 0 | 0 |
| pulse | mid_rest_v | 1.00314 | 1.00314 | 0 | 0 |
| pulse | vgc_dip_v | 0.0588762 | 0.0588765 | -3e-07 | -0.001 |
| pulse | vgc_v | 1.6516 | 1.6516 | 0 | 0 |
| pulse | vgc_dc_pct | 0.105851 | 0.10615 | -0.0003 | -0.282 |
| pulse | vdrv_dc_pct | 3.40386e-06 | 3.40154e-06 | +2.3e-09 | |
| pulse | vcn_dc_pct | 2.25694e-05 | 2.2575e-05 | -5.6e-09 | |
| energy | pulse_pj | 40.9947 | 41.0468 | -0.0521 | -0.127 |
| energy | vgc_dc_pct | 0.0981334 | 0.0984145 | -0.00028 | -0.286 |
| energy | vdrv_dc_pct | 3.57153e-06 | 3.57287e-06 | -1.3e-09 | |
| energy | vcn_dc_pct | 1.91412e-05 | 1.91487e-05 | -7.5e-09 | |
| energy | l1_pj | 20.5082 | 20.5048 | +0.0034 | +0.017 |
| energy | vdd_rest_pj | 18.6724 | 18.7279 | -0.0555 | -0.296 |
| energy | vcas_pj | 0.611211 | 0.611276 | -6.5e-05 | -0.011 |
| energy | iref_pj | 1.20289 | 1.20289 | 0 | 0 |
| wakeup | t_wake_ns | 115.993 | 115.993 | 0 | 0 |
| wakeup | vpp_first_over_ref | 0.99487 | 0.994894 | -2.4e-05 | -0.002 |
| wakeup | vgc_first_v | 1.59294 | 1.59313 | -0.00019 | -0.012 |
| wakeup | vgc_ref_v | 1.6516 | 1.65161 | -1e-05 | -0.001 |
| wakeup | vgc_dc_pct | 0.105831 | 0.106204 | -0.00037 | -0.351 |
| wakeup | vdrv_dc_pct | 3.47782e-06 | 3.47708e-06 | +7.4e-10 | |
| wakeup | vcn_dc_pct | 2.25726e-05 | 2.25742e-05 | -1.6e-09 | |
| pulse_idle | vpp_v | 2.44422 | 2.44362 | +0.0006 | +0.025 |
| pulse_idle | vpp_over_vdd | 2.03685 | 2.03635 | +0.0005 | +0.025 |
| pulse_idle | inband_pct | 93.7877 | 93.7066 | +0.0811 | +0.087 |
| pulse_idle | duration_ns | 0.399838 | 0.399818 | +2e-05 | +0.005 |
| pulse_idle | vds_lv_max_v | 1.10986 | 1.10987 | -1e-05 | -0.001 |
| pulse_idle | vds_hv_max_v | 1.56987 | 1.56962 | +0.00025 | +0.016 |
| pulse_idle | mid_rest_v | 1.00502 | 1.00503 | -1e-05 | -0.001 |
| pulse_idle | vgc_dip_v | 0.0590078 | 0.0590085 | -7e-07 | -0.001 |
| pulse_idle | vgc_v | 1.65384 | 1.65385 | -1e-05 | -0.001 |
| pulse_idle | vgc_dc_pct | 0.241686 | 0.242303 | -0.00062 | -0.255 |
| pulse_idle | vdrv_dc_pct | 1.46001e-05 | 1.46008e-05 | -7e-10 | |
| pulse_idle | vcn_dc_pct | 9.90968e-05 | 9.90956e-05 | +1.2e-09 | |
| wakeup_glitch | t_wake_ns | 125.991 | 125.991 | 0 | 0 |
| wakeup_glitch | vpp_first_over_ref | 0.992537 | 0.992362 | +0.00018 | +0.018 |
| wakeup_glitch | vgc_first_v | 1.64134 | 1.64118 | +0.00016 | +0.010 |
| wakeup_glitch | vgc_ref_v | 1.65157 | 1.65157 | 0 | 0 |
| wakeup_glitch | vgc_dc_pct | 0.103935 | 0.104297 | -0.00036 | -0.347 |
| wakeup_glitch | vdrv_dc_pct | 3.34084e-06 | 3.34122e-06 | -3.8e-10 | |
| wakeup_glitch | vcn_dc_pct | 2.16315e-05 | 2.163e-05 | +1.5e-09 | |

Every figure agrees within 0.5%. The largest relative differences are in the distances of vgc, which are small numbers (10 uV of 1.65 V at most), and in vdd_rest_pj at 0.30%.

| deck | wall time at 0.5 ns (s) | wall time at 20 ps (s) |
|---|---|---|
| pulse | 106 | 685 |
| energy | 181 | 890 |
| wakeup | 110 | 707 |
| pulse_idle | 94 | 398 |
| wakeup_glitch | 130 | 734 |

Other sessions shared the machine during these runs, so the times are an upper bound.

## Earlier comparison with the first tx_bias

Before main's tx_bias with the settling window was merged, the pulse, energy and wakeup decks were compared in the same way on the tx_bias of commit 8486055 (build/fine_pulse, build/fine_energy and build/fine_wakeup for the 20 ps runs). Those decks took the DC levels from a plain `op` and printed times to ten digits in the coarse runs. The largest differences were 0.22% on inband_pct (94.812 against 94.603), 0.24% on pulse_pj (39.188 against 39.282 pJ) and 0.46% on vdd_rest_pj (18.554 against 18.639 pJ). The first 20 ps runs of the pulse and wakeup decks on that design failed in their posts, because ten printed digits gave repeated times near 2 us (see the note on the bias state).
