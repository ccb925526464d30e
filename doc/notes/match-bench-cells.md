# Match bench outside the sign-off rows

The match bench (benches/match.py) runs the optimum-load sweep of benches/sweep.py before its two AC decks, but
signoff/rieta.toml lists only tx_pa_core and tx_decap for it, while the sweep's decks also place tx_driver and
tx_supply. `signoff sim signoff/rieta.toml match --corner tt --samples 0 -j 1 --out build/ds-match` stopped on
calibrate0.sp with "unknown subckt" for tx_driver. With the two cells added, the AC decks stopped with Formula() errors,
because the coil leads taken from rieta_tx carry the scale `lead`, which the match decks never define. No row uses
the bench, so the sign-off run does not show either fault.

The datasheet runs the same command as bench network of scripts/datasheet.toml, which includes signoff/rieta.toml and
lists the four cells, with `--at lead=1` so that the corner's header defines the scale. The bench itself and
signoff/rieta.toml are unchanged.

## Runs

| command | corner | result |
|---|---|---|
| `make datasheet RUN=build/signoff/rieta`, network part (`signoff sim scripts/datasheet.toml network --corner tt --samples 0 --at lead=1 -j 2 --out build/datasheet/network`) | tt, extracted core | ropt_ohm 5.767, gamma_on 0.4295 (return loss 7.34 dB), gamma_off 0.6006 (4.43 dB), both worst at 10.49 GHz |
| `signoff run signoff/rieta.toml -j 2 --out build/signoff/rieta`, the run of the datasheet's table and plots | tt, slow, slow_hot, fast and 120 mismatch samples | SIGNOFF FAIL in 33 min of wall time on two cores: every unmet row is in signoff/pending, but the fault seq_count_one_short is not, and seq_bench gives no value because build/rieta_tx.osdi is not built on this branch |

The optimum load of the match run equals the sweep row's 5.77 ohm at tt in the sign-off run.
