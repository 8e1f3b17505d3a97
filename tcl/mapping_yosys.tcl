# run by yosys -c, with the file names in the environment that tests/mapping/check_mapping.sh sets
yosys -import

set liberty $env(MAPPING_LIBERTY)

# design, with the drivers kept as black boxes of the library
read_liberty -lib $liberty
read_verilog $env(MAPPING_DESIGN)
synth -top bus4

# mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

write_verilog -noattr -noexpr $env(MAPPING_NETLIST)
