set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/phasegen
if {[info exists ::env(PHASEGEN_BUILD)]} {
  set out $::env(PHASEGEN_BUILD)
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/phasegen.sv
yosys hierarchy -check -top phasegen

# MAP
yosys synth -top phasegen -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# Constants are tied through kit tie cells, one of each at most.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean

# CHECK
yosys check -assert -noinit
yosys tee -o $out/cells.txt stat -liberty $liberty

# WRITE
yosys write_json $out/phasegen.json
yosys write_verilog -noattr $out/phasegen_netlist.v
