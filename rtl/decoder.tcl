# =============================================================================
# decoder.tcl   Synthesis of the decoder to sg13g2_stdcell
# =============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build   $::env(BUILD)

# elaboration
read_slang rtl/decoder.sv
read_liberty -lib $liberty
hierarchy -check -top decoder
synth -top decoder -flatten

# technology mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# reports and netlists
tee -o $build/decoder.stat stat -liberty $liberty
check -assert
write_verilog -noattr $build/decoder.v
write_json $build/decoder.json
