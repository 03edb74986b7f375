foreach library $::env(ACC_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(ACC_NETLIST)
link_design hanzet_acc
read_sdc $::env(ACC_SDC)

# cells on a path, less the registers at its ends
proc path_gates {path} {
    set ends {}
    foreach pin [list [get_property $path startpoint] [get_property $path endpoint]] {
        if {![$pin is_top_level_port]} {
            lappend ends [get_full_name [get_cells -of_objects $pin]]
        }
    }
    set gates {}
    foreach point [get_property $path points] {
        set pin [get_property $point pin]
        if {![$pin is_top_level_port]} {
            set cell [get_full_name [get_cells -of_objects $pin]]
            if {[lsearch -exact $ends $cell] < 0} {
                lappend gates $cell
            }
        }
    }
    return [llength [lsort -unique $gates]]
}

# a path object lives only until the next search, so each is read at once
set period [get_property [get_clocks clk] period]
set worst [lindex [find_timing_paths -path_delay max] 0]
set figures [list \
    "worst_slack_ps [format %.1f [get_property $worst slack]]" \
    "used_ps [format %.1f [expr {$period - [get_property $worst slack]}]]" \
    "path_gates [path_gates $worst]" \
    "path_start [get_full_name [get_property $worst startpoint]]" \
    "path_end [get_full_name [get_property $worst endpoint]]"]
set registers [lindex [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
                           -to [all_registers -data_pins]] 0]
lappend figures \
    "register_used_ps [format %.1f [expr {$period - [get_property $registers slack]}]]" \
    "register_path_gates [path_gates $registers]" \
    "register_path_start [get_full_name [get_property $registers startpoint]]" \
    "register_path_end [get_full_name [get_property $registers endpoint]]"

report_checks -path_delay max -format full -fields {fanout cap slew} -digits 1
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full -fields {fanout cap slew} -digits 1
report_checks -path_delay max -group_path_count 10 -format end -digits 1
report_check_types -max_slew -max_capacitance -violators

puts "period_ps [format %.1f $period]"
foreach figure $figures {
    puts $figure
}
