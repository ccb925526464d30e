.subckt tx_decap VDD VSS VGC

* rf part on vdd, 10 mim units of 3.76 pF at l1's supply end
xcv0 VDD VSS cap_cmim w=50u l=50u  ; 50 um squares keep each plate's own resistance low at 7 GHz
xcv1 VDD VSS cap_cmim w=50u l=50u
xcv2 VDD VSS cap_cmim w=50u l=50u
xcv3 VDD VSS cap_cmim w=50u l=50u
xcv4 VDD VSS cap_cmim w=50u l=50u
xcv5 VDD VSS cap_cmim w=50u l=50u
xcv6 VDD VSS cap_cmim w=50u l=50u
xcv7 VDD VSS cap_cmim w=50u l=50u
xcv8 VDD VSS cap_cmim w=50u l=50u
xcv9 VDD VSS cap_cmim w=50u l=50u

* bulk charge on vdd, thick oxide, 16 x 10 pF
xmv0 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230  ; 1 um channel keeps the rc corner near 1 ghz at slow, thin oxide would leak in sleep
xmv1 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv2 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv3 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv4 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv5 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv6 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv7 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv8 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv9 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv10 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv11 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv12 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv13 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv14 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230
xmv15 VSS VDD VSS VSS sg13_hv_nmos w=2300u l=1u ng=230

* cascode gate
* the total must stay at least 12 times m2's gate capacitance (4.9 pF for 2400 um at l 0.45 um, so 7.5 pF for
* the 3675 um cascode), so it grows with m2's width; 90 pF here

* rf part on the cascode gate strap, 7 mim units
xcg0 VGC VSS cap_cmim w=50u l=50u
xcg1 VGC VSS cap_cmim w=50u l=50u
xcg2 VGC VSS cap_cmim w=50u l=50u
xcg3 VGC VSS cap_cmim w=50u l=50u
xcg4 VGC VSS cap_cmim w=50u l=50u
xcg5 VGC VSS cap_cmim w=50u l=50u
xcg6 VGC VSS cap_cmim w=50u l=50u

* bulk charge on the cascode gate, 7 x 9.1 pF
xmg0 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195  ; gate at most vcas, below the thick oxide's 3.3 v
xmg1 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
xmg2 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
xmg3 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
xmg4 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
xmg5 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
xmg6 VSS VGC VSS VSS sg13_hv_nmos w=1950u l=1u ng=195
.ends tx_decap
