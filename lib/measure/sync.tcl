namespace eval ::isotau::measure {
    variable sync_span 1e-12          ;# half width of every later start bracket, s
}

# CELL
# Stored output of a cell that a synchronizer can be built from, which must
# be a flip-flop whose stored output is not inverted.
proc ::isotau::measure::sync_output {ctx} {
    set cell [dict get $ctx cell]
    set type [dict get $ctx arcs group type]
    if {$type ne "ff"} {
        error "$cell: a synchronizer of a $type group is not built yet"
    }
    lassign [stored_output $ctx] output inverted
    if {$inverted} {
        error "$cell: a synchronizer on the inverted stored output $output is not built yet"
    }
    return $output
}

# Port nodes of the two instances. The first flop's outputs are renamed, and
# its stored output takes the place of the second flop's data pin.
proc ::isotau::measure::sync_ports {ctx pin output} {
    port_nodes $ctx  ;# a port of neither kind fails here
    set outputs [outputs $ctx]
    set first {}
    set second {}
    foreach port [dict get $ctx ports] {
        if {$port in $outputs} {
            lappend first first_[node $port]
        } else {
            lappend first [node $port]
        }
        if {$port eq $pin} {
            lappend second first_[node $output]
        } else {
            lappend second [node $port]
        }
    }
    list [join $first " "] [join $second " "]
}

# Operating point lines that hold the slave loop of both flops at the code
# of the old state. The second flop takes the first flop's output at the
# writing edge, so without them its state before the measured edge would be
# whichever state the operating point happened to give.
proc ::isotau::measure::sync_start {ctx levels} {
    set storage {}
    if {[dict exists $ctx arcs storage]} {
        set storage [dict get $ctx arcs storage]
    }
    if {![dict exists $storage state_codes]} {
        error "[dict get $ctx cell]: the arc file gives no slave code for each stored state, so the synchronizer cannot start in the old state"
    }
    set sets {}
    foreach instance {xfirst xsecond} {
        dict for {node bit} [dict get $storage state_codes [dict get $levels old]] {
            lappend sets "v($instance.$node)=[::isotau::deck::number [expr {$bit ? [dict get $ctx vdd] : 0.0}]]"
        }
    }
    return ".ic [join $sets]"
}

# PERIODS
proc ::isotau::measure::sync_periods {periods} {
    if {[llength $periods] == 0} {
        error "no clock periods given"
    }
    foreach period $periods {
        if {![string is double -strict $period] || !($period > 0) || $period == Inf} {
            error "clock period '$period' is not a positive number"
        }
    }
    foreach earlier [lrange $periods 0 end-1] later [lrange $periods 1 end] {
        if {!($later > $earlier)} {
            error "clock periods [list $periods] do not rise"
        }
    }
}

# CLOCK WAVEFORMS
# The meta clock, then the back edge crossing at CROSS + PERIOD/2. The turn
# clock adds the second active edge crossing at CROSS + PERIOD and stays
# active; the balance clock stays idle.
proc ::isotau::measure::sync_clock {ctx times edge period turn} {
    set ramp [dict get $times ramp]
    set cross [dict get $times cross]
    lassign [clock_levels $ctx $edge] idle active
    set points [meta_clock $ctx [dict replace $times high {}] $edge]
    set back [expr {$cross + $period / 2.0 - [crossing_fraction $ctx [opposite $edge]] * $ramp}]
    lappend points $back $active [expr {$back + $ramp}] $idle
    if {$turn} {
        set second [expr {$cross + $period - [crossing_fraction $ctx $edge] * $ramp}]
        lappend points $second $idle [expr {$second + $ramp}] $active
    }
    set previous -1
    foreach {time level} $points {
        if {!($time > $previous)} {
            error "clock period $period s is too short for clock ramps of $ramp s"
        }
        set previous $time
    }
    return $points
}

# DECK
proc ::isotau::measure::sync_deck {ctx arc direction times load periods} {
    variable meta_halvings
    variable meta_floor
    variable sync_span
    set number ::isotau::deck::number
    set output [sync_output $ctx]
    sync_periods $periods
    lassign [meta_values $ctx $arc $direction $times $load] values levels
    lassign [constraint_kind $arc] - edge

    set balance_clocks {}
    set turn_clocks {}
    set stops {}
    foreach period $periods {
        set balance [sync_clock $ctx $times $edge $period 0]
        set turn [sync_clock $ctx $times $edge $period 1]
        lappend balance_clocks {*}$balance
        lappend turn_clocks {*}$turn
        lappend stops [expr {[dict get $times cross] + $period + [dict get $times decision]}]
    }
    lassign [sync_ports $ctx [dict get $arc pin] $output] first_ports second_ports

    set values [dict filter $values script {key value} {
        expr {$key in {CELL CORNER MODELS VDD NETLIST SUPPLIES SOURCES ARC LOADS RELTOL STEP
            DATA_RAMP CROSS CLOCK_START SIDES DATA_FRACTION CLOCK_SOURCE T_PHASE INIT_RAMP
            DATA_SOURCE DATA_INIT DATA_FIRST DATA_SECOND OUTPUT FINAL_SIGN}}
    }]
    dict set values FIRST_PORTS $first_ports
    dict set values SECOND_PORTS $second_ports
    dict set values FIRST_OUTPUT first_[node $output]
    dict set values START [sync_start $ctx $levels]
    dict set values VECTORS [join [list \
        [::isotau::deck::vector balance_clocks $balance_clocks] \
        [::isotau::deck::vector turn_clocks $turn_clocks] \
        [indexed_vector periods $periods] \
        [indexed_vector stops $stops]] \n]
    dict set values BALANCE_POINTS [llength $balance]
    dict set values TURN_POINTS [llength $turn]
    dict set values BALANCE_LAST [expr {[llength $balance] - 1}]
    dict set values TURN_LAST [expr {[llength $turn] - 1}]
    dict set values SECOND_START [expr {[llength $turn] - 4}]
    dict set values NPERIOD [llength $periods]
    dict set values NEAR [$number [dict get $times near]]
    dict set values FAR [$number [dict get $times far]]
    dict set values SPAN [$number $sync_span]
    dict set values HALVINGS $meta_halvings
    dict set values FLOOR [$number $meta_floor]
    dict set values V_MID [$number [expr {[dict get $ctx vdd] / 2.0}]]
    ::isotau::deck::fill [::isotau::deck::load sync] $values
}

proc ::isotau::measure::sync_keys {periods} {
    set keys [list {end far} {end near}]
    for {set index 0} {$index < [llength $periods]} {incr index} {
        if {$index > 0} {
            lappend keys "balance $index capture" "balance $index keep"
        }
        lappend keys "balance $index" "turn $index capture" "turn $index keep" "turn $index"
    }
    return $keys
}

# REPLAY
# One bracket end: the run at the offset it was meant for, both flops at
# their old level before the measured edge and the deciding output at the
# level its end stands for. A turn end also has the second flop at its old
# level just before its deciding edge.
proc ::isotau::measure::sync_end {ctx levels results key offset capture what folder} {
    variable sync_span
    set expected [dict get $levels expected]
    set old_level [final_level $ctx [expr {!$expected}]]
    set new_level [final_level $ctx $expected]
    set values [meta_record $results $key $folder]

    set printed [meta_number $values offset $folder]
    if {abs($printed - $offset) > 1e-9 * $sync_span} {
        error "$folder: $what was run at an offset of $printed s, not $offset s"
    }
    set names [list before "the first flop before the measured edge" \
        second_before "the second flop before the measured edge"]
    if {[lindex $key 0] eq "turn"} {
        lappend names held "the second flop before its deciding edge"
    }
    foreach {name where} $names {
        set level [meta_number $values $name $folder]
        if {$expected ? $level >= $old_level : $level <= $old_level} {
            error "$folder: $what: $where is at $level V, not at its old level"
        }
    }
    set final [meta_number $values final $folder]
    if {$capture} {
        if {$expected ? $final <= $new_level : $final >= $new_level} {
            error "$folder: $what ends at $final V, so it does not capture the new state"
        }
    } elseif {$expected ? $final >= $old_level : $final <= $old_level} {
        error "$folder: $what ends at $final V, so it does not keep the old state"
    }
}

# One bisection: run at PERIOD, stopped under the floor or after every
# halving, its bracket inside the one it started from. Returns {low high n}.
proc ::isotau::measure::sync_bisection {results key period from to what folder} {
    variable meta_halvings
    variable meta_floor
    set values [meta_record $results $key $folder]
    set printed [meta_number $values period $folder]
    if {abs($printed - $period) > 1e-9 * $period} {
        error "$folder: $what was run at a period of $printed s, not $period s"
    }
    set low [meta_number $values low $folder]
    set high [meta_number $values high $folder]
    set halvings [meta_number $values n $folder]
    if {!($high > $low)} {
        error "$folder: $what bracket $low to $high s is empty"
    }
    if {$low < $from || $high > $to} {
        error "$folder: $what bracket $low to $high s lies outside its start bracket $from to $to s"
    }
    if {$high - $low >= $meta_floor && $halvings < $meta_halvings} {
        error "$folder: $what stopped after $halvings halvings at a bracket of [expr {$high - $low}] s"
    }
    list $low $high [expr {int($halvings)}]
}

proc ::isotau::measure::sync_replay {ctx levels times periods results folder} {
    variable sync_span

    # FIRST BRACKET
    set near [dict get $times near]
    set far [dict get $times far]
    set first [lindex $periods 0]
    sync_end $ctx $levels $results {end far} $far 1 "period 0 ($first s), the far end of the first balance run" $folder
    sync_end $ctx $levels $results {end near} $near 0 "period 0 ($first s), the near end of the first balance run" $folder

    set rows {}
    set transients 2
    set index 0
    foreach period $periods {
        set label "period $index ($period s)"

        # BALANCE
        if {$index > 0} {
            set from [expr {$balance - $sync_span}]
            set to [expr {$balance + $sync_span}]
            sync_end $ctx $levels $results "balance $index capture" $to 1 "$label, the capture end of the balance run" $folder
            sync_end $ctx $levels $results "balance $index keep" $from 0 "$label, the keep end of the balance run" $folder
            incr transients 2
        } else {
            set from $near
            set to $far
        }
        lassign [sync_bisection $results "balance $index" $period $from $to "$label balance" $folder] \
            balance_low balance_high balance_halvings
        set balance [expr {($balance_low + $balance_high) / 2.0}]

        # TURN
        set from [expr {$balance - $sync_span}]
        set to [expr {$balance + $sync_span}]
        sync_end $ctx $levels $results "turn $index capture" $to 1 "$label, the capture end of the turn run" $folder
        sync_end $ctx $levels $results "turn $index keep" $from 0 "$label, the keep end of the turn run" $folder
        lassign [sync_bisection $results "turn $index" $period $from $to "$label turn" $folder] \
            turn_low turn_high turn_halvings
        set window [expr {($turn_low + $turn_high) / 2.0 - $balance}]

        lappend rows [dict create period $period balance [list $balance_low $balance_high] \
            turn [list $turn_low $turn_high] window $window magnitude [expr {abs($window)}] \
            halvings [list $balance_halvings $turn_halvings]]
        incr transients [expr {$balance_halvings + $turn_halvings + 2}]
        incr index
    }
    dict create rows $rows transients $transients
}

# SYNCHRONIZER RUN
# ARC is the setup arc of the data pin. NOMINAL is the table clock to Q that
# sets the first bracket and the decision time. Times are in seconds.
proc ::isotau::measure::meta_sync {ctx arc direction nominal load periods folder} {
    sync_output $ctx
    sync_periods $periods
    set times [meta_timeline $ctx $nominal {}]
    set text [sync_deck $ctx $arc $direction $times $load $periods]
    set results [::isotau::ngspice::run $folder $text -expect [sync_keys $periods]]
    dict set ctx init_ramp [dict get $times ramp]
    set levels [constraint_levels $ctx $arc $direction]
    set found [sync_replay $ctx $levels $times $periods $results $folder]
    dict create direction $direction periods $periods load $load step [dict get $ctx step] \
        reltol [dict get $ctx reltol] decision [dict get $times decision] \
        transients [dict get $found transients] rows [dict get $found rows]
}
