# Sequencer synthesis
# Run from the project root: yosys -c scripts/synth_sequencer.tcl

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/synth

# Read the kit cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sequencer.sv
yosys hierarchy -check -top sequencer

# Map onto the kit cells; the instantiated delay and driver cells stay as written
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys tee -o build/synth/sequencer_stat.txt stat -liberty $liberty

# Write the netlist for the SPICE writer and the flow
yosys write_json build/synth/sequencer.json
yosys write_verilog -noattr build/synth/sequencer.v
