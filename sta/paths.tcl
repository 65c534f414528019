# the driver's 20 to 80 % transition in ns and each output's load in pF, printed for the transistor-level bench
set input_transition 0.1
set output_load 0.005

proc report_path {arguments} {
    report_checks -path_delay max -fields {fanout cap slew input_pins} -digits 6 {*}$arguments
}

# a request line names edge and pin pairs from the startpoint to the endpoint
proc request_arguments {line} {
    set pairs [regexp -all -inline {\S+} $line]
    set count [expr {[llength $pairs] / 2}]
    if {[llength $pairs] % 2 != 0 || $count < 2} {
        error "request is not edge and pin pairs from start to end: $line"
    }
    set arguments {}
    for {set i 0} {$i < $count} {incr i} {
        set edge [lindex $pairs [expr {2 * $i}]]
        set pin [lindex $pairs [expr {2 * $i + 1}]]
        if {$edge ni {rise fall}} {
            error "edge $edge is neither rise nor fall in: $line"
        }
        if {$i == 0 || $i == $count - 1} {
            set found [get_ports -quiet $pin]
        } else {
            set found [get_pins -quiet $pin]
        }
        if {[llength $found] != 1} {
            error "no single port or pin $pin in: $line"
        }
        if {$i == 0} {
            lappend arguments -${edge}_from $found
        } elseif {$i == $count - 1} {
            lappend arguments -${edge}_to $found
        } else {
            lappend arguments -${edge}_through $found
        }
    }
    return $arguments
}

if {[catch {
    read_liberty $::env(STA_LIBERTY)
    read_verilog $::env(STA_NETLIST)
    link_design $::env(STA_TOP)

    create_clock -name virtual -period 100
    set_input_delay 0 -clock virtual [all_inputs]
    set_output_delay 0 -clock virtual [all_outputs]
    set_input_transition $input_transition [all_inputs]
    set_load $output_load [all_outputs]

    puts "section units"
    report_units
    puts "section setting"
    puts "input_transition $input_transition"
    puts "output_load $output_load"

    if {[info exists ::env(STA_REQUESTS)]} {
        set handle [open $::env(STA_REQUESTS)]
        set number 0
        foreach line [split [read $handle] "\n"] {
            if {[string trim $line] eq ""} {
                continue
            }
            puts "section request $number"
            report_path [request_arguments $line]
            incr number
        }
        close $handle
    } else {
        puts "section worst"
        report_path [list -group_path_count $::env(STA_PATHS) -endpoint_path_count $::env(STA_PATHS)]
    }
    puts "section end"
} message]} {
    puts "Error: $message"
    exit 1
}
