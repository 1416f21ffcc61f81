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
    variable seed_doublings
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

    # OUTPUT LEVELS
    lassign [stored_output $ctx] output inverted
    set signs {}
    set levels {}
    set targets {}
    foreach new $states {
        set expected [expr {$new ^ $inverted}]
        lappend signs [expr {$expected ? 1 : -1}]
        lappend levels [final_level $ctx $expected]
        lappend targets [dict get $ctx v_out_[expr {$expected ? "rise" : "fall"}]]
    }

    set active [dict get $shape active]
    set values [deck_values $ctx]
    dict set values ARC "[arc_label $arc] [expr {[dict get $shape lead_edge] eq "rise" ? "high" : "low"}]"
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
    dict set values INPUTS [join $inputs \n]
    dict set values NPOINT [llength $slews]
    dict set values MAX_DOUBLINGS $seed_doublings
    dict set values STOP_WIDTH [$number [stop_limit]]
    dict set values SLEW_SPAN [$number [dict get $ctx span]]
    dict set values LEAD_FRACTION [$number [dict get $times lead_fraction]]
    dict set values TRAIL_FRACTION [$number [dict get $times trail_fraction]]
    dict set values CLOCK [pulse_clock $ctx $shape $times]
    dict set values CLOCK_SOURCE [source_name $clock]
    dict set values CLOCK_NODE [node $clock]
    dict set values CLOCK_DIR $active
    dict set values V_CLOCK [$number [dict get $ctx v_in_$active]]
    dict set values WINDOW [$number [dict get $times window]]
    dict set values OUTPUT [node $output]
    dict set values DEGRADE [$number [degrade_factor]]
    ::isotau::deck::fill [search_fragments [::isotau::deck::load pulse]] $values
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
