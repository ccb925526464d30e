.subckt tx_pa_core VDD VSS EARLY LATE VGC VSN D X OUT

* edge combiner, stage 5
* Sized for m1 at 8 x 100 um. The combiner and inverter 6 scale with m1's width, and the taper's last
* stage with the combiner's inputs.
xn5a gb EARLY n5 VSS sg13_lv_nmos w=300u l=0.13u ng=60
xn5b n5 LATE VSS VSS sg13_lv_nmos w=300u l=0.13u ng=60
xp5a gb EARLY VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; holds gb high only while late is low after a trigger
xp5b gb LATE VDD VDD sg13_lv_pmos w=350u l=0.13u ng=70

* inverter 6
xn6 g gb VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40
xp6 g gb VDD VDD sg13_lv_pmos w=550u l=0.13u ng=110  ; strong pull-up so the gate reaches 90% of vdd at slow

* inverter supply decoupling, 10 x 3.76 pF
xcd1 VDD VSS cap_cmim w=50u l=50u  ; the combiner and inverter 6 draw about 4 pC per pulse
xcd2 VDD VSS cap_cmim w=50u l=50u
xcd3 VDD VSS cap_cmim w=50u l=50u
xcd4 VDD VSS cap_cmim w=50u l=50u
xcd5 VDD VSS cap_cmim w=50u l=50u
xcd6 VDD VSS cap_cmim w=50u l=50u
xcd7 VDD VSS cap_cmim w=50u l=50u
xcd8 VDD VSS cap_cmim w=50u l=50u
xcd9 VDD VSS cap_cmim w=50u l=50u
xcd10 VDD VSS cap_cmim w=50u l=50u

* m1 switch, 8 x 100 um
xm1_1 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_2 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_3 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_4 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_5 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_6 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_7 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_8 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40

* m2 cascode, 16 x 150 um
* Split into 150 um instances because the model puts a fixed gate resistance in each instance.
xm2_01 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_02 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_03 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_04 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_05 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_06 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_07 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_08 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_09 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_10 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_11 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_12 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_13 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_14 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_15 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_16 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30

* middle-node sink while awake
xn_sink mid VSN VSS VSS sg13_hv_nmos w=7u l=1u ng=7

* c1, 3 units (0.2 pF)
xc1_1 D VSS cap_cmim w=6.63u l=6.63u  ; 67 fF unit for c1, c2 and c3; the stack's own 0.61 pF makes up the rest of the drain capacitance
xc1_2 D VSS cap_cmim w=6.63u l=6.63u
xc1_3 D VSS cap_cmim w=6.63u l=6.63u

* c2, 3 units (0.2 pF)
xc2_1 X VSS cap_cmim w=6.63u l=6.63u
xc2_2 X VSS cap_cmim w=6.63u l=6.63u
xc2_3 X VSS cap_cmim w=6.63u l=6.63u

* c3, 9 units (0.6 pF)
xc3_1 X OUT cap_cmim w=6.63u l=6.63u
xc3_2 X OUT cap_cmim w=6.63u l=6.63u
xc3_3 X OUT cap_cmim w=6.63u l=6.63u
xc3_4 X OUT cap_cmim w=6.63u l=6.63u
xc3_5 X OUT cap_cmim w=6.63u l=6.63u
xc3_6 X OUT cap_cmim w=6.63u l=6.63u
xc3_7 X OUT cap_cmim w=6.63u l=6.63u
xc3_8 X OUT cap_cmim w=6.63u l=6.63u
xc3_9 X OUT cap_cmim w=6.63u l=6.63u

.ends tx_pa_core
