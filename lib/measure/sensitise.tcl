# Sensitisation: every delay arc, output edge and side state is simulated
# once, and the output must end within 10% of the supply of its new level.

namespace eval ::isotau::measure {
    variable sensitise_pct 10.0
}

# Control lines for one edge of ARC: initialising edge, idle, measured edge.
# Times are deck literals with 17 digits, so they reach the PWL exactly.
proc ::isotau::measure::edge_case {ctx arc edge side slew window name} {
    set related [dict get $arc related_pin]
    set related_edge [dict get $arc edges $edge related]
    set ramp [expr {$slew / [dict get $ctx span]}]
    set init_ramp [dict get $ctx init_ramp]
    set start $init_ramp
    set return [expr {$start + $init_ramp + $window}]
    set change [expr {$return + $init_ramp}]
    set at [expr {$change + $init_ramp + $window}]
    set stop [expr {$at + $ramp + $window}]
    if {$related_edge eq "rise"} {
        set idle 0
        set active [dict get $ctx vdd]
    } else {
        set idle [dict get $ctx vdd]
        set active 0
    }
    set times [list 0 $idle $start $idle [expr {$start + $init_ramp}] $active \
        $return $active [expr {$return + $init_ramp}] $idle $at $idle [expr {$at + $ramp}] $active]
    set lines [list [::isotau::deck::vector ${name}_clock $times] \
        "alter @[source_name $related]\[pwl\] = ${name}_clock"]
    set count 0
    dict for {pin pair} [edge_levels $ctx $arc $edge] {
        lassign $pair from to
        if {[dict exists $side $pin]} {
            set to [dict get $side $pin]
        }
        lappend lines [string trimleft [step_pin $ctx $pin $from $to [::isotau::deck::number $change] \
            [::isotau::deck::number $init_ramp] ${name}_in$count]]
        incr count
    }
    lappend lines "tran [::isotau::deck::number [dict get $ctx step]] [::isotau::deck::number $stop]"
    join $lines \n
}

proc ::isotau::measure::sensitise {ctx index_1 index_2 folder} {
    variable sensitise_pct
    set time [dict get $ctx time]
    set slew [expr {[lindex $index_1 0] * $time}]
    dict set ctx init_ramp [expr {$slew / [dict get $ctx span]}]
    set window [expr {4.0 * [max_of $index_1] * $time}]

    set blocks {}
    set cases {}
    set outputs {}
    set n 0
    foreach arc [dict get $ctx arcs arcs] {
        if {[dict get $arc timing_type] ni {rising_edge falling_edge}} {
            continue
        }
        set output [dict get $arc pin]
        dict set outputs $output 1
        foreach edge {rise fall} {
            if {![dict exists $arc edges $edge]} {
                continue
            }
            foreach side [dict get $arc sides] {
                set block [list "* case $n: [dict get $arc related_pin]->$output $edge [list $side]"]
                lappend block [edge_case $ctx $arc $edge $side $slew $window case$n]
                lappend block "let level = v([node $output])\[length(v([node $output])) - 1\]" \
                    "echo RESULT case $n" "print level" "destroy all"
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
    set limit [expr {$sensitise_pct / 100.0 * [dict get $ctx vdd]}]
    foreach {key values} [records $results case] {
        set info [dict get $cases [lindex $key 1]]
        set level [value $values level $folder]
        set miss [expr {abs($level - [dict get $info expected])}]
        set line [format "%-12s %-4s %-20s %8.4f V (expected %.2f V)" [dict get $info arc] \
            [dict get $info edge] [list [dict get $info side]] $level [dict get $info expected]]
        lappend report $line
        if {$miss > $limit} {
            lappend failed $line
        }
    }
    if {[llength $failed] > 0} {
        error "[dict get $ctx cell]: sensitise failed in $folder:\n[join $failed \n]"
    }
    return $report
}
