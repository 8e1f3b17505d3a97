# the file names and victim names are set by the run.tcl that sources this script

proc json_number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        return null
    }
    return [format %.9g $value]
}

proc json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc captured {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    return $text
}

# libraries
foreach file $liberty_files {
    # the kit's SIMPLE libraries put timing groups on output pins, and OpenSTA warns once per group;
    # the message is about the kit's file, not the views, so it is suppressed for these files only
    set simple [string match *_SIMPLE_* [file tail $file]]
    if {$simple} {
        suppress_msg 1212
    }
    read_liberty $file
    if {$simple} {
        unsuppress_msg 1212
    }
}

# design
read_verilog $verilog_file
link_design $top_module
read_spef $spef_file

# properties and reports in ps and fF
set_cmd_units -time ps -capacitance fF
read_sdc $sdc_file
set_delay_calculator arnoldi

# victim paths
set paths {}
foreach edge {rise fall} {
    set ends [find_timing_paths -from [get_ports $input_port] -to [get_ports $output_port] \
        -${edge}_through [get_pins $receiver_pin]]
    if {[llength $ends] == 0} {
        continue
    }
    set path [expr {[[[lindex $ends 0] path] arrival] * 1e12}]

    # read pin properties only after find_timing_paths, because OpenSTA 3.1 segfaults on them before any search
    set driver_arrival [get_property [get_pins $driver_pin] arrival_max_$edge]
    set receiver_arrival [get_property [get_pins $receiver_pin] arrival_max_$edge]
    set slew [get_property [get_pins $receiver_pin] slew_max_$edge]
    set wire [expr {$receiver_arrival - $driver_arrival}]
    lappend paths [format {{"edge": "%s", "path_ps": %s, "stage_ps": %s, "wire_ps": %s, "far_slew_ps": %s}} \
        $edge [json_number $path] [json_number $receiver_arrival] [json_number $wire] [json_number $slew]]
}

# electrical checks
set text [captured {report_check_types -max_capacitance -max_slew -violators -digits 6 -no_line_splits}]
set check ""
set violations {}
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line eq "max capacitance"} {
        set check max_capacitance
    } elseif {$line eq "max slew"} {
        set check max_slew
    } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\(VIOLATED\)$} $line -> pin limit value]} {
        lappend violations [format {{"check": %s, "pin": %s, "limit": %s, "value": %s}} \
            [json_string $check] [json_string $pin] [json_number $limit] [json_number $value]]
    }
}
set capacitance_count [sta::max_capacitance_violation_count]
set slew_count [sta::max_slew_violation_count]

# victim wire capacitance, the larger of its min and max
set text [captured {report_net -digits 6 $victim_net}]
set capacitance null
if {[regexp {Wire capacitance:\s*([0-9.]+)(?:-([0-9.]+))?} $text -> low high]} {
    set capacitance [json_number [expr {$high eq "" ? $low : max($low, $high)}]]
}

# report
set report [open $report_file w]
puts $report "{"
puts $report "  \"victim\": [json_string $victim_net],"
puts $report "  \"paths\": \[\n    [join $paths ",\n    "]\n  \],"
puts $report "  \"victim_wire_capacitance_ff\": $capacitance,"
puts $report "  \"violation_counts\": {\"max_capacitance\": $capacitance_count, \"max_slew\": $slew_count},"
puts $report "  \"violations\": \[\n    [join $violations ",\n    "]\n  \]"
puts $report "}"
close $report
