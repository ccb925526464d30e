* lumped inductor model for L1, L2 and L3
* an ideal L with the series R that gives a Q of 8 at 6.85 GHz. the kit has no
* inductor model, and the coils stay outside the drawn core.

.subckt rieta_ind a b params: l=1n
lcoil a mid {l}
rcoil mid b {2*3.14159265*6.85e9*l/8}
.ends rieta_ind

* estimated lead: series L and R of a TopMetal2 run
.subckt rieta_lead a b params: l=10p r=0.02
llead a mid {l}
rlead mid b {r}
.ends rieta_lead
