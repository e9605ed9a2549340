# openroad -exit flow/sta.tcl, with FLOW_RESULTS, FLOW_LIBERTY and FLOW_SDC set
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC} {
    if { ![info exists ::env($name)] } {
        puts "sta: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "result setup_slack_ns [sta::worst_slack -max]"
puts "result hold_slack_ns [sta::worst_slack -min]"
puts "result antenna_violations [check_antennas]"

# walk back from a phase port through its output buffers to the gate
proc phase_gate { port_name } {
    set net [get_nets $port_name]
    for { set depth 0 } { $depth < 4 } { incr depth } {
        set driver [get_pins -of_objects $net -filter "direction==output"]
        if { [llength $driver] != 1 } {
            error "no single driver on [get_full_name $net]"
        }
        set cell [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction==input"]
        if { [llength $inputs] != 1 } {
            return [list $cell $driver $inputs]
        }
        set net [get_nets -of_objects $inputs]
    }
    error "no gate found behind $port_name"
}

set period [get_property [get_clocks clk] period]
# the clock is created without a waveform, so it falls at half the period
set fall_edge [expr { $period / 2 }]
set gates {}

# clock at each gate must fall before the ring output moves
for { set i 0 } { $i < 16 } { incr i } {
    lassign [phase_gate "ph\[$i\]"] cell output inputs
    set clock_pins {}
    set data_pins {}
    foreach pin $inputs {
        if { [llength [get_property $pin clocks]] > 0 } {
            lappend clock_pins $pin
        } else {
            lappend data_pins $pin
        }
    }
    if { [llength $clock_pins] != 1 || [llength $data_pins] != 1 } {
        puts "sta: gate [get_full_name $cell] of ph\[$i\] has no single clock and data input"
        exit 1
    }
    set clock_fall [get_property [lindex $clock_pins 0] arrival_max_fall]
    set data_rise [get_property [lindex $data_pins 0] arrival_min_rise]
    set data_fall [get_property [lindex $data_pins 0] arrival_min_fall]
    set data_change [expr { min($data_rise, $data_fall) }]
    # a data arrival from the rising edge would be a launch this check does not model
    if { $data_change < $fall_edge } {
        puts "sta: ring input of [get_full_name $cell] changes before the falling edge"
        exit 1
    }
    puts "result gate_margin ph$i [expr { $data_change - $clock_fall }] [get_full_name $cell]"
    lappend gates $cell [lindex $data_pins 0] $output
}

# phase fall through the clock path alone, as the gate's ring input falls later
foreach { cell data_pin output } $gates {
    set_disable_timing -from [get_property $data_pin lib_pin_name] \
        -to [get_property $output lib_pin_name] $cell
}
for { set i 0 } { $i < 16 } { incr i } {
    set ends [find_timing_paths -fall_to [get_ports "ph\[$i\]"] -path_delay max]
    if { [llength $ends] != 1 } {
        puts "sta: no falling path to ph\[$i\]"
        exit 1
    }
    set arrival [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
    set delay [expr { $arrival - $fall_edge }]
    if { $delay <= 0 || $delay >= $period / 2 } {
        puts "sta: falling delay of ph\[$i\] out of range: $delay"
        exit 1
    }
    puts "result fall_delay ph$i $delay"
}
puts "result done"
