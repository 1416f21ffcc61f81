# Shared pieces of every characterisation deck: supplies, sources, thresholds,
# the timeline of the initialising cycle and result checks.

namespace eval ::isotau::measure {
    namespace export context
}

# UNITS
proc ::isotau::measure::unit_scale {text kind} {
    ::isotau::liberty::unit_scale $text $kind
}

# CONTEXT
# Everything a deck needs about the cell and corner, in SPICE units.
proc ::isotau::measure::context {cell arcs corner header netlist ports} {
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                 slew_derate_from_library time_unit capacitive_load_unit
                 leakage_power_unit} {
        if {![dict exists $header $key]} {
            error "corner header has no $key"
        }
    }
    if {[dict get $header slew_derate_from_library] != 1.0} {
        error "slew_derate_from_library [dict get $header slew_derate_from_library] is not handled"
    }
    set vdd [dict get $corner vdd]
    set ctx [dict create cell $cell corner [dict get $corner name] vdd $vdd \
        netlist [file normalize $netlist] ports $ports arcs $arcs \
        models [::isotau::deck::models $corner] \
        time [unit_scale [dict get $header time_unit] time] \
        capacitance [unit_scale [dict get $header capacitive_load_unit] capacitance] \
        power [unit_scale [dict get $header leakage_power_unit] power]]
    foreach dir {rise fall} {
        dict set ctx v_in_$dir [expr {$vdd * [dict get $header input_threshold_pct_$dir] / 100.0}]
        dict set ctx v_out_$dir [expr {$vdd * [dict get $header output_threshold_pct_$dir] / 100.0}]
        set low [dict get $header slew_lower_threshold_pct_$dir]
        set high [dict get $header slew_upper_threshold_pct_$dir]
        dict set ctx slew_low_$dir [expr {$vdd * $low / 100.0}]
        dict set ctx slew_high_$dir [expr {$vdd * $high / 100.0}]
        dict set ctx span_$dir [expr {($high - $low) / 100.0}]
    }
    if {[dict get $ctx span_rise] != [dict get $ctx span_fall]} {
        error "rise and fall slew thresholds differ; the ramp shape assumes one span"
    }
    dict set ctx span [dict get $ctx span_rise]
    return $ctx
}

# NODES AND SOURCES
proc ::isotau::measure::node {pin} {
    string tolower $pin
}

proc ::isotau::measure::rail_level {ctx pin} {
    set type [dict get $ctx arcs rails $pin]
    switch -- $type {
        primary_power - nwell { return [dict get $ctx vdd] }
        primary_ground - pwell { return 0 }
        default { error "rail $pin has pg_type '$type'" }
    }
}

proc ::isotau::measure::level {ctx value} {
    switch -- $value {
        0 { return 0 }
        1 { return [dict get $ctx vdd] }
        default { error "logic level '$value' is neither 0 nor 1" }
    }
}

proc ::isotau::measure::supplies {ctx} {
    set lines {}
    foreach pin [dict keys [dict get $ctx arcs rails]] {
        lappend lines "vsupply_[node $pin] [node $pin] 0 [::isotau::deck::number [rail_level $ctx $pin]]"
    }
    join $lines \n
}

proc ::isotau::measure::port_nodes {ctx} {
    set nodes {}
    foreach port [dict get $ctx ports] {
        if {![dict exists $ctx arcs rails $port] && ![dict exists $ctx arcs pins $port]} {
            error "port $port of [dict get $ctx cell] is neither a rail nor a pin of the arc file"
        }
        lappend nodes [node $port]
    }
    join $nodes " "
}

proc ::isotau::measure::inputs {ctx} {
    set found {}
    dict for {pin info} [dict get $ctx arcs pins] {
        if {[dict get $info direction] eq "input"} {
            lappend found $pin
        }
    }
    return $found
}

proc ::isotau::measure::outputs {ctx} {
    set found {}
    dict for {pin info} [dict get $ctx arcs pins] {
        if {[dict get $info direction] eq "output"} {
            lappend found $pin
        }
    }
    return $found
}

# Every input gets a PWL source; the control block replaces its waveform.
proc ::isotau::measure::sources {ctx} {
    set lines {}
    foreach pin [inputs $ctx] {
        lappend lines "vin_[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    join $lines \n
}

proc ::isotau::measure::source_name {pin} {
    return vin_[node $pin]
}

# A control-block line pair that holds PIN at VALUE for the whole run.
proc ::isotau::measure::hold_pin {ctx pin value name} {
    set volts [::isotau::deck::number [level $ctx $value]]
    return [join [list \
        "  let $name = vector(4)" \
        "  let $name\[0\] = 0" \
        "  let $name\[1\] = $volts" \
        "  let $name\[2\] = 1" \
        "  let $name\[3\] = $volts" \
        "  alter @[source_name $pin]\[pwl\] = $name"] \n]
}

# A control-block block that moves PIN from FROM to TO at the vector
# expression AT with ramp RAMP (a deck literal); constant when they agree.
proc ::isotau::measure::step_pin {ctx pin from to at ramp name} {
    if {$from == $to} {
        return [hold_pin $ctx $pin $from $name]
    }
    set low [::isotau::deck::number [level $ctx $from]]
    set high [::isotau::deck::number [level $ctx $to]]
    return [join [list \
        "  let $name = vector(6)" \
        "  let $name\[0\] = 0" \
        "  let $name\[1\] = $low" \
        "  let $name\[2\] = $at" \
        "  let $name\[3\] = $low" \
        "  let $name\[4\] = $at + $ramp" \
        "  let $name\[5\] = $high" \
        "  alter @[source_name $pin]\[pwl\] = $name"] \n]
}

# Clock edge after which the output takes the data: a flip-flop's active
# edge, a latch's opening edge.
proc ::isotau::measure::opening_edge {ctx} {
    if {[dict exists $ctx arcs clock opens]} {
        return [dict get $ctx arcs clock opens]
    }
    dict get $ctx arcs clock active
}

# Clock waveform that writes the stored bit: idle, an opening edge at START,
# back at RETURN to the logic level AFTER. Ramps are INIT_RAMP long.
proc ::isotau::measure::writing_clock {ctx start return after} {
    set init_ramp [dict get $ctx init_ramp]
    set active [expr {[opening_edge $ctx] eq "rise" ? 1 : 0}]
    set idle [expr {1 - $active}]
    list 0 [level $ctx $idle] $start [level $ctx $idle] \
        [expr {$start + $init_ramp}] [level $ctx $active] $return [level $ctx $active] \
        [expr {$return + $init_ramp}] [level $ctx $after]
}

# COMMON DECK VALUES
proc ::isotau::measure::deck_values {ctx} {
    dict create \
        CELL [dict get $ctx cell] \
        CORNER [dict get $ctx corner] \
        MODELS [dict get $ctx models] \
        VDD [::isotau::deck::number [dict get $ctx vdd]] \
        NETLIST [dict get $ctx netlist] \
        SUPPLIES [supplies $ctx] \
        PORTS [port_nodes $ctx] \
        SOURCES [sources $ctx]
}

# ANALYSIS NAMES
# Words of an analysis name: KIND, the pins (one for a pulse width, two for
# the others) and the remaining words. Pin names may hold underscores
# (GATE_N), so each pin is matched against the cell's own, the longest first.
proc ::isotau::measure::analysis_parts {arcs analysis} {
    set words [split $analysis _]
    set kind [lindex $words 0]
    if {$kind in {capacitance leakage}} {
        return [list $kind]
    }
    set count [expr {$kind eq "pulse" ? 1 : 2}]
    set found [PinWords [dict keys [dict get $arcs pins]] [lrange $words 1 end] $count]
    if {$found eq ""} {
        error "analysis $analysis does not name $count pins of [dict get $arcs cell] followed by its settings"
    }
    concat [list $kind] $found
}

# COUNT pins from the front of WORDS and at least one word after them, or
# an empty list.
proc ::isotau::measure::PinWords {pins words count} {
    if {$count == 0} {
        return [expr {[llength $words] > 0 ? $words : ""}]
    }
    for {set n [expr {[llength $words] - 1}]} {$n >= 1} {incr n -1} {
        set name [join [lrange $words 0 [expr {$n - 1}]] _]
        if {$name ni $pins} {
            continue
        }
        set rest [PinWords $pins [lrange $words $n end] [expr {$count - 1}]]
        if {$rest ne ""} {
            return [concat [list $name] $rest]
        }
    }
    return ""
}

# RESULTS
# The values of the records whose key starts with WORD, in key order.
proc ::isotau::measure::records {results word} {
    set found {}
    foreach record $results {
        if {[lindex [dict get $record key] 0] eq $word} {
            lappend found [dict get $record key] [dict get $record values]
        }
    }
    return $found
}

proc ::isotau::measure::value {values name folder} {
    if {![dict exists $values $name]} {
        error "$folder: result has no value '$name'"
    }
    dict get $values $name
}

proc ::isotau::measure::runs_folder {root corner cell analysis} {
    file join $root build runs $corner $cell $analysis
}

proc ::isotau::measure::write_result {file data {generator "isotau characterise"}} {
    file mkdir [file dirname $file]
    set temporary $file.[pid].[clock microseconds]
    set channel [open $temporary w]
    puts $channel "# generated by $generator"
    puts $channel [list set result $data]
    close $channel
    file rename -force -- $temporary $file
}

proc ::isotau::measure::read_result {file} {
    if {![file exists $file]} {
        error "no result file $file"
    }
    set result {}
    set script [open $file r]
    set text [read $script]
    close $script
    if {[catch {eval $text}] || $result eq ""} {
        error "$file does not hold a result"
    }
    return $result
}

# LISTS
proc ::isotau::measure::midpoints {values} {
    set dense {}
    foreach left [lrange $values 0 end-1] right [lrange $values 1 end] {
        lappend dense $left [expr {($left + $right) / 2.0}]
    }
    lappend dense [lindex $values end]
    return $dense
}

proc ::isotau::measure::max_of {values} {
    if {[llength $values] == 0} {
        error "maximum of an empty list"
    }
    tcl::mathfunc::max {*}$values
}
