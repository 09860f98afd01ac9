# =============================================================================
# pmc.tcl    Synthesis of the controller onto sg13g2_stdcell
# =============================================================================

set liberty $::env(LIBERTY)
set out     $::env(OUT)

yosys read_slang rtl/pmc.sv --top pmc
yosys synth -top pmc -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys insbuf -buf sg13g2_buf_2 A X
yosys stat -liberty $liberty
yosys write_json $out/pmc.json
yosys write_verilog -noattr $out/pmc.v
