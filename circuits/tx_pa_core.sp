.subckt tx_pa_core VDD VSS EARLY LATE VGC VSN D X OUT

* edge combiner, stage 5
* Sized for m1 at 1225 um. The late pull-up and inverter 6's pull-down are raised above the plain scaling,
* so the trailing edge follows the late step quickly and more of the window goes to reaching the top at slow.
xn5a gb EARLY n5 VSS sg13_lv_nmos w=460u l=0.13u ng=92
xn5b n5 LATE VSS VSS sg13_lv_nmos w=460u l=0.13u ng=92
xp5a gb EARLY VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12  ; holds gb high only while late is low after a trigger
xp5b gb LATE VDD VDD sg13_lv_pmos w=800u l=0.13u ng=160

* inverter 6
xn6 g gb VSS VSS sg13_lv_nmos w=460u l=0.13u ng=92
xp6 g gb VDD VDD sg13_lv_pmos w=840u l=0.13u ng=168  ; strong pull-up so the gate reaches 90% of vdd at slow

* switch gate held at vss in sleep
* The driver's supply is cut in sleep, so the hold signal is an inverter of vgc supplied from d, which
* rests at the outer vdd through l1. vgc sits above d while awake and at vss in sleep.
xp6h hold VGC D D sg13_hv_pmos w=0.5u l=2u  ; weak, so d's swing after turn-off leaves hold low
xn6h hold VGC VSS VSS sg13_hv_nmos w=1u l=0.45u
xn6k g hold VSS VSS sg13_hv_nmos w=10u l=0.45u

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

* m1 switch, 13 x 94.23 um
xm1_1 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38  ; 1225 um from the search, 12 x 100 um gave 0.03 V less at slow_hot
xm1_2 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_3 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_4 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_5 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_6 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_7 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_8 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_9 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_10 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_11 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_12 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38
xm1_13 mid g VSS VSS sg13_lv_nmos w=94.23u l=0.13u ng=38

* m2 cascode, 25 x 147 um
* Split into instances of at most 150 um because the model puts a fixed gate resistance in each instance.
xm2_01 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_02 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_03 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_04 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_05 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_06 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_07 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_08 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_09 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_10 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_11 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_12 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_13 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_14 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_15 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_16 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_17 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_18 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_19 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_20 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_21 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_22 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_23 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_24 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29
xm2_25 D VGC mid VSS sg13_hv_nmos w=147u l=0.45u ng=29

* middle-node sink while awake
xn_sink mid VSN VSS VSS sg13_hv_nmos w=7u l=1u ng=7

* c1, 1 x 60 fF
xc1_1 D VSS cap_cmim w=6.27u l=6.27u  ; the stack's own 1.51 pF and 0.6 pF of drawn drain wiring make up the rest

* c2, 1 x 279 fF
xc2_1 X VSS cap_cmim w=13.58u l=13.58u

* c3, 3 x 269 fF
xc3_1 X OUT cap_cmim w=13.33u l=13.33u
xc3_2 X OUT cap_cmim w=13.33u l=13.33u
xc3_3 X OUT cap_cmim w=13.33u l=13.33u

.ends tx_pa_core
