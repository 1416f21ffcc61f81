namespace eval ::isotau::measure {
    variable delay_runner ::isotau::measure::delay_points  ;# runs one delay deck
    variable side_runs {}         ;# full tables of the side states, by state
    variable side_decks {}        ;# transients of every deck of a side screen
}

proc ::isotau::measure::opposite {edge} {
    dict get {rise fall fall rise} $edge
}

proc ::isotau::measure::asynchronous {arc} {
    expr {[dict exists $arc timing_type] && [dict get $arc timing_type] in {clear preset}}
}

# Edge EDGE of ARC. Where the side screen has named a side state, the edge is
# taken from that state's case and the side is merged into its before levels.
proc ::isotau::measure::side_edge {arc edge} {
    if {![dict exists $arc side]} {
        return [dict get $arc edges $edge]
    }
    set side [dict get $arc side]
    foreach case [arc_cases $arc] {
        if {[dict get $case side] ne $side} {
            continue
        }
        if {![dict exists $case edges $edge]} {
            error "arc [dict get $arc related_pin]->[dict get $arc pin]: side state [list $side] has no $edge edge"
        }
        set info [dict get $case edges $edge]
        dict set info before [dict merge [dict get $info before] $side]
        return $info
    }
    error "arc [dict get $arc related_pin]->[dict get $arc pin]: no case of side state [list $side]"
}

# Levels of every input except the related pin: while the old state is
# stored (init) and during the measured edge (final). A latch's data arc
# holds the enable at its transparent level throughout.
proc ::isotau::measure::edge_levels {ctx arc edge} {
    set related [dict get $arc related_pin]
    set info [side_edge $arc $edge]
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

# Levels of a clear or preset arc for its side state: the clock's level, the
# related pin from its store level to the level of its edge, and every other
# input from its store level to its side level.
proc ::isotau::measure::async_levels {ctx arc edge} {
    set label "arc [dict get $arc related_pin]->[dict get $arc pin] $edge"
    set related [dict get $arc related_pin]
    set clock [dict get $ctx arcs clock pin]
    set info [side_edge $arc $edge]
    set store [dict get $ctx arcs store [dict get $info state]]
    set before [dict get $info before]
    if {$related eq $clock} {
        error "$label: the clock is the related pin of an asynchronous arc"
    }
    set end [expr {[dict get $info related] eq "rise" ? 1 : 0}]
    if {![dict exists $store $related]} {
        error "$label: store assignment sets no level for $related"
    }
    if {[dict get $store $related] == $end} {
        error "$label: $related already stands at the level of its edge while the state is written"
    }
    if {![dict exists $before $clock]} {
        error "$label: side state sets no level for $clock"
    }
    set others {}
    foreach pin [inputs $ctx] {
        if {$pin eq $related || $pin eq $clock} {
            continue
        }
        foreach {name assignment} [list "store assignment" $store "side state" $before] {
            if {![dict exists $assignment $pin]} {
                error "$label: $name sets no level for $pin"
            }
        }
        dict set others $pin [list [dict get $store $pin] [dict get $before $pin]]
    }
    dict create clock [dict get $before $clock] related [list [dict get $store $related] $end] others $others
}

# Timeline of a clear or preset point, in seconds. The clock writes the old
# state and returns to idle as for clock to output, then moves to its side
# level (MOVES), the other inputs follow (DATA), and the related pin makes
# its edge (EDGES). Each step waits SETTLE after the ramp before it, because
# none of them moves the output.
proc ::isotau::measure::async_timeline {ctx slews windows settle} {
    set span [dict get $ctx span]
    set init_ramp [dict get $ctx init_ramp]
    set start $init_ramp
    set returns {}
    set moves {}
    set data {}
    set edges {}
    set stops {}
    foreach slew $slews window $windows {
        set return [expr {$start + $init_ramp + $window}]
        set move [expr {$return + $init_ramp + $settle}]
        set change [expr {$move + $init_ramp + $settle}]
        set edge [expr {$change + $init_ramp + $settle}]
        lappend returns $return
        lappend moves $move
        lappend data $change
        lappend edges $edge
        lappend stops [expr {$edge + $slew / $span + $window}]
    }
    dict create start $start returns $returns moves $moves data $data edges $edges stops $stops
}

proc ::isotau::measure::delay_deck {ctx arc edge slews loads windows} {
    set related [dict get $arc related_pin]
    set output [dict get $arc pin]
    set related_edge [dict get [side_edge $arc $edge] related]
    set span [dict get $ctx span]
    set async [asynchronous $arc]
    if {$async} {
        set times [async_timeline $ctx $slews $windows [dict get $ctx settle]]
        set levels [async_levels $ctx $arc $edge]
    } else {
        set times [timeline $ctx $slews $windows [dict get $ctx settle] \
            [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "combinational"}]]
        set levels [dict create others [edge_levels $ctx $arc $edge]]
    }

    # CLOCK LEVELS
    # The clock of a clear or preset arc writes the state with its opening
    # edge; otherwise the related pin is the clock.
    if {$async} {
        set opens [expr {[opening_edge $ctx] eq "rise" ? 1 : 0}]
        set idle [level $ctx [expr {1 - $opens}]]
        set active [level $ctx $opens]
    } elseif {$related_edge eq "rise"} {
        set idle 0
        set active [dict get $ctx vdd]
    } else {
        set idle [dict get $ctx vdd]
        set active 0
    }

    # DATA AND SIDE INPUTS
    set stimulus {}
    set count 0
    dict for {pin pair} [dict get $levels others] {
        lassign $pair from to
        lappend stimulus [step_pin $ctx $pin $from $to "changes\[k\]" [::isotau::deck::number [dict get $ctx init_ramp]] data$count]
        incr count
    }

    # VECTORS
    # A lone point is written twice (indexed_vector) and run once.
    set vectors [list \
        [indexed_vector slews $slews] \
        [indexed_vector loads $loads] \
        [indexed_vector returns [dict get $times returns]]]
    if {$async} {
        lappend vectors [indexed_vector moves [dict get $times moves]]
    }
    lappend vectors \
        [indexed_vector edges [dict get $times edges]] \
        [indexed_vector stops [dict get $times stops]] \
        [indexed_vector changes [dict get $times data]]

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
    dict set values VECTORS [join $vectors \n]
    dict set values NPOINT [expr {[llength $slews] == 1 ? 1 : "length(slews)"}]
    dict set values STIMULUS [join $stimulus \n]
    if {$async} {
        lassign [dict get $levels related] from to
        dict set values CLOCK_SOURCE [source_name [dict get $ctx arcs clock pin]]
        dict set values CLOCK_SIDE [::isotau::deck::number [level $ctx [dict get $levels clock]]]
        dict set values RELATED_FROM [::isotau::deck::number [level $ctx $from]]
        dict set values RELATED_TO [::isotau::deck::number [level $ctx $to]]
        set waves delay_async
    } else {
        set waves delay_clock
    }
    set template [string map [list @WAVES@ [::isotau::deck::fragment $waves]] [::isotau::deck::load delay]]
    ::isotau::deck::fill $template $values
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
    variable delay_runner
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
    lassign [{*}$delay_runner $ctx $arc $edge $slews $loads [windows_for $probe $loads] \
        [file join $folder $deck]] delays transitions
    dict create \
        delay [lmap value $delays {expr {$value / $time}}] \
        transition [lmap value $transitions {expr {$value / $time}}]
}

# The shortest shipped ramp writes the state. The idle floor before the
# measured edge is half the largest shipped ramp in every deck, so a point
# runs the same transient in whichever deck it lands.
proc ::isotau::measure::delay_timing {ctx index_1} {
    set time [dict get $ctx time]
    set span [dict get $ctx span]
    dict set ctx init_ramp [expr {[tcl::mathfunc::min {*}$index_1] * $time / $span}]
    dict set ctx settle [expr {[max_of $index_1] * $time / $span / 2.0}]
}

# Window of a point whose load is not yet bracketed by a probe: the probe's
# own, 8 times the largest shipped slew.
proc ::isotau::measure::probe_window {ctx index_1} {
    expr {8.0 * ([max_of $index_1] * [dict get $ctx time])}
}

# PROBE AT THE LARGEST SLEW
# The window covers delay plus three transitions, with half again as margin.
proc ::isotau::measure::delay_probe {ctx arc edge index_1 index_2 folder} {
    variable delay_runner
    set time [dict get $ctx time]
    set cap [dict get $ctx capacitance]
    set slew_max [expr {[max_of $index_1] * $time}]
    set probe_loads [list [expr {[lindex $index_2 0] * $cap}] [expr {[lindex $index_2 end] * $cap}]]
    set probe_window [probe_window $ctx $index_1]
    lassign [{*}$delay_runner $ctx $arc $edge [list $slew_max $slew_max] $probe_loads \
        [list $probe_window $probe_window] [file join $folder probe]] probe_delays probe_transitions
    set probe {}
    foreach load $probe_loads delay $probe_delays transition $probe_transitions {
        lappend probe $load [expr {1.5 * ($delay + 3.0 * $transition)}]
    }
    return $probe
}

# Result of a table from its measured POINTS and the points of each deck.
proc ::isotau::measure::delay_result {index_1 index_2 points decks} {
    set tables [written $index_1 $index_2 $points]
    set transients {}
    dict for {deck positions} $decks {
        dict set transients $deck [llength $positions]
    }
    dict create index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] \
        delay [dict get $tables delay] transition [dict get $tables transition] \
        shipped_1 $index_1 shipped_2 $index_2 points $points decks $decks transients $transients
}

proc ::isotau::measure::probe_deck {index_1 index_2} {
    set last_row [expr {2 * [llength $index_1] - 2}]
    dict create probe [list [list $last_row 0] [list $last_row [expr {2 * [llength $index_2] - 2}]]]
}

# POINTS OF ONE ARC AND EDGE
# The probe, then the decks that measure_grid chooses, or with DECKS given
# exactly the points of each of them. Returns the measured points, the
# points of each deck and the probe.
proc ::isotau::measure::delay_grid {ctx arc edge index_1 index_2 folder {decks ""}} {
    set ctx [delay_timing $ctx $index_1]
    set probe [delay_probe $ctx $arc $edge $index_1 $index_2 $folder]
    set run [list ::isotau::measure::run_points $ctx $arc $edge $index_1 $index_2 $probe $folder]
    if {$decks eq ""} {
        set grid [measure_grid $index_1 $index_2 $run]
        return [dict create points [dict get $grid points] probe $probe \
            decks [dict merge [probe_deck $index_1 $index_2] [dict get $grid decks]]]
    }
    set points {delay {} transition {}}
    set ran [probe_deck $index_1 $index_2]
    dict for {deck positions} $decks {
        if {$deck eq "probe"} {
            continue
        }
        dict set ran $deck $positions
        if {[llength $positions] > 0} {
            set points [add_points $points $positions [{*}$run $deck $positions]]
        }
    }
    dict create points $points decks $ran probe $probe
}

proc ::isotau::measure::add_points {points positions answer} {
    dict for {name values} $answer {
        foreach position $positions value $values {
            dict set points $name $position $value
        }
    }
    return $points
}

# TABLE OF ONE ARC AND EDGE
# index_1 and index_2 are the shipped grid in library units. The result holds
# every measured point by dense position, the points and transient count of
# each deck, and the tables on the written grid.
proc ::isotau::measure::delay_table {ctx arc edge index_1 index_2 folder} {
    set grid [delay_grid $ctx $arc $edge $index_1 $index_2 $folder]
    delay_result $index_1 $index_2 [dict get $grid points] [dict get $grid decks]
}

# Points that the written grid of POINTS needs and nobody measured: the
# screened edge midpoints first, then the rest of the rows and columns that
# refine adds.
proc ::isotau::measure::missing_points {index_1 index_2 points} {
    set needed [edge_points $index_1 $index_2 $points]
    if {[llength $needed] > 0} {
        return $needed
    }
    lassign [refine $index_1 $index_2 $points] rows columns
    sort_points [added_points $rows $columns $points]
}

# SIDE STATES OF A DELAY ARC
# Every state runs at two opposite corners of the shipped grid, one point a
# deck, and the slowest runs the whole table (lib/measure/sides.tcl). Every
# other state that runs in full is measured at exactly the points of the
# first table, and the larger delay and the larger transition are written at
# each point.
proc ::isotau::measure::delay_sides {ctx arc edge index_1 index_2 folder} {
    variable side_runs
    variable side_decks
    set side_runs {}
    set side_decks {}
    set last [list [expr {[llength $index_1] - 1}] [expr {[llength $index_2] - 1}]]
    set third [list [expr {[llength $index_1] / 2}] [expr {[llength $index_2] / 2}]]
    lassign [side_table [dict get $arc sides] \
        [list ::isotau::measure::delay_side_point $ctx $arc $edge $index_1 $index_2 $folder] \
        [list ::isotau::measure::delay_side_full $ctx $arc $edge $index_1 $index_2 $folder] \
        {0 0} $last $third] - report
    set full [dict get $report full]
    puts "[arc_label $arc] $edge: side state [list [dict get $report chosen]] written,\
        corners [dict get $report screen], leads [dict get $report leads],\
        third point [dict get $report confirm], run in full $full"

    # POINTS THE MERGED TABLE STILL NEEDS
    # Where two states cross, the larger value bends where neither state
    # does, and the written grid of the merged points can then want points
    # that the first table did not. Every state run in full measures them,
    # so that the merge stays point by point. Edge midpoints and then the
    # added rows and columns settle it in two rounds, as in measure_grid.
    set decks [dict get $side_runs [lindex $full 0] decks]
    for {set round 1} {1} {incr round} {
        set points [larger_points $index_1 $index_2 $full]
        set needed [missing_points $index_1 $index_2 $points]
        if {[llength $needed] == 0} {
            break
        }
        if {$round > 2} {
            error "[arc_label $arc] $edge: after two rounds the merged table of side states $full\
                still needs [llength $needed] points, first [point_text $index_1 $index_2 [lindex $needed 0]]"
        }
        dict set decks merged$round $needed
        foreach side $full {
            delay_side_more $ctx $arc $edge $index_1 $index_2 $folder $side merged$round $needed
        }
    }

    set result [delay_result $index_1 $index_2 $points $decks]
    dict set result sides $report
    dict set result transients $side_decks
    return $result
}

# The larger delay and the larger transition of the states FULL at each
# point of the first.
proc ::isotau::measure::larger_points {index_1 index_2 full} {
    variable side_runs
    set points [dict get $side_runs [lindex $full 0] points]
    foreach side [lrange $full 1 end] {
        set other [dict get $side_runs $side points]
        foreach name {delay transition} {
            if {[dict size [dict get $other $name]] != [dict size [dict get $points $name]]} {
                error "side state [list $side] has [dict size [dict get $other $name]] $name points,\
                    state [list [lindex $full 0]] [dict size [dict get $points $name]]"
            }
            dict for {position value} [dict get $points $name] {
                if {![dict exists $other $name $position]} {
                    error "side state [list $side] has no $name at [point_text $index_1 $index_2 $position]"
                }
                dict set points $name $position [expr {max($value, [dict get $other $name $position])}]
            }
        }
    }
    return $points
}

proc ::isotau::measure::delay_side_point {ctx arc edge index_1 index_2 folder side name position} {
    variable delay_runner
    variable side_decks
    dict set arc side $side
    set ctx [delay_timing $ctx $index_1]
    set time [dict get $ctx time]
    lassign $position i j
    set deck [side_folder $folder $side $name]
    lassign [{*}$delay_runner $ctx $arc $edge [list [expr {[lindex $index_1 $i] * $time}]] \
        [list [expr {[lindex $index_2 $j] * [dict get $ctx capacitance]}]] [list [probe_window $ctx $index_1]] \
        $deck] delays
    dict set side_decks [file tail $deck] 1

    # side_table names the state and point of a value that is no number
    set delay [lindex $delays 0]
    if {![string is double -strict $delay]} {
        return $delay
    }
    expr {$delay / $time}
}

# The state's delay table on the shipped grid, for side_table.
proc ::isotau::measure::delay_side_full {ctx arc edge index_1 index_2 folder side} {
    variable side_runs
    variable side_decks
    dict set arc side $side
    set deck [side_folder $folder $side full]
    if {[dict size $side_runs] == 0} {
        set grid [delay_grid $ctx $arc $edge $index_1 $index_2 $deck]
    } else {
        set first [lindex [dict values $side_runs] 0]
        set grid [delay_grid $ctx $arc $edge $index_1 $index_2 $deck [dict get $first decks]]
    }
    dict set side_runs $side $grid
    set count 0
    dict for {name positions} [dict get $grid decks] {
        dict set side_decks [file tail $deck]/$name [llength $positions]
        incr count [llength $positions]
    }
    set values {}
    for {set i 0} {$i < [llength $index_1]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $index_2]} {incr j} {
            lappend row [dict get $grid points delay [list [expr {2 * $i}] [expr {2 * $j}]]]
        }
        lappend values $row
    }
    dict create values $values transients $count
}

# POSITIONS of a state run in full, in a deck NAME of its own beside its
# other decks and with its own probe.
proc ::isotau::measure::delay_side_more {ctx arc edge index_1 index_2 folder side name positions} {
    variable side_runs
    variable side_decks
    dict set arc side $side
    set ctx [delay_timing $ctx $index_1]
    set deck [side_folder $folder $side full]
    set grid [dict get $side_runs $side]
    set answer [run_points $ctx $arc $edge $index_1 $index_2 [dict get $grid probe] $deck $name $positions]
    dict set grid points [add_points [dict get $grid points] $positions $answer]
    dict set grid decks $name $positions
    dict set side_runs $side $grid
    dict set side_decks [file tail $deck]/$name [llength $positions]
}
