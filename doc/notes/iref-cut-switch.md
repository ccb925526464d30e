# Reference cut switch at the slow corner

The reference current was first cut by a single thin-oxide NMOS between the IREF pin and vcn, with its gate at the enable. At the slow corner its source sits at vcn, about 0.53 V, so the body effect lifts its threshold to within a few tens of millivolts of the 1.08 V gate drive. The switch then carried only part of the current, the pin rose towards the reference supply and the bench mirror left saturation, which lowered vcn with it.

A transmission gate fixed it in block runs of tx_bias: the PMOS half conducts well with the pin near 0.6 V, and the pin stayed within about 0.12 V of vcn at every corner. The tx_bias in the repository still has the single NMOS, so this fix is not carried over yet.
