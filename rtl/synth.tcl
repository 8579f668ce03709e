# Sequencer to sg13g2_stdcell, run from the project root as: yosys -c rtl/synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
file mkdir $out

# Kit cells as black boxes, so the clock gate instance is kept
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sequencer.sv --top sequencer

hierarchy -check -top sequencer
synth -top sequencer -flatten

# Mapping
# The flops have no use for Q_N, so the dfrbpq cells are taken and no pin is left open.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_*
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Checks
check -assert
select -assert-none t:$*
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-none t:sg13g2_dl*
select -assert-count 9 t:sg13g2_dfrbpq_1
tee -o $out/sequencer_synth.stat stat -liberty $liberty

write_verilog -noattr $out/sequencer_synth.v
write_json $out/sequencer_synth.json
