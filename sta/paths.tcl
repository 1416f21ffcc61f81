# DESIGN
# library, netlist, top, capture and the conditions (clocks, period, slew,
# wire_load, output_load, in the library's units) come from the prelude that
# lib/paths.tcl writes.
read_liberty $library
read_verilog $netlist
link_design $top

# OpenSTA links a cell it cannot find as a black box with a warning and goes
# on, so every instance is looked up in the library here.
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    if {[llength [get_lib_cells -quiet */$cell]] == 0} {
        error "cell $cell of instance [get_full_name $instance] in $netlist is missing from $library"
    }
}

# CLOCKS
# Propagated, so that the clock pins see the input transition of the ports.
foreach {name waveform} $clocks {
    if {[llength [get_ports -quiet $name]] > 0} {
        create_clock -name $name -period $period -waveform $waveform [get_ports $name]
    }
}
set_propagated_clock [all_clocks]

# SLEWS AND LOADS
set_input_transition $slew [all_inputs]
foreach net [get_nets *] {
    if {[llength [get_ports -quiet [get_full_name $net]]] == 0} {
        set_load $wire_load $net
    }
}
set_load $output_load [all_outputs]

# REPORTS
foreach edge {rise fall} {
    puts "== arrival $edge $capture"
    report_checks -path_delay max -${edge}_to [get_pins $capture] -format full_clock_expanded \
        -fields {capacitance slew input_pins} -digits 5
}
