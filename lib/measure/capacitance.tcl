# Input pin capacitance: charge into the pin over its swing, at the middle
# slew of the delay grid, rising and falling, in every state of the other
# inputs and of the stored bit. The largest charge of each direction is written.

namespace eval ::isotau::measure {}

proc ::isotau::measure::clock_pin {ctx} {
    dict get $ctx arcs clock pin
}

# Assignments of the inputs other than PIN and the clock, asynchronous pins
# held inactive as in the store assignments.
proc ::isotau::measure::other_states {ctx pin} {
    set clock [clock_pin $ctx]
    set store [dict get $ctx arcs store 0]
    set free {}
    foreach other [inputs $ctx] {
        if {$other eq $pin || $other eq $clock} {
            continue
        }
        set role [dict get $ctx arcs pins $other role]
        if {$role in {set reset}} {
            continue
        }
        lappend free $other
    }
    ::isotau::discover::assignments $free
}

proc ::isotau::measure::capacitance_case {ctx pin direction clock_level others stored ramp name} {
    set clock [clock_pin $ctx]
    set init_ramp [dict get $ctx init_ramp]
    set window [dict get $ctx settle]
    set start $init_ramp
    set return [expr {$start + $init_ramp + $window}]
    set change [expr {$return + $init_ramp}]
    set at [expr {$change + $init_ramp + $window}]
    set from [expr {$at + $ramp + $ramp}]
    set store [dict get $ctx arcs store $stored]
    set begin_level [expr {$direction eq "rise" ? 0 : 1}]
    set lines {}

    # CLOCK
    if {$pin eq $clock} {
        set end_level [expr {$begin_level}]
    } else {
        set end_level $clock_level
    }
    set times [writing_clock $ctx $start $return $end_level]
    if {$pin eq $clock} {
        lappend times $at [level $ctx $begin_level] [expr {$at + $ramp}] [level $ctx [expr {1 - $begin_level}]]
    }
    lappend lines [::isotau::deck::vector ${name}_clock $times] \
        "alter @[source_name $clock]\[pwl\] = ${name}_clock"

    # OTHER INPUTS
    set count 0
    foreach other [inputs $ctx] {
        if {$other eq $clock} {
            continue
        }
        if {![dict exists $store $other]} {
            error "store assignment of [dict get $ctx cell] sets no level for $other"
        }
        set first [dict get $store $other]
        if {$other eq $pin} {
            set times [list 0 [level $ctx $first] $change [level $ctx $first] \
                [expr {$change + $init_ramp}] [level $ctx $begin_level] \
                $at [level $ctx $begin_level] [expr {$at + $ramp}] [level $ctx [expr {1 - $begin_level}]]]
        } else {
            set final [expr {[dict exists $others $other] ? [dict get $others $other] : $first}]
            set times [list 0 [level $ctx $first] $change [level $ctx $first] \
                [expr {$change + $init_ramp}] [level $ctx $final]]
        }
        lappend lines [::isotau::deck::vector ${name}_in$count $times] \
            "alter @[source_name $other]\[pwl\] = ${name}_in$count"
        incr count
    }
    lappend lines "tran [::isotau::deck::number [dict get $ctx step]] [::isotau::deck::number [expr {$from + $init_ramp}]]"
    lappend lines "meas tran charge integ i([source_name $pin]) from=[::isotau::deck::number $at] to=[::isotau::deck::number $from]"
    join $lines \n
}

proc ::isotau::measure::capacitance {ctx index_1 index_2 folder} {
    set time [dict get $ctx time]
    set middle [lindex $index_1 [expr {[llength $index_1] / 2}]]
    set ramp [expr {$middle * $time / [dict get $ctx span]}]
    dict set ctx init_ramp [expr {[lindex $index_1 0] * $time / [dict get $ctx span]}]
    dict set ctx settle [expr {4.0 * $ramp + 20.0 * [dict get $ctx init_ramp]}]
    set clock [clock_pin $ctx]

    set blocks {}
    set cases {}
    set n 0
    foreach pin [inputs $ctx] {
        foreach others [other_states $ctx $pin] {
            foreach stored {0 1} {
                foreach clock_level [expr {$pin eq $clock ? {0} : {0 1}}] {
                    foreach direction {rise fall} {
                        set block [list "* case $n: $pin $direction, [list $others] IQ=$stored clock $clock_level"]
                        lappend block [capacitance_case $ctx $pin $direction $clock_level $others $stored $ramp case$n]
                        lappend block "echo RESULT case $n" "print charge" "destroy all"
                        lappend blocks [join $block \n]
                        lappend cases $n [list pin $pin direction $direction]
                        incr n
                    }
                }
            }
        }
    }
    set loads {}
    foreach output [outputs $ctx] {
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
    set results [::isotau::ngspice::run $folder [::isotau::deck::fill [::isotau::deck::load capacitance] $values] -expect $keys]

    # LARGEST CHARGE A PIN AND DIRECTION
    set largest {}
    foreach {key values} [records $results case] {
        set info [dict get $cases [lindex $key 1]]
        set farads [expr {abs([value $values charge $folder]) / [dict get $ctx vdd]}]
        set slot [list [dict get $info pin] [dict get $info direction]]
        if {![dict exists $largest $slot] || $farads > [dict get $largest $slot]} {
            dict set largest $slot $farads
        }
    }
    set pins {}
    foreach pin [inputs $ctx] {
        set rise [expr {[dict get $largest [list $pin rise]] / [dict get $ctx capacitance]}]
        set fall [expr {[dict get $largest [list $pin fall]] / [dict get $ctx capacitance]}]
        dict set pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [expr {($rise + $fall) / 2.0}]]
    }
    return $pins
}
