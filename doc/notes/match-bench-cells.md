# Match bench cells and lead scale

The match bench (benches/match.py) runs the optimum-load sweep of benches/sweep.py before its two AC decks. Once the sweep drove the combiner through tx_driver on tx_supply's switched supply, the match bench still listed only tx_pa_core and tx_decap, and `signoff sim signoff/rieta.toml match --corner tt --samples 0 -j 1 --out build/ds-match` stopped on calibrate0.sp with "unknown subckt" for tx_driver. With the two cells added, the AC decks stopped with Formula() errors, because the coil leads taken from rieta_tx carry the scale `lead`, which the match decks never defined. No row uses the bench, so the sign-off run did not show either fault.

The bench now lists the four cells and its AC decks set lead to 1. The datasheet's match plot is taken from the match bench of the sign-off run itself.
