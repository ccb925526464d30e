.subckt tx_decap VDD VSS VGC

* rf part on vdd, 54 mim units of 3.76 pF at l1's supply end
* All of the vdd decoupling is mim. Thick-oxide mos gated at 1.08 V has about 0.3 V of overdrive at slow, so most
* of its capacitance is missing at the pulse's time scale, and thin oxide would leak in sleep.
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
xcv10 VDD VSS cap_cmim w=50u l=50u
xcv11 VDD VSS cap_cmim w=50u l=50u
xcv12 VDD VSS cap_cmim w=50u l=50u
xcv13 VDD VSS cap_cmim w=50u l=50u
xcv14 VDD VSS cap_cmim w=50u l=50u
xcv15 VDD VSS cap_cmim w=50u l=50u
xcv16 VDD VSS cap_cmim w=50u l=50u
xcv17 VDD VSS cap_cmim w=50u l=50u
xcv18 VDD VSS cap_cmim w=50u l=50u
xcv19 VDD VSS cap_cmim w=50u l=50u
xcv20 VDD VSS cap_cmim w=50u l=50u
xcv21 VDD VSS cap_cmim w=50u l=50u
xcv22 VDD VSS cap_cmim w=50u l=50u
xcv23 VDD VSS cap_cmim w=50u l=50u
xcv24 VDD VSS cap_cmim w=50u l=50u
xcv25 VDD VSS cap_cmim w=50u l=50u
xcv26 VDD VSS cap_cmim w=50u l=50u
xcv27 VDD VSS cap_cmim w=50u l=50u
xcv28 VDD VSS cap_cmim w=50u l=50u
xcv29 VDD VSS cap_cmim w=50u l=50u
xcv30 VDD VSS cap_cmim w=50u l=50u
xcv31 VDD VSS cap_cmim w=50u l=50u
xcv32 VDD VSS cap_cmim w=50u l=50u
xcv33 VDD VSS cap_cmim w=50u l=50u
xcv34 VDD VSS cap_cmim w=50u l=50u
xcv35 VDD VSS cap_cmim w=50u l=50u
xcv36 VDD VSS cap_cmim w=50u l=50u
xcv37 VDD VSS cap_cmim w=50u l=50u
xcv38 VDD VSS cap_cmim w=50u l=50u
xcv39 VDD VSS cap_cmim w=50u l=50u
xcv40 VDD VSS cap_cmim w=50u l=50u
xcv41 VDD VSS cap_cmim w=50u l=50u
xcv42 VDD VSS cap_cmim w=50u l=50u
xcv43 VDD VSS cap_cmim w=50u l=50u
xcv44 VDD VSS cap_cmim w=50u l=50u
xcv45 VDD VSS cap_cmim w=50u l=50u
xcv46 VDD VSS cap_cmim w=50u l=50u
xcv47 VDD VSS cap_cmim w=50u l=50u
xcv48 VDD VSS cap_cmim w=50u l=50u
xcv49 VDD VSS cap_cmim w=50u l=50u
xcv50 VDD VSS cap_cmim w=50u l=50u
xcv51 VDD VSS cap_cmim w=50u l=50u
xcv52 VDD VSS cap_cmim w=50u l=50u
xcv53 VDD VSS cap_cmim w=50u l=50u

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
