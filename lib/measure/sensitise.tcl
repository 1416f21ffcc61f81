# Sensitisation: every delay arc, output edge and side state is simulated
# once, and the output must end within 10% of the supply of its new level.

namespace eval ::isotau::measure {
    variable sensitise_pct 10.0
}

# Control lines for one measured edge: the clock writes the old state, goes
# idle, moves to its level of the case, the other inputs follow, and then the
# related pin makes its edge. Times are deck literals with 17 digits.
proc ::isotau::measure::edge_case {ctx arc info side slew window name} {
    set clock [dict get $ctx arcs clock pin]
    set active_level [expr {[opening_edge $ctx] eq "rise" ? 1 : 0}]
    set idle_level [expr {1 - $active_level}]
    set related [dict get $arc related_pin]
    set end_level [expr {[dict get $info related] eq "rise" ? 1 : 0}]
    set store [dict get $ctx arcs store [dict get $info state]]
    set before [dict merge [dict get $info before] $side]
    set ramp [expr {$slew / [dict get $ctx span]}]
    set init_ramp [dict get $ctx init_ramp]

    # TIMELINE
    set start $init_ramp
    set return [expr {$start + $init_ramp + $window}]
    set clock_move [expr {$return + $init_ramp + $window}]
    set input_move [expr {$clock_move + $init_ramp + $window}]
    set at [expr {$input_move + $init_ramp + $window}]
    set stop [expr {$at + $ramp + $window}]

    # CLOCK
    set times [writing_clock $ctx $start $return $idle_level]
    if {$related eq $clock} {
        if {$end_level == $idle_level} {
            error "[arc_name $arc]: the measured clock edge returns the clock to idle"
        }
        lappend times $at [level $ctx $idle_level] [expr {$at + $ramp}] [level $ctx $end_level]
    } elseif {[dict exists $before $clock]} {
        set final [dict get $before $clock]
        lappend times $clock_move [level $ctx $idle_level] [expr {$clock_move + $init_ramp}] [level $ctx $final]
    }
    set lines [list [::isotau::deck::vector ${name}_clock $times] \
        "alter @[source_name $clock]\[pwl\] = ${name}_clock"]

    # OTHER INPUTS
    set count 0
    foreach pin [inputs $ctx] {
        if {$pin eq $clock} {
            continue
        }
        if {![dict exists $store $pin]} {
            error "[arc_name $arc]: store assignment sets no level for $pin"
        }
        set first [dict get $store $pin]
        if {$pin eq $related} {
            if {$first == $end_level} {
                error "[arc_name $arc]: $pin already stands at the level of its edge while the state is written"
            }
            set times [list 0 [level $ctx $first] $at [level $ctx $first] [expr {$at + $ramp}] [level $ctx $end_level]]
        } else {
            if {![dict exists $before $pin]} {
                error "[arc_name $arc]: the case sets no level for $pin"
            }
            set final [dict get $before $pin]
            set times [list 0 [level $ctx $first] $input_move [level $ctx $first] \
                [expr {$input_move + $init_ramp}] [level $ctx $final]]
        }
        lappend lines [::isotau::deck::vector ${name}_in$count $times] \
            "alter @[source_name $pin]\[pwl\] = ${name}_in$count"
        incr count
    }
    lappend lines "tran [::isotau::deck::number [dict get $ctx step]] [::isotau::deck::number $stop]"
    list [join $lines \n] $at
}

# True when the output starts within the limit of its old rail and ends
# within it of the new one.
proc ::isotau::measure::sensitised {vdd expected start level} {
    variable sensitise_pct
    set limit [expr {$sensitise_pct / 100.0 * $vdd}]
    set old [expr {$vdd - $expected}]
    expr {abs($level - $expected) <= $limit && abs($start - $old) <= $limit}
}

proc ::isotau::measure::arc_name {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin] [dict get $arc timing_type]"
}

# Each side state of an arc with the edges worked out for it.
proc ::isotau::measure::arc_cases {arc} {
    if {[dict exists $arc cases]} {
        return [dict get $arc cases]
    }
    set cases {}
    foreach side [dict get $arc sides] {
        lappend cases [dict create side $side edges [dict get $arc edges]]
    }
    return $cases
}

proc ::isotau::measure::sensitise {ctx index_1 index_2 folder} {
    set time [dict get $ctx time]
    set slew [expr {[lindex $index_1 0] * $time}]
    dict set ctx init_ramp [expr {$slew / [dict get $ctx span]}]
    set window [expr {[max_of $index_1] * $time}]

    set blocks {}
    set cases {}
    set outputs {}
    set n 0
    foreach arc [dict get $ctx arcs arcs] {
        if {[dict get $arc timing_type] ni {rising_edge falling_edge combinational clear preset}} {
            continue
        }
        set output [dict get $arc pin]
        dict set outputs $output 1
        foreach case [arc_cases $arc] {
            set side [dict get $case side]
            dict for {edge info} [dict get $case edges] {
                set block [list "* case $n: [arc_name $arc] $edge [list $side]"]
                lassign [edge_case $ctx $arc $info $side $slew $window case$n] lines at
                lappend block $lines \
                    "meas tran start find v([node $output]) at=[::isotau::deck::number $at]" \
                    "let level = v([node $output])\[length(v([node $output])) - 1\]" \
                    "echo RESULT case $n" "print start level" "destroy all"
                lappend blocks [join $block \n]
                lappend cases $n [list arc "[dict get $arc related_pin]->$output" edge $edge side $side \
                    output $output expected [expr {$edge eq "rise" ? [dict get $ctx vdd] : 0.0}]]
                incr n
            }
        }
    }
    if {$n == 0} {
        error "[dict get $ctx cell]: the arc file has no delay arc to sensitise"
    }
    set loads {}
    foreach output [dict keys $outputs] {
        lappend loads "cload_[node $output] [node $output] 0 [::isotau::deck::number [expr {[lindex $index_2 0] * [dict get $ctx capacitance]}]]"
    }
    set values [deck_values $ctx]
    dict set values LOADS [join $loads \n]
    dict set values RELTOL [dict get $ctx reltol]
    dict set values CASES [join $blocks \n\n]
    set keys {}
    foreach {k info} $cases {
        lappend keys "case $k"
    }
    set results [::isotau::ngspice::run $folder [::isotau::deck::fill [::isotau::deck::load sensitise] $values] -expect $keys]

    # JUDGE EACH CASE
    set report {}
    set failed {}
    foreach {key values} [records $results case] {
        set info [dict get $cases [lindex $key 1]]
        set start [value $values start $folder]
        set level [value $values level $folder]
        set expected [dict get $info expected]
        set old [expr {[dict get $ctx vdd] - $expected}]
        set line [format "%-12s %-4s %-40s from %7.4f V to %7.4f V (expected %.2f V to %.2f V)" \
            [dict get $info arc] [dict get $info edge] [list [dict get $info side]] $start $level $old $expected]
        lappend report $line
        if {![sensitised [dict get $ctx vdd] $expected $start $level]} {
            lappend failed $line
        }
    }
    if {[llength $failed] > 0} {
        error "[dict get $ctx cell]: sensitise failed in $folder:\n[join $failed \n]"
    }
    return $report
}
