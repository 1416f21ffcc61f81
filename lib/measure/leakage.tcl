# Leakage power in every state of the arc file. A transient writes the state,
# then one operating point holds an instance for each state, started from the
# transient's node voltages, and all supply currents are summed.

namespace eval ::isotau::measure {
    variable leakage_gmin 1e-15
}

proc ::isotau::measure::internal_nodes {ctx} {
    set netlist [::isotau::spice::read [dict get $ctx netlist] [dict get $ctx cell]]
    set ports [dict get $netlist ports]
    set nodes {}
    foreach device [dict get $netlist devices] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net ni $ports && [string tolower $net] ni {0 gnd}} {
                dict set nodes $net 1
            }
        }
    }
    lsort [dict keys $nodes]
}

proc ::isotau::measure::state_case {ctx state nodes name} {
    set clock [clock_pin $ctx]
    set init_ramp [dict get $ctx init_ramp]
    set window [dict get $ctx settle]
    set start $init_ramp
    set return [expr {$start + $init_ramp + $window}]
    set change [expr {$return + $init_ramp}]
    set stop [expr {$change + $init_ramp + $window}]
    set stored [dict get $state IQ]
    set store [dict get $ctx arcs store $stored]
    set lines {}
    set times [writing_clock $ctx $start $return [dict get $state $clock]]
    lappend lines [::isotau::deck::vector ${name}_clock $times] \
        "alter @[source_name $clock]\[pwl\] = ${name}_clock"
    set count 0
    foreach pin [inputs $ctx] {
        if {$pin eq $clock} {
            continue
        }
        if {![dict exists $state $pin] || ![dict exists $store $pin]} {
            error "leakage state [list $state] or its store assignment sets no level for $pin"
        }
        lappend lines [string trimleft [step_pin $ctx $pin [dict get $store $pin] [dict get $state $pin] \
            [::isotau::deck::number $change] [::isotau::deck::number $init_ramp] ${name}_in$count]]
        incr count
    }
    lappend lines "tran [::isotau::deck::number [dict get $ctx step]] [::isotau::deck::number $stop]"
    set names {}
    set count 0
    foreach net [concat [outputs $ctx] $nodes] {
        set probe [expr {$net in $nodes ? "xdut.$net" : [node $net]}]
        lappend lines "let node$count = v($probe)\[length(v($probe)) - 1\]"
        lappend names node$count
        incr count
    }
    lappend lines "echo RESULT state [string range $name 5 end]" "print [join $names]" "destroy all"
    join $lines \n
}

# The Liberty when string of a state: inputs by name, the stored bit by the
# output pin whose function it is.
proc ::isotau::measure::when_text {ctx state} {
    set terms {}
    foreach pin [lsort [inputs $ctx]] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    foreach output [lsort [outputs $ctx]] {
        set function [dict get $ctx arcs pins $output function]
        if {$function eq "IQ"} {
            lappend terms [expr {[dict get $state IQ] ? $output : "!$output"}]
        } elseif {$function eq "IQ_N"} {
            lappend terms [expr {[dict get $state IQ] ? "!$output" : $output}]
        }
    }
    join $terms &
}

proc ::isotau::measure::leakage {ctx index_1 folder} {
    variable leakage_gmin
    set time [dict get $ctx time]
    dict set ctx init_ramp [expr {[lindex $index_1 0] * $time / [dict get $ctx span]}]
    dict set ctx settle [expr {2.0 * [max_of $index_1] * $time}]
    set states [dict get $ctx arcs leakage_states]
    if {[llength $states] == 0} {
        error "[dict get $ctx cell]: the arc file lists no leakage state"
    }
    set nodes [internal_nodes $ctx]
    set probes [concat [outputs $ctx] $nodes]

    # TRANSIENT THAT WRITES EACH STATE
    set blocks {}
    set keys {}
    set n 0
    foreach state $states {
        lappend blocks "* state $n: [list $state]\n[state_case $ctx $state $nodes state$n]"
        lappend keys "state $n"
        incr n
    }
    set values [deck_values $ctx]
    dict set values RELTOL [dict get $ctx reltol]
    dict set values CASES [join $blocks \n\n]
    set results [::isotau::ngspice::run [file join $folder states] \
        [::isotau::deck::fill [::isotau::deck::load leakage_state] $values] -expect $keys]

    # OPERATING POINT OF ALL STATES
    set body {}
    set nodesets {}
    set prints {}
    set keys {}
    foreach {key voltages} [records $results state] {
        set k [lindex $key 1]
        set state [lindex $states $k]
        lappend body ".subckt state$k"
        lappend body "xdut [port_nodes $ctx] [dict get $ctx cell]"
        lappend body [supplies $ctx]
        foreach pin [inputs $ctx] {
            lappend body "[source_name $pin] [node $pin] 0 [::isotau::deck::number [level $ctx [dict get $state $pin]]]"
        }
        lappend body ".ends" "x$k state$k"
        set count 0
        foreach net $probes {
            set inner [expr {$net in $nodes ? "xdut.$net" : [node $net]}]
            lappend nodesets ".nodeset v(x$k.$inner)=[::isotau::deck::number [value $voltages node$count [file join $folder states]]]"
            incr count
        }
        set sum {}
        dict for {pin type} [dict get $ctx arcs rails] {
            set volts [rail_level $ctx $pin]
            if {$volts != 0} {
                lappend sum "[::isotau::deck::number $volts] * i(v.x$k.vsupply_[node $pin])"
            }
        }
        lappend prints "let power = -([join $sum { + }])" "echo RESULT leakage $k" "print power"
        lappend keys "leakage $k"
    }
    set values [dict create CELL [dict get $ctx cell] CORNER [dict get $ctx corner] \
        MODELS [dict get $ctx models] VDD [::isotau::deck::number [dict get $ctx vdd]] \
        NETLIST [dict get $ctx netlist] STATES [join [concat $body $nodesets] \n] \
        GMIN [::isotau::deck::number $leakage_gmin] PRINTS [join $prints \n]]
    set results [::isotau::ngspice::run [file join $folder op] \
        [::isotau::deck::fill [::isotau::deck::load leakage] $values] -expect $keys]

    # NANOWATTS A STATE
    set found {}
    foreach {key values} [records $results leakage] {
        set k [lindex $key 1]
        set power [expr {[value $values power $folder] / [dict get $ctx power]}]
        if {$power <= 0} {
            error "$folder: leakage of state $k is $power, not a positive power"
        }
        lappend found [dict create when [when_text $ctx [lindex $states $k]] value $power]
    }
    return $found
}
