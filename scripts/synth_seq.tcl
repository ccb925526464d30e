yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# sources
read_liberty -lib $liberty
read_slang rtl/rieta_seq.sv --top rieta_seq
hierarchy -check -top rieta_seq

# mapping
synth -top rieta_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# constants and aliased ports need cells of their own before the netlist is written
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o build/rieta_seq.stat stat -liberty $liberty
write_verilog -noattr build/rieta_seq.v
write_json build/rieta_seq.json
