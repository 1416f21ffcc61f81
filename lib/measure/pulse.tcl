namespace eval ::isotau::measure {}

# The pulse at LEVEL starts with the active edge when the pulse level is the
# level the active edge goes to. Otherwise the active edge ends it.
proc ::isotau::measure::pulse_shape {ctx level} {
    set active [opening_edge $ctx]
    if {$level ni {high low}} {
        error "pulse level '$level' is neither high nor low"
    }
    if {$active ni {rise fall}} {
        error "clock edge '$active' is neither rise nor fall"
    }
    set leads [expr {($level eq "high") == ($active eq "rise")}]
    set lead_edge [expr {$level eq "high" ? "rise" : "fall"}]
    dict create active $active leads $leads lead_edge $lead_edge trail_edge [opposite $lead_edge]
}

# Widths are 50% to 50%. The narrowest pulse that still reaches the rail has
# no flat top. Narrower ones would be runts, so the bracket starts there. The
# first point's widest pulse holds the largest ramp and the window, a later
# point's its own ramp and the window. The run ends a ramp and a window after
# the trailing edge, so the output has at least that long to settle after the
# active edge.
proc ::isotau::measure::pulse_timeline {ctx shape slews} {
    variable bracket_pad
    set span [dict get $ctx span]
    set init_ramp [dict get $ctx init_ramp]
    set ramp_max [expr {[max_of $slews] / $span}]
    set window [expr {$ramp_max / 2.0}]
    set far [expr {($ramp_max + $window) * $bracket_pad}]
    set lead_fraction [crossing_fraction $ctx [dict get $shape lead_edge]]
    set trail_fraction [crossing_fraction $ctx [dict get $shape trail_edge]]
    set start $init_ramp
    if {[dict get $shape leads]} {
        set return [expr {$start + $init_ramp + $window}]
        set phase [expr {$return + $init_ramp}]
    } else {
        set return {}
        set phase [expr {$start + $init_ramp + $window}]
    }
    set leads {}
    set nears {}
    set fars {}
    foreach slew $slews {
        set ramp [expr {$slew / $span}]
        lappend leads [expr {$phase + $init_ramp + $window + $lead_fraction * $ramp}]
        lappend nears [expr {$ramp * (1.0 - $lead_fraction + $trail_fraction)}]
        if {[llength $fars] == 0} {
            lappend fars $far
        } else {
            lappend fars [expr {($ramp + $window) * $bracket_pad}]
        }
    }
    dict create far $far fars $fars nears $nears window $window start $start return $return phase $phase \
        leads $leads lead_fraction $lead_fraction trail_fraction $trail_fraction
}

# Clock control lines for one trial, in terms of the deck vectors
# lead_start, trail_start and ramp.
proc ::isotau::measure::pulse_clock {ctx shape times} {
    set number ::isotau::deck::number
    lassign [clock_levels $ctx [dict get $shape active]] idle active
    set init [$number [dict get $times start]]
    set init_ramp [$number [dict get $ctx init_ramp]]
    set idle [$number $idle]
    set active [$number $active]
    set points [list 0 $idle $init $idle "$init + $init_ramp" $active]
    if {[dict get $shape leads]} {
        set return [$number [dict get $times return]]
        lappend points $return $active "$return + $init_ramp" $idle \
            lead_start $idle "lead_start + ramp" $active trail_start $active "trail_start + ramp" $idle
    } else {
        lappend points lead_start $active "lead_start + ramp" $idle trail_start $idle "trail_start + ramp" $active
    }
    set lines [list "    let clock = vector([llength $points])"]
    set index 0
    foreach value $points {
        lappend lines "    let clock\[$index\] = $value"
        incr index
    }
    join $lines \n
}

# Worst of a dict {NAME WIDTH ...}: {NAME WIDTH} of the widest.
proc ::isotau::measure::pulse_worst {widths} {
    if {[dict size $widths] == 0} {
        error "worst of no pulse widths"
    }
    set worst {}
    dict for {name width} $widths {
        if {$worst eq "" || $width > [lindex $worst 1]} {
            set worst [list $name $width]
        }
    }
    return $worst
}

proc ::isotau::measure::pulse_deck {ctx arc shape slews states plans times} {
    set number ::isotau::deck::number
    set clock [dict get $arc pin]

    # DATA AND SIDE INPUTS, A LEVEL PAIR A POINT
    set vectors {}
    set inputs {}
    set count 0
    foreach input [inputs $ctx] {
        if {$input eq $clock} {
            continue
        }
        set from {}
        set to {}
        foreach new $states {
            foreach {list state} [list from [expr {1 - $new}] to $new] {
                set store [dict get $ctx arcs store $state]
                if {![dict exists $store $input]} {
                    error "arc [arc_label $arc]: the store assignment of state $state sets no level for $input"
                }
                lappend $list [level $ctx [dict get $store $input]]
            }
        }
        lappend vectors [indexed_vector from$count $from] [indexed_vector to$count $to]
        lappend inputs \
            "  let input$count = vector(6)" \
            "  let input$count\[0\] = 0" \
            "  let input$count\[1\] = from$count\[k\]" \
            "  let input$count\[2\] = [$number [dict get $times phase]]" \
            "  let input$count\[3\] = from$count\[k\]" \
            "  let input$count\[4\] = [$number [dict get $times phase]] + [$number [dict get $ctx init_ramp]]" \
            "  let input$count\[5\] = to$count\[k\]" \
            "  alter @[source_name $input]\[pwl\] = input$count"
        incr count
    }
    if {$count == 0} {
        lappend inputs "  * none"
    }

    lassign [stored_output $ctx] output inverted
    set expected [lmap new $states {expr {$new ^ $inverted}}]
    set active [dict get $shape active]
    set values [pulse_values $ctx $output $expected $slews $plans $times $vectors]
    dict set values ARC "[arc_label $arc] [expr {[dict get $shape lead_edge] eq "rise" ? "high" : "low"}]"
    dict set values INPUTS [join $inputs \n]
    dict set values PULSE_TITLE "CLOCK PULSE"
    dict set values PULSE "[pulse_clock $ctx $shape $times]\n    alter @[source_name $clock]\[pwl\] = clock"
    dict set values TRIGGER_NODE [node $clock]
    dict set values TRIGGER_DIR $active
    dict set values V_TRIGGER [$number [dict get $ctx v_in_$active]]
    ::isotau::deck::fill [search_fragments [::isotau::deck::load pulse]] $values
}

# Deck values that every pulse deck shares. EXPECTED holds the output level
# that each point must end at, and VECTORS the deck's own input vectors.
proc ::isotau::measure::pulse_values {ctx output expected slews plans times vectors} {
    variable seed_doublings
    set number ::isotau::deck::number

    # OUTPUT LEVELS
    set signs {}
    set levels {}
    set targets {}
    foreach level $expected {
        lappend signs [expr {$level ? 1 : -1}]
        lappend levels [final_level $ctx $level]
        lappend targets [dict get $ctx v_out_[expr {$level ? "rise" : "fall"}]]
    }

    set values [deck_values $ctx]
    dict set values LOADS [output_loads $ctx]
    dict set values RELTOL [dict get $ctx reltol]
    dict set values STEP [$number [dict get $ctx step]]
    dict set values VECTORS [join [concat [list \
        [indexed_vector slews $slews] \
        [indexed_vector leads [dict get $times leads]] \
        [plan_vectors $plans] \
        [indexed_vector final_signs $signs] \
        [indexed_vector final_levels $levels] \
        [indexed_vector targets $targets]] $vectors] \n]
    dict set values NPOINT [llength $slews]
    dict set values MAX_DOUBLINGS $seed_doublings
    dict set values STOP_WIDTH [$number [stop_limit]]
    dict set values SLEW_SPAN [$number [dict get $ctx span]]
    dict set values LEAD_FRACTION [$number [dict get $times lead_fraction]]
    dict set values TRAIL_FRACTION [$number [dict get $times trail_fraction]]
    dict set values WINDOW [$number [dict get $times window]]
    dict set values OUTPUT [node $output]
    dict set values DEGRADE [$number [degrade_factor]]
    return $values
}

# TABLE OF ONE PULSE LEVEL
# index_1 is the clock slew in library units. Each slew is run with the
# flip-flop storing 1 and storing 0, and the wider minimum is written.
proc ::isotau::measure::pulse_table {ctx arc level index_1 folder} {
    if {[dict get $arc timing_type] ne "min_pulse_width"} {
        error "arc [arc_label $arc] is not a min_pulse_width arc"
    }
    if {[dict get $arc pin] ne [dict get $ctx arcs clock pin]} {
        error "arc [arc_label $arc] is not on the clock pin [dict get $ctx arcs clock pin]"
    }
    set time [dict get $ctx time]
    set span [dict get $ctx span]
    dict set ctx init_ramp [expr {[tcl::mathfunc::min {*}$index_1] * $time / $span}]
    set shape [pulse_shape $ctx $level]
    lassign [stored_output $ctx] output inverted

    set slews {}
    set states {}
    foreach slew $index_1 {
        foreach new {1 0} {
            lappend slews [expr {$slew * $time}]
            lappend states $new
        }
    }
    set times [pulse_timeline $ctx $shape $slews]
    foreach near [dict get $times nears] far [dict get $times fars] {
        if {!($near < $far)} {
            error "pulse bracket from $near s to $far s is empty"
        }
    }
    set plans [pulse_plans [dict get $times fars] [dict get $times nears]]

    set text [pulse_deck $ctx $arc $shape $slews $states $plans $times]
    set keys {}
    for {set k 0} {$k < [llength $slews]} {incr k} {
        lappend keys "point $k trial 0"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]
    set points [point_trials $results [llength $slews] $folder {width final delay settle before pass}]

    # WORST OF BOTH STORED VALUES
    set values {}
    set references {}
    set widths {1 {} 0 {}}
    set chosen {}
    set counts {}
    set fallbacks {}
    set found {}
    set k 0
    foreach slew $index_1 {
        set pair {}
        foreach new {1 0} {
            set where [format "%s point %d (clock slew %.6g ns, storing %d)" $folder $k $slew $new]
            set trials [lindex $points $k]
            set passed [verdicts $ctx $trials [expr {$new ^ $inverted}] $where]
            set point [search_replay [lindex $plans $k] $found $trials $passed $where width]
            check_settle [lindex $trials 0] [expr {[lindex $slews $k] / $span + [dict get $times window]}] $where
            if {[dict get $point fallback]} {
                puts "$where: the predicted bracket did not straddle after [dict get $point doublings] doublings, so the full bracket was bisected"
                lappend fallbacks $k
            }
            lappend found [dict get $point value]
            dict set pair $new [expr {[dict get $point value] / $time}]
            dict lappend widths $new [expr {[dict get $point value] / $time}]
            dict lappend references $new [expr {[dict get [lindex $trials 0] delay] / $time}]
            lappend counts [dict get $point transients]
            incr k
        }
    lassign [pulse_worst $pair] state width
        lappend values $width
        lappend chosen $state
    }
    dict create index_1 $index_1 values $values stored $chosen widths $widths reference $references \
        transients [tcl::mathop::+ {*}$counts] point_transients $counts fallbacks $fallbacks
}

# ASYNCHRONOUS PIN
namespace eval ::isotau::measure {
    variable pulse_runner ::isotau::measure::async_pulse_table  ;# runs the widths of one side state, or screened slews
    variable pulse_transients 0
}

# {LEVEL TABLE}: the level at which the arc's pin asserts the clear or preset
# of the group, and the min_pulse_width table of a pulse at that level.
proc ::isotau::measure::async_pulse_level {arcs arc} {
    set level [dict get {rise low fall high} [release_direction $arcs $arc]]
    list $level [expr {$level eq "high" ? "rise_constraint" : "fall_constraint"}]
}

# Levels of a trial under the arc's side state: the state the clock writes
# (old) and the one the asserted pin forces (new), the pin's idle and
# asserted levels, and the levels the other inputs start at (store) and
# move to (before).
proc ::isotau::measure::async_pulse_levels {ctx arc} {
    set pin [dict get $arc pin]
    set clock [dict get $ctx arcs clock pin]
    set group [dict get $ctx arcs group]
    set side [arc_side $arc]
    lassign [async_pulse_level [dict get $ctx arcs] $arc] level
    set asserted [expr {$level eq "high" ? 1 : 0}]
    set edge [expr {$asserted ? "rise" : "fall"}]

    set found {}
    foreach case [arc_cases $arc] {
        if {[lsort -stride 2 [dict get $case side]] eq [lsort -stride 2 $side]} {
            set found $case
        }
    }
    if {$found eq "" || ![dict exists $found edges $edge]} {
        error "arc [arc_label $arc]: no $edge edge under side state [list $side]"
    }
    set old [dict get $found edges $edge state]
    set before [dict get $found edges $edge before]
    if {![dict exists $ctx arcs store $old]} {
        error "arc [arc_label $arc]: no store assignment of state $old"
    }
    set store [dict get $ctx arcs store $old]
    foreach input [inputs $ctx] {
        if {$input eq $clock} {
            continue
        }
        if {![dict exists $store $input]} {
            error "arc [arc_label $arc]: the store assignment of state $old sets no level for $input"
        }
        if {$input ne $pin && ![dict exists $before $input]} {
            error "arc [arc_label $arc]: side state [list $side] sets no level for $input"
        }
    }
    if {[dict get $store $pin] != 1 - $asserted} {
        error "arc [arc_label $arc]: the store assignment of state $old asserts $pin"
    }

    # The pulse must overturn the old state.
    lassign [dict get $group names] state_name inverse_name
    set forcing [dict merge $before [dict create $pin $asserted $state_name $old $inverse_name [expr {1 - $old}]]]
    set new [state_after $group $forcing]
    if {$new == $old} {
        error "arc [arc_label $arc]: $pin at $level leaves the old state $old under side state [list $side]"
    }
    dict create level $level edge $edge asserted $asserted idle [expr {1 - $asserted}] \
        old $old new $new store $store before $before
}

# The clock writes the old state and goes idle, then moves to its side
# level, the other inputs follow, and the pin pulses a window after that.
proc ::isotau::measure::async_pulse_timeline {ctx shape slews} {
    set times [dict remove [pulse_timeline $ctx $shape $slews] phase]
    set pause [expr {[dict get $ctx init_ramp] + [dict get $times window]}]
    set start [dict get $ctx init_ramp]
    set return [expr {$start + $pause}]
    set clock_move [expr {$return + $pause}]
    set input_move [expr {$clock_move + $pause}]
    set base [expr {$input_move + $pause}]
    set fraction [dict get $times lead_fraction]
    set span [dict get $ctx span]
    dict merge $times [dict create start $start return $return clock_move $clock_move input_move $input_move \
        leads [lmap slew $slews {expr {$base + $fraction * $slew / $span}}]]
}

proc ::isotau::measure::async_pulse_deck {ctx arc slews plans times} {
    set number ::isotau::deck::number
    set pin [dict get $arc pin]
    set clock [dict get $ctx arcs clock pin]
    set levels [async_pulse_levels $ctx $arc]
    set init_ramp [dict get $ctx init_ramp]
    set idle [expr {[opening_edge $ctx] eq "rise" ? 0 : 1}]

    # CLOCK AND SIDE INPUTS
    set vectors {}
    set inputs {}
    set count 0
    foreach input [inputs $ctx] {
        if {$input eq $pin} {
            continue
        }
        if {$input eq $clock} {
            set wave [writing_clock $ctx [dict get $times start] [dict get $times return] $idle]
            if {[dict exists $levels before $clock]} {
                set move [dict get $times clock_move]
                lappend wave $move [level $ctx $idle] [expr {$move + $init_ramp}] \
                    [level $ctx [dict get $levels before $clock]]
            }
        } else {
            set move [dict get $times input_move]
            set first [level $ctx [dict get $levels store $input]]
            set wave [list 0 $first $move $first [expr {$move + $init_ramp}] \
                [level $ctx [dict get $levels before $input]]]
        }
        lappend vectors [::isotau::deck::vector input$count $wave]
        lappend inputs "  alter @[source_name $input]\[pwl\] = input$count"
        incr count
    }
    if {$count == 0} {
        lappend inputs "  * none"
    }

    # PIN PULSE
    set rest [$number [level $ctx [dict get $levels idle]]]
    set held [$number [level $ctx [dict get $levels asserted]]]
    set points [list 0 $rest lead_start $rest "lead_start + ramp" $held trail_start $held "trail_start + ramp" $rest]
    set lines [list "    let pulse = vector([llength $points])"]
    set index 0
    foreach value $points {
        lappend lines "    let pulse\[$index\] = $value"
        incr index
    }
    lappend lines "    alter @[source_name $pin]\[pwl\] = pulse"

    lassign [stored_output $ctx] output inverted
    set expected [lrepeat [llength $slews] [expr {[dict get $levels new] ^ $inverted}]]
    set edge [dict get $levels edge]
    set values [pulse_values $ctx $output $expected $slews $plans $times $vectors]
    dict set values ARC "[arc_label $arc] [dict get $levels level] with side [arc_side $arc]"
    dict set values INPUTS [join $inputs \n]
    dict set values PULSE_TITLE "ASYNCHRONOUS PIN PULSE"
    dict set values PULSE [join $lines \n]
    dict set values TRIGGER_NODE [node $pin]
    dict set values TRIGGER_DIR $edge
    dict set values V_TRIGGER [$number [dict get $ctx v_in_$edge]]
    ::isotau::deck::fill [search_fragments [::isotau::deck::load pulse]] $values
}

# TABLE OF ONE SIDE STATE
# index_1 is the pin's slew in library units. ONLY, a list of slew indices,
# runs those slews alone on the full bracket with the timeline of the whole
# axis, as a side screen does; the values come back in the order given.
proc ::isotau::measure::async_pulse_table {ctx arc level index_1 folder {only ""}} {
    if {[dict get $arc timing_type] ne "min_pulse_width"} {
        error "arc [arc_label $arc] is not a min_pulse_width arc"
    }
    lassign [async_pulse_level [dict get $ctx arcs] $arc] asserted
    if {$level ne $asserted} {
        error "arc [arc_label $arc]: [dict get $arc pin] asserts at its $asserted level, so it has no $level pulse width"
    }
    set time [dict get $ctx time]
    set span [dict get $ctx span]
    dict set ctx init_ramp [expr {[tcl::mathfunc::min {*}$index_1] * $time / $span}]
    set edge [expr {$level eq "high" ? "rise" : "fall"}]
    set shape [dict create active $edge leads 1 lead_edge $edge trail_edge [opposite $edge]]
    set slews [lmap slew $index_1 {expr {$slew * $time}}]
    set times [async_pulse_timeline $ctx $shape $slews]

    # SCREENED SLEWS
    if {$only eq ""} {
        set plans [pulse_plans [dict get $times fars] [dict get $times nears] 1]
    } else {
        foreach k $only {
            if {![string is integer -strict $k] || $k < 0 || $k >= [llength $index_1]} {
                error "slew index '$k' is not on the axis $index_1"
            }
        }
        foreach key {leads nears} {
            dict set times $key [lmap k $only {lindex [dict get $times $key] $k}]
        }
        dict set times fars [lmap k $only {dict get $times far}]
        set slews [lmap k $only {lindex $slews $k}]
        set index_1 [lmap k $only {lindex $index_1 $k}]
        set plans [lmap far [dict get $times fars] near [dict get $times nears] {
            plan $far $near full 1 near_first 1 near_ok 1
        }]
    }
    foreach near [dict get $times nears] far [dict get $times fars] {
        if {!($near < $far)} {
            error "pulse bracket from $near s to $far s is empty"
        }
    }

    set text [async_pulse_deck $ctx $arc $slews $plans $times]
    set keys {}
    for {set k 0} {$k < [llength $slews]} {incr k} {
        lappend keys "point $k trial 0"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]
    set points [point_trials $results [llength $slews] $folder {width final delay settle before pass}]

    # REPLAY
    lassign [stored_output $ctx] output inverted
    set expected [expr {[dict get [async_pulse_levels $ctx $arc] new] ^ $inverted}]
    set values {}
    set references {}
    set counts {}
    set fallbacks {}
    set found {}
    set k 0
    foreach slew $index_1 plan $plans trials $points {
        set where [format "%s point %d (slew %.6g ns)" $folder $k $slew]
        set passed [verdicts $ctx $trials $expected $where]
        set point [search_replay $plan $found $trials $passed $where width]
        check_settle [lindex $trials 0] [expr {[lindex $slews $k] / $span + [dict get $times window]}] $where
        if {[dict get $point fallback]} {
            puts "$where: the predicted bracket did not straddle after [dict get $point doublings] doublings, so the full bracket was bisected"
            lappend fallbacks $k
        }
        lappend found [dict get $point value]
        lappend values [expr {[dict get $point value] / $time}]
        lappend references [expr {[dict get [lindex $trials 0] delay] / $time}]
        lappend counts [dict get $point transients]
        incr k
    }
    dict create index_1 $index_1 values $values reference $references \
        transients [tcl::mathop::+ {*}$counts] point_transients $counts fallbacks $fallbacks
}

# SIDE STATES
# Every side state runs alone at the first and last slew, the widest runs
# on every slew and is confirmed at the middle one (side_table, with the
# slews as a column).
proc ::isotau::measure::async_pulse_point {ctx arc level index_1 folder side name position} {
    variable pulse_runner
    variable pulse_transients
    dict set arc side $side
    set table [{*}$pulse_runner $ctx $arc $level $index_1 [side_folder $folder $side $name] \
        [list [lindex $position 0]]]
    incr pulse_transients [dict get $table transients]
    lindex [dict get $table values] 0
}

proc ::isotau::measure::async_pulse_full {ctx arc level index_1 folder side} {
    variable pulse_runner
    variable pulse_transients
    dict set arc side $side
    set table [{*}$pulse_runner $ctx $arc $level $index_1 [side_folder $folder $side full]]
    incr pulse_transients [dict get $table transients]
    dict set table values [lmap value [dict get $table values] {list $value}]
    return $table
}

proc ::isotau::measure::async_pulse_sides {ctx arc level index_1 folder} {
    variable pulse_runner
    variable pulse_transients
    if {[dict exists $arc side] || [llength [dict get $arc sides]] == 1} {
        return [{*}$pulse_runner $ctx $arc $level $index_1 $folder]
    }
    set pulse_transients 0
    set last [expr {[llength $index_1] - 1}]
    lassign [side_table [dict get $arc sides] \
        [list ::isotau::measure::async_pulse_point $ctx $arc $level $index_1 $folder] \
        [list ::isotau::measure::async_pulse_full $ctx $arc $level $index_1 $folder] \
        {0 0} [list $last 0] [list [expr {[llength $index_1] / 2}] 0]] table report
    puts "[arc_label $arc] $level: side state [list [dict get $report chosen]] written,\
        leads [dict get $report leads], middle slew [dict get $report confirm], run in full [dict get $report full]"
    dict set table values [lmap row [dict get $table values] {lindex $row 0}]
    dict set table sides $report
    dict set table transients $pulse_transients
    return $table
}
