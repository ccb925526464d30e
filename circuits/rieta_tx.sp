* rieta_tx top level: blocks, coils, decoupling and estimated leads

.include ../build/rieta_seq.spice

.subckt rieta_tx VDD VCAS VSS IREF EN CLK RST_N TRIG RDY OUT params: lead=1

* wake-up sequencer, kit cells
xseq VDD VSS CLK RST_N EN bias_en trig_en RDY rieta_seq

* analog chain
xbias VDD VCAS VSS IREF bias_en vcn vcp vgc vsn tx_bias
xsupply VDD VSS bias_en vdrv tx_supply
xshaper vdrv VSS TRIG trig_en vcn vcp early late tx_shaper
xdriver vdrv VSS early late early_d late_d tx_driver
xpa vdrv VSS early_d late_d vgc vsn d x OUT tx_pa_core
xdecap vl1d VSS vgc tx_decap

* coils, from the search on the short stack bench at slow_hot and slow with the drawn core's drain wiring
* the 65 pH of leads in l1's loop add about 30% to it
xl1 l1a l1b rieta_ind l=0.2392n
xl2 l2a l2b rieta_ind l=0.5762n
xl3 l3a l3b rieta_ind l=3.411n

* leads, 10 um TopMetal2 at 0.66 pH/um and 11 mohm/sq; lead scales them for the review run with doubled leads
xlead_feed VDD vl1 rieta_lead l={66p*lead} r={0.11*lead}
xlead_decap vl1 vl1d rieta_lead l={13p*lead} r={0.022*lead}
xlead_l1s vl1 l1a rieta_lead l={26p*lead} r={0.044*lead}
xlead_l1d l1b d rieta_lead l={26p*lead} r={0.044*lead}
xlead_l2d d l2a rieta_lead l={26p*lead} r={0.044*lead}
xlead_l2x l2b x rieta_lead l={26p*lead} r={0.044*lead}
xlead_l3o OUT l3a rieta_lead l={26p*lead} r={0.044*lead}
xlead_l3s l3b VSS rieta_lead l={26p*lead} r={0.044*lead}

* wire loads between blocks, 0.2 fF/um of Metal3 over substrate
cw_bias_en bias_en VSS 30f
cw_trig_en trig_en VSS 30f
cw_vcn vcn VSS 20f
cw_vcp vcp VSS 20f
cw_early early VSS 6f
cw_late late VSS 6f
cw_early_d early_d VSS 15f
cw_late_d late_d VSS 15f
cw_vsn vsn VSS 20f
cw_vgc vgc VSS 40f
cw_rdy RDY VSS 20f
.ends rieta_tx
