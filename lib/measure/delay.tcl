namespace eval ::isotau::measure {}

proc ::isotau::measure::opposite {edge} {
    dict get {rise fall fall rise} $edge
}

# Levels of every input except the related pin: while the old state is
# stored (init) and during the measured edge (final). A latch's data arc
# holds the enable at its transparent level throughout.
proc ::isotau::measure::edge_levels {ctx arc edge} {
    set related [dict get $arc related_pin]
    set info [dict get $arc edges $edge]
    set state [dict get $info state]
    set store [dict get $ctx arcs store $state]
    set before [dict get $info before]
    set held {}
    if {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "combinational"} {
        set held [dict get $ctx arcs clock pin]
    }
    set levels {}
    foreach pin [inputs $ctx] {
        if {$pin eq $related} {
            continue
        }
        if {$pin eq $held} {
            if {![dict exists $before $pin]} {
                error "arc [dict get $arc related_pin]->[dict get $arc pin] $edge: before assignment sets no level for $pin"
            }
            dict set levels $pin [list [dict get $before $pin] [dict get $before $pin]]
            continue
        }
        foreach {name assignment} [list store $store before $before] {
            if {![dict exists $assignment $pin]} {
                error "arc [dict get $arc related_pin]->[dict get $arc pin] $edge: $name assignment sets no level for $pin"
            }
        }
        dict set levels $pin [list [dict get $store $pin] [dict get $before $pin]]
    }
    return $levels
}

# Per-point timeline, in seconds, from the window of each point. The related
# input stays active for the window after the writing edge, so that the
# output settles at its old rail. Its return to idle moves the output only on
# a combinational arc, which therefore waits another window. After a clock's
# return only the inputs and the internal nodes settle, so the measured edge
# follows it by SETTLE, half the largest ramp, whatever the load.
proc ::isotau::measure::timeline {ctx slews windows settle {combinational 0}} {
    set span [dict get $ctx span]
    set init_ramp [dict get $ctx init_ramp]
    set start $init_ramp
    set returns {}
    set edges {}
    set stops {}
    set data {}
    foreach slew $slews window $windows {
        set return [expr {$start + $init_ramp + $window}]
        set idle [expr {$combinational ? max($window, $settle) : $settle}]
        set edge [expr {$return + $init_ramp + $idle}]
        lappend returns $return
        lappend data [expr {$return + $init_ramp}]
        lappend edges $edge
        lappend stops [expr {$edge + $slew / $span + $window}]
    }
    dict create start $start returns $returns edges $edges stops $stops data $data
}

proc ::isotau::measure::delay_deck {ctx arc edge slews loads windows} {
    set related [dict get $arc related_pin]
    set output [dict get $arc pin]
    set related_edge [dict get $arc edges $edge related]
    set span [dict get $ctx span]
    set times [timeline $ctx $slews $windows [dict get $ctx settle] \
        [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "combinational"}]]

    # CLOCK LEVELS
    if {$related_edge eq "rise"} {
        set idle 0
        set active [dict get $ctx vdd]
    } else {
        set idle [dict get $ctx vdd]
        set active 0
    }

    # DATA AND SIDE INPUTS
    set stimulus {}
    set count 0
    dict for {pin pair} [edge_levels $ctx $arc $edge] {
        lassign $pair from to
        lappend stimulus [step_pin $ctx $pin $from $to "changes\[k\]" [::isotau::deck::number [dict get $ctx init_ramp]] data$count]
        incr count
    }

    set vectors [join [list \
        [::isotau::deck::vector slews $slews] \
        [::isotau::deck::vector loads $loads] \
        [::isotau::deck::vector returns [dict get $times returns]] \
        [::isotau::deck::vector edges [dict get $times edges]] \
        [::isotau::deck::vector stops [dict get $times stops]] \
        [::isotau::deck::vector changes [dict get $times data]]] \n]

    set output_edge $edge
    if {$edge eq "rise"} {
        set slew_from [dict get $ctx slew_low_rise]
        set slew_to [dict get $ctx slew_high_rise]
    } else {
        set slew_from [dict get $ctx slew_high_fall]
        set slew_to [dict get $ctx slew_low_fall]
    }
    set values [deck_values $ctx]
    dict set values ARC "$related->$output $edge"
    dict set values OUTPUT [node $output]
    dict set values RELATED_NODE [node $related]
    dict set values RELATED_SOURCE [source_name $related]
    dict set values RELATED_DIR $related_edge
    dict set values OUTPUT_DIR $output_edge
    dict set values CLOCK_IDLE [::isotau::deck::number $idle]
    dict set values CLOCK_ACTIVE [::isotau::deck::number $active]
    dict set values T_INIT [::isotau::deck::number [dict get $times start]]
    dict set values INIT_RAMP [::isotau::deck::number [dict get $ctx init_ramp]]
    dict set values SLEW_SPAN [::isotau::deck::number $span]
    dict set values V_IN [::isotau::deck::number [dict get $ctx v_in_$related_edge]]
    dict set values V_OUT [::isotau::deck::number [dict get $ctx v_out_$output_edge]]
    dict set values V_SLEW_FROM [::isotau::deck::number $slew_from]
    dict set values V_SLEW_TO [::isotau::deck::number $slew_to]
    dict set values STEP [::isotau::deck::number [dict get $ctx step]]
    dict set values RELTOL [dict get $ctx reltol]
    dict set values VECTORS $vectors
    dict set values STIMULUS [join $stimulus \n]
    ::isotau::deck::fill [::isotau::deck::load delay] $values
}

# Runs one delay deck and returns {delay transition} lists in seconds, one
# pair a point. An output that did not settle at the expected rail is an error.
proc ::isotau::measure::delay_points {ctx arc edge slews loads windows folder} {
    set text [delay_deck $ctx $arc $edge $slews $loads $windows]
    set keys {}
    for {set k 0} {$k < [llength $slews]} {incr k} {
        lappend keys "point $k"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]
    set expected [expr {$edge eq "rise" ? [dict get $ctx vdd] : 0.0}]
    set delays {}
    set transitions {}
    foreach {key values} [records $results point] {
        set k [lindex $key 1]
        set settled [value $values settled $folder]
        if {![settled [dict get $ctx vdd] $expected $settled]} {
            error "$folder: point $k ([lindex $slews $k] s, [lindex $loads $k] F) ends at $settled V, not at $expected V"
        }
        dict set delays $k [value $values delay $folder]
        dict set transitions $k [value $values transition $folder]
    }
    set delay_list {}
    set transition_list {}
    for {set k 0} {$k < [llength $slews]} {incr k} {
        lappend delay_list [dict get $delays $k]
        lappend transition_list [dict get $transitions $k]
    }
    list $delay_list $transition_list
}

# A measured point counts only when the output has come within 5% of the
# supply of its new rail by the end of the run.
proc ::isotau::measure::settled {vdd expected level} {
    expr {abs($level - $expected) <= 0.05 * $vdd}
}

# Window for each load, linear between the two probe loads with a margin.
proc ::isotau::measure::windows_for {probe loads} {
    lassign $probe low_load low_window high_load high_window
    set windows {}
    foreach load $loads {
        set fraction [expr {($load - $low_load) / ($high_load - $low_load)}]
        lappend windows [expr {$low_window + $fraction * ($high_window - $low_window)}]
    }
    return $windows
}

# Runs the points at dense POSITIONS in DECK, a folder of its own, and
# returns their delay and transition in library units.
proc ::isotau::measure::run_points {ctx arc edge index_1 index_2 probe folder deck positions} {
    set time [dict get $ctx time]
    set cap [dict get $ctx capacitance]
    set slews_lib [midpoints $index_1]
    set loads_lib [midpoints $index_2]
    set slews {}
    set loads {}
    foreach position $positions {
        lassign $position i j
        lappend slews [expr {[lindex $slews_lib $i] * $time}]
        lappend loads [expr {[lindex $loads_lib $j] * $cap}]
    }
    lassign [delay_points $ctx $arc $edge $slews $loads [windows_for $probe $loads] \
        [file join $folder $deck]] delays transitions
    dict create \
        delay [lmap value $delays {expr {$value / $time}}] \
        transition [lmap value $transitions {expr {$value / $time}}]
}

# TABLE OF ONE ARC AND EDGE
# index_1 and index_2 are the shipped grid in library units. The result holds
# every measured point by dense position, the points and transient count of
# each deck, and the tables on the written grid.
proc ::isotau::measure::delay_table {ctx arc edge index_1 index_2 folder} {
    set time [dict get $ctx time]
    set cap [dict get $ctx capacitance]
    set span [dict get $ctx span]
    set slew_max [expr {[max_of $index_1] * $time}]
    dict set ctx init_ramp [expr {[tcl::mathfunc::min {*}$index_1] * $time / $span}]

    # The idle floor before the measured edge is half the largest shipped
    # ramp in every deck, so a point runs the same transient in whichever
    # deck it lands.
    dict set ctx settle [expr {$slew_max / $span / 2.0}]

    # PROBE AT THE LARGEST SLEW
    # The window covers delay plus three transitions, with half again as margin.
    set probe_loads [list [expr {[lindex $index_2 0] * $cap}] [expr {[lindex $index_2 end] * $cap}]]
    set probe_window [expr {8.0 * $slew_max}]
    lassign [delay_points $ctx $arc $edge [list $slew_max $slew_max] $probe_loads \
        [list $probe_window $probe_window] [file join $folder probe]] probe_delays probe_transitions
    set probe {}
    foreach load $probe_loads delay $probe_delays transition $probe_transitions {
        lappend probe $load [expr {1.5 * ($delay + 3.0 * $transition)}]
    }

    # GRID, SCREENED EDGES, ADDED ROWS AND COLUMNS
    set run [list ::isotau::measure::run_points $ctx $arc $edge $index_1 $index_2 $probe $folder]
    set grid [measure_grid $index_1 $index_2 $run]
    set points [dict get $grid points]
    set tables [written $index_1 $index_2 $points]

    set last_row [expr {2 * [llength $index_1] - 2}]
    set decks [dict create probe [list [list $last_row 0] [list $last_row [expr {2 * [llength $index_2] - 2}]]]]
    set decks [dict merge $decks [dict get $grid decks]]
    set transients {}
    dict for {deck positions} $decks {
        dict set transients $deck [llength $positions]
    }
    dict create index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] \
        delay [dict get $tables delay] transition [dict get $tables transition] \
        shipped_1 $index_1 shipped_2 $index_2 points $points decks $decks transients $transients
}
