# Wake-up sequencer synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

# Read the cells and the RTL
yosys read_liberty -lib $liberty
yosys read_slang rtl/drytrim_seq.sv
yosys hierarchy -check -top drytrim_seq

# Map onto the typical standard cells, with every flip-flop a reset type
yosys synth -top drytrim_seq -flatten
yosys dfflegalize -cell {$_DFF_PN0_} 01
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# Tie constants and split multi-bit nets
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

# Check and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/seq/drytrim_seq.v
