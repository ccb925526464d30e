.subckt tx_supply VDD VSS EN VDRV

* header gate
xn_en enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_en enb EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* thick-oxide header, 8 x 100 um
* Thin oxide would leak several microamperes at fast with the header open, so the header is hv.
xp_h1 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h2 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h3 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h4 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h5 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h6 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h7 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20
xp_h8 VDRV enb VDD VDD sg13_hv_pmos w=100u l=0.45u ng=20

* vdrv decoupling, 30 x 3.76 pF
xcv1 VDRV VSS cap_cmim w=50u l=50u  ; with the 37.6 pF in tx_pa_core, 5 pC per pulse droops vdrv by about 33 mV
xcv2 VDRV VSS cap_cmim w=50u l=50u
xcv3 VDRV VSS cap_cmim w=50u l=50u
xcv4 VDRV VSS cap_cmim w=50u l=50u
xcv5 VDRV VSS cap_cmim w=50u l=50u
xcv6 VDRV VSS cap_cmim w=50u l=50u
xcv7 VDRV VSS cap_cmim w=50u l=50u
xcv8 VDRV VSS cap_cmim w=50u l=50u
xcv9 VDRV VSS cap_cmim w=50u l=50u
xcv10 VDRV VSS cap_cmim w=50u l=50u
xcv11 VDRV VSS cap_cmim w=50u l=50u
xcv12 VDRV VSS cap_cmim w=50u l=50u
xcv13 VDRV VSS cap_cmim w=50u l=50u
xcv14 VDRV VSS cap_cmim w=50u l=50u
xcv15 VDRV VSS cap_cmim w=50u l=50u
xcv16 VDRV VSS cap_cmim w=50u l=50u
xcv17 VDRV VSS cap_cmim w=50u l=50u
xcv18 VDRV VSS cap_cmim w=50u l=50u
xcv19 VDRV VSS cap_cmim w=50u l=50u
xcv20 VDRV VSS cap_cmim w=50u l=50u
xcv21 VDRV VSS cap_cmim w=50u l=50u
xcv22 VDRV VSS cap_cmim w=50u l=50u
xcv23 VDRV VSS cap_cmim w=50u l=50u
xcv24 VDRV VSS cap_cmim w=50u l=50u
xcv25 VDRV VSS cap_cmim w=50u l=50u
xcv26 VDRV VSS cap_cmim w=50u l=50u
xcv27 VDRV VSS cap_cmim w=50u l=50u
xcv28 VDRV VSS cap_cmim w=50u l=50u
xcv29 VDRV VSS cap_cmim w=50u l=50u
xcv30 VDRV VSS cap_cmim w=50u l=50u
.ends tx_supply
