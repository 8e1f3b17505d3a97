# run by sta, with the file names in the environment that tests/mapping/check_mapping.sh sets

read_liberty $env(MAPPING_LIBERTY)
read_verilog $env(MAPPING_NETLIST)
link_design bus4

# constraints in ps and fF, whatever units the Liberty uses
set_cmd_units -time ps -capacitance fF
create_clock -name virtual -period 500
set_input_delay 50 -clock virtual [all_inputs]
set_output_delay 50 -clock virtual [all_outputs]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]

# worst path
sta::redirect_string_begin
report_checks -path_delay max -digits 3
set report [sta::redirect_string_end]
puts $report
if {[regexp {(-?[0-9.]+)\s+data arrival time} $report -> arrival]} {
    puts "data arrival $arrival ps"
}
