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
* the total must stay at least 12 times m2's gate capacitance (7.5 pF for 3675 um at l 0.45 um); 110 pF here holds
* the dip under m1's turn-on near 0.05 v at fast

* rf part on the cascode gate strap, 7 mim units
xcg0 VGC VSS cap_cmim w=50u l=50u
xcg1 VGC VSS cap_cmim w=50u l=50u
xcg2 VGC VSS cap_cmim w=50u l=50u
xcg3 VGC VSS cap_cmim w=50u l=50u
xcg4 VGC VSS cap_cmim w=50u l=50u
xcg5 VGC VSS cap_cmim w=50u l=50u
xcg6 VGC VSS cap_cmim w=50u l=50u

* bulk charge on the cascode gate, 120 x 0.7 pF
* the model puts 35 ohm of gate resistance in every instance, so the bulk is split into 150 um instances
* that charge in about 25 ps. seven 1950 um instances reached only a third of their charge within the pulse.
xmg0 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15  ; gate at most vcas, below the thick oxide's 3.3 v
xmg1 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg2 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg3 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg4 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg5 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg6 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg7 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg8 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg9 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg10 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg11 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg12 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg13 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg14 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg15 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg16 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg17 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg18 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg19 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg20 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg21 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg22 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg23 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg24 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg25 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg26 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg27 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg28 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg29 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg30 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg31 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg32 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg33 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg34 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg35 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg36 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg37 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg38 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg39 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg40 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg41 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg42 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg43 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg44 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg45 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg46 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg47 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg48 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg49 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg50 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg51 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg52 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg53 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg54 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg55 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg56 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg57 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg58 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg59 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg60 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg61 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg62 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg63 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg64 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg65 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg66 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg67 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg68 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg69 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg70 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg71 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg72 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg73 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg74 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg75 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg76 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg77 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg78 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg79 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg80 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg81 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg82 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg83 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg84 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg85 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg86 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg87 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg88 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg89 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg90 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg91 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg92 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg93 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg94 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg95 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg96 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg97 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg98 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg99 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg100 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg101 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg102 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg103 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg104 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg105 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg106 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg107 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg108 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg109 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg110 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg111 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg112 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg113 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg114 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg115 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg116 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg117 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg118 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
xmg119 VSS VGC VSS VSS sg13_hv_nmos w=150u l=1u ng=15
.ends tx_decap
