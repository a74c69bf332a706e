set liberty $::env(ADKIN_LIBERTY)

# READ
yosys read_liberty -lib $liberty
yosys read_verilog $::env(ADKIN_DESIGN)
yosys hierarchy -check -top flop_to_port

# GENERIC CELLS
yosys proc
yosys opt
yosys techmap
yosys opt

# LIBRARY CELLS
yosys dfflibmap -liberty $liberty
yosys tee -q -o dfflibmap.json stat -json
yosys abc -liberty $liberty
yosys opt_clean

# COUNTS
yosys stat
yosys tee -q -o mapped.json stat -json
