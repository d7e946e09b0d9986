# ==============================================================================
# synth_logic.tcl  Search logic onto sg13g2_stdcell, typical library
# ==============================================================================

set liberty $::env(LIBERTY_TYPICAL)
set out     $::env(LOGIC_DIR)

yosys read_slang rtl/posy_search.sv
yosys synth -top posy_search -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/posy_search.v
