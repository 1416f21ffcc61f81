# Metastability runs: balance point, sweep toward it and unseen points in one
# ngspice process, and the window count on a grid of offsets around it.

namespace eval ::isotau::measure {
    variable meta_slew 30e-12         ;# clock and data slew of every run, s
    variable meta_halvings 60         ;# bisection limit on the balance point
    variable meta_floor 1e-22         ;# bisection stop width, s
    variable meta_decision 16.0       ;# decision time, in nominal clocks to Q
    variable meta_high 0.5e-9         ;# clock high time of the back-edge runs, s
    variable meta_grid_points 80      ;# window count grid
    variable meta_grid_late 20        ;# of which on the late side
    variable meta_window_long 1e-14   ;# predicted window of the count with the clock held high, s
    variable meta_window_high 1e-15   ;# and with the short high time, s
    variable meta_resolved_pct 10.0   ;# Q resolved this close to its new rail, % of supply
    variable meta_sync_periods {4.0 4.5} ;# synchronizer clock periods, in nominal clocks to Q

    # Run settings of each kind of sweep: step factor, reltol factor, clock
    # high time (empty: high to the end of the run), sweep decades, and the
    # deepest unseen point (empty: none). Unseen points lie a quarter decade
    # from the swept ones and then on quarter decades past the sweep.
    variable meta_variants {
        base   {step 1.0 reltol 1.0 high {} from 10.0 to 16.0 by 0.5 unseen 18.0}
        step   {step 0.5 reltol 1.0 high {} from 10.0 to 16.0 by 0.5 unseen {}}
        reltol {step 1.0 reltol 0.1 high {} from 10.0 to 16.0 by 0.5 unseen {}}
        high   {step 1.0 reltol 1.0 high meta_high from 10.0 to 18.0 by 0.25 unseen {}}
    }
}

# DECADES
# k from FROM to TO in steps of BY, written with the step's own digits.
proc ::isotau::measure::decades {from to by} {
    if {!($by > 0) || $to < $from} {
        error "decades from $from to $to by $by is empty"
    }
    set count [expr {int(round(($to - $from) / $by))}]
    if {abs($from + $count * $by - $to) > 1e-9} {
        error "decades from $from to $to do not fall on steps of $by"
    }
    set found {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend found [expr {$from + $index * $by}]
    }
    return $found
}

# Midpoints of the swept decades, then quarter decades past the last one
# down to DEEPEST.
proc ::isotau::measure::unseen_decades {decades deepest} {
    set found [lmap left [lrange $decades 0 end-1] right [lrange $decades 1 end] {
        expr {($left + $right) / 2.0}
    }]
    set last [lindex $decades end]
    if {![string is double -strict $deepest]} {
        error "deepest unseen point k '$deepest' is not a number"
    }
    if {$deepest < $last + 0.25} {
        error "deepest unseen point k $deepest lies less than a quarter decade past the sweep's last k $last"
    }
    concat $found [decades [expr {$last + 0.25}] $deepest 0.25]
}

# Level at which Q counts as resolved toward its new state
proc ::isotau::measure::resolved_level {ctx expected} {
    variable meta_resolved_pct
    set vdd [dict get $ctx vdd]
    expr {$expected ? $vdd * (1.0 - $meta_resolved_pct / 100.0) : $vdd * $meta_resolved_pct / 100.0}
}

# ARC AND SIDE
# The data pin whose setup arc carries the metastability attributes
proc ::isotau::measure::meta_pin {arcs} {
    set found {}
    dict for {pin info} [dict get $arcs pins] {
        if {[dict get $info direction] eq "input" && [dict get $info role] eq "data"} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $arcs cell]: [llength $found] data pins ([join $found {, }]), so the metastability pin is not known"
    }
    lindex $found 0
}

# The setup arc of the primary data pin to the closing edge, and the side of
# the balance point on which the output makes its edge.
proc ::isotau::measure::meta_side {ctx} {
    set type [dict get $ctx arcs group type]
    if {$type ni {ff latch}} {
        error "[dict get $ctx cell]: metastability of a $type group is not built yet"
    }
    return early
}

# Run kinds of a cell. A latch reopens on the clock's back edge, so it has
# no back-edge sweep and no slave piece.
proc ::isotau::measure::meta_kinds {arcs} {
    variable meta_variants
    if {[dict get $arcs group type] eq "latch"} {
        return [lsearch -all -inline -not -exact [dict keys $meta_variants] high]
    }
    dict keys $meta_variants
}

# Far-end lines. A flip-flop's output switches after the clock edge, so its
# clock to Q is measured there. A latch's output follows data that arrives
# this early before the clock edge, so its data to Q is measured from the
# data edge instead. Both end at Q's resolved level, as the sweep does.
proc ::isotau::measure::meta_far {ctx levels} {
    set number ::isotau::deck::number
    set output [node [dict get $levels output]]
    if {[dict get $ctx arcs group type] eq "latch"} {
        set from data_start
        set data_edge [expr {[dict get $levels second] ? "rise" : "fall"}]
        set trigger "v([node [dict get $levels pin]]) val=[$number [dict get $ctx v_in_$data_edge]] $data_edge=1"
    } else {
        set from clock_start
        set edge [dict get $levels edge]
        set trigger "v([node [dict get $levels clock]]) val=[$number [dict get $ctx v_in_$edge]] $edge=1"
    }
    join [list "meas tran before find v($output) at=$from" \
        "meas tran tcq trig $trigger td=$from targ v($output) val=[$number [resolved_level $ctx [dict get $levels expected]]] cross=last td=$from"] \n
}

# TIMELINE
# The writing edge, a quiet window, the data phase, then the measured edge.
# The bracket holds both ramps and the nominal clock to Q on either side of
# the measured edge; the run ends the decision time after it.
proc ::isotau::measure::meta_timeline {ctx nominal high} {
    variable meta_slew
    variable meta_decision
    variable bracket_pad
    if {![string is double -strict $nominal] || !($nominal > 0)} {
        error "nominal clock to Q '$nominal' is not a positive number"
    }
    set ramp [expr {$meta_slew / [dict get $ctx span]}]
    set far [expr {(2.0 * $ramp + $nominal) * $bracket_pad}]
    set window [expr {2.0 * $nominal + $ramp}]
    set start $ramp
    set return [expr {$start + $ramp + $window}]
    set phase [expr {$return + $ramp}]
    set cross [expr {$phase + 2.0 * $ramp + $far}]
    set decision [expr {$meta_decision * $nominal}]
    if {$high ne "" && !($high > $ramp && $high < $decision)} {
        error "clock high time $high s lies outside the ramp $ramp s and the decision time $decision s"
    }
    dict create ramp $ramp far $far near [expr {-$far}] window $window start $start \
        return $return phase $phase cross $cross decision $decision \
        stop [expr {$cross + $decision}] high $high
}

# Clock waveform: writing edge, return, measured edge crossing at CROSS and,
# with a high time, the return edge crossing HIGH after it.
proc ::isotau::measure::meta_clock {ctx times edge} {
    set ramp [dict get $times ramp]
    lassign [clock_levels $ctx $edge] idle active
    set cross [dict get $times cross]
    set rise_start [expr {$cross - [crossing_fraction $ctx $edge] * $ramp}]
    set points [list 0 $idle [dict get $times start] $idle \
        [expr {[dict get $times start] + $ramp}] $active \
        [dict get $times return] $active [expr {[dict get $times return] + $ramp}] $idle \
        $rise_start $idle [expr {$rise_start + $ramp}] $active]
    if {[dict get $times high] ne ""} {
        set back [expr {$cross + [dict get $times high] - [crossing_fraction $ctx [opposite $edge]] * $ramp}]
        lappend points $back $active [expr {$back + $ramp}] $idle
    }
    return $points
}

# DECKS
proc ::isotau::measure::meta_values {ctx arc direction times load} {
    set number ::isotau::deck::number
    lassign [constraint_kind $arc] kind edge
    if {$kind ne "setup"} {
        error "arc [arc_label $arc] is not the setup arc that metastability is written to"
    }
    dict set ctx init_ramp [dict get $times ramp]
    set levels [constraint_levels $ctx $arc $direction]
    set values [dict merge [deck_values $ctx] [edge_values $ctx $levels [dict get $times phase]]]
    set lines {}
    foreach pin [outputs $ctx] {
        lappend lines "cload_[node $pin] [node $pin] 0 [$number $load]"
    }
    dict set values ARC "[arc_label $arc] $direction"
    dict set values LOADS [join $lines \n]
    dict set values RELTOL [$number [dict get $ctx reltol]]
    dict set values STEP [$number [dict get $ctx step]]
    dict set values DATA_RAMP [$number [dict get $times ramp]]
    dict set values CROSS [$number [dict get $times cross]]
    dict set values CLOCK_START [$number [expr {[dict get $times cross] - [crossing_fraction $ctx $edge] * [dict get $times ramp]}]]
    dict set values STOP [$number [dict get $times stop]]
    dict set values SIDE [expr {[meta_side $ctx] eq "early" ? 1 : -1}]
    dict set values V_RESOLVED [$number [resolved_level $ctx [dict get $levels expected]]]
    dict unset values V_OUT
    return [list $values $levels [meta_clock $ctx $times $edge]]
}

proc ::isotau::measure::meta_deck {ctx arc direction times load decades} {
    variable meta_halvings
    variable meta_floor
    set number ::isotau::deck::number
    lassign [meta_values $ctx $arc $direction $times $load] values levels clock
    dict set values VECTORS [join [list \
        [::isotau::deck::vector clock $clock] \
        [indexed_vector decades $decades] \
        [indexed_vector deltas [lmap k $decades {expr {pow(10.0, -$k)}}]]] \n]
    dict set values FAR_MEASURES [meta_far $ctx $levels]
    dict set values NEAR [$number [dict get $times near]]
    dict set values FAR [$number [dict get $times far]]
    dict set values HALVINGS $meta_halvings
    dict set values FLOOR [$number $meta_floor]
    dict set values V_MID [$number [expr {[dict get $ctx vdd] / 2.0}]]
    dict set values NPOINT [llength $decades]
    ::isotau::deck::fill [::isotau::deck::load meta] $values
}

# RESULTS OF ONE SWEEP
proc ::isotau::measure::meta_record {results key folder} {
    set found {}
    foreach record $results {
        if {[dict get $record key] eq $key} {
            lappend found [dict get $record values]
        }
    }
    if {[llength $found] != 1} {
        error "$folder: [llength $found] results '$key', not one"
    }
    lindex $found 0
}

proc ::isotau::measure::meta_number {values name folder} {
    set number [value $values $name $folder]
    if {![string is double -strict $number] || $number != $number || abs($number) == Inf} {
        error "$folder: $name '$number' is not a number"
    }
    return $number
}

# The output must sit at its old level just before the measured edge.
proc ::isotau::measure::meta_before {values expected old_level what folder} {
    set before [meta_number $values before $folder]
    if {$expected ? $before >= $old_level : $before <= $old_level} {
        error "$folder: at $what the output is at $before V before the edge, not at its old level"
    }
}

# Every run is judged again here: the output starts at its old level, the
# far end captures, the near end keeps, and every swept point captures on
# the named side within the decision time.
proc ::isotau::measure::meta_replay {ctx levels times results decades nsweep folder} {
    variable meta_halvings
    variable meta_floor
    set expected [dict get $levels expected]
    set old_level [final_level $ctx [expr {!$expected}]]
    set new_level [final_level $ctx $expected]
    set side [meta_side $ctx]

    # BRACKET ENDS
    set far [meta_record $results {end far} $folder]
    set near [meta_record $results {end near} $folder]
    foreach {name values} [list far $far near $near] {
        meta_before $values $expected $old_level "the $name end" $folder
    }
    set final [meta_number $far final $folder]
    if {$expected ? $final <= $new_level : $final >= $new_level} {
        error "$folder: with the data [dict get $times far] s before the edge the output ends at $final V, so the bracket holds no capture"
    }
    set final [meta_number $near final $folder]
    if {$expected ? $final >= $old_level : $final <= $old_level} {
        error "$folder: with the data [dict get $times far] s after the edge the output ends at $final V, so the bracket holds no kept state"
    }
    set nominal [meta_number $far tcq $folder]

    # BALANCE
    set balance [meta_record $results balance $folder]
    set low [meta_number $balance low $folder]
    set high [meta_number $balance high $folder]
    set halvings [meta_number $balance n $folder]
    if {!($high > $low)} {
        error "$folder: balance bracket $low to $high s is empty"
    }
    if {$high - $low >= $meta_floor && $halvings < $meta_halvings} {
        error "$folder: bisection stopped after $halvings halvings at a bracket of [expr {$high - $low}] s"
    }

    # SWEEP
    set points {}
    set index 0
    foreach k $decades {
        set values [meta_record $results "point $index" $folder]
        set printed [meta_number $values k $folder]
        if {abs($printed - $k) > 1e-9} {
            error "$folder: point $index was run at k $printed, not $k"
        }
        set final [meta_number $values final $folder]
        if {$expected ? $final <= $new_level : $final >= $new_level} {
            error "$folder: at k $k on the $side side the output ends at $final V and never makes its edge; the sweep is refused"
        }
        meta_before $values $expected $old_level "k $k" $folder
        set tcq [meta_number $values tcq $folder]
        if {!($tcq > 0)} {
            error "$folder: at k $k clock to Q is $tcq s"
        }
        lappend points [dict create k $k dt [meta_number $values dt $folder] tcq $tcq]
        incr index
    }
    set longest [tcl::mathfunc::max {*}[lmap point $points {dict get $point tcq}]]
    if {$longest > [dict get $times decision] / 2.0} {
        error "$folder: the slowest swept point resolves $longest s after the edge, past half the decision time [dict get $times decision] s"
    }
    # a latch's data to Q counts from the data edge at the balance point
    set balance_offset [expr {($low + $high) / 2.0}]
    if {[dict get $ctx arcs group type] eq "latch"} {
        set nominal [expr {$nominal - $balance_offset}]
        if {!($nominal > 0)} {
            error "$folder: the latch's data to Q at the far end, less the balance offset $balance_offset s, leaves a nominal of $nominal s"
        }
    }
    dict create nominal $nominal balance $balance_offset bracket [list $low $high] \
        halvings [expr {int($halvings)}] sweep [lrange $points 0 [expr {$nsweep - 1}]] \
        unseen [lrange $points $nsweep end]
}

# ONE SWEEP
# VARIANT names the run settings. NOMINAL is the clock to Q of the written
# tables at the sweep's slew and load, which sets the bracket and the
# decision time. Times in the result are in seconds.
proc ::isotau::measure::meta_sweep {ctx arc direction variant nominal load folder} {
    variable meta_variants
    variable meta_slew
    if {![dict exists $meta_variants $variant]} {
        error "metastability variant '$variant' is not one of [dict keys $meta_variants]"
    }
    set settings [dict get $meta_variants $variant]
    set high [dict get $settings high]
    if {$high ne ""} {
        variable $high
        set high [set $high]
    }
    dict set ctx step [expr {[dict get $ctx step] * [dict get $settings step]}]
    dict set ctx reltol [expr {[dict get $ctx reltol] * [dict get $settings reltol]}]
    set times [meta_timeline $ctx $nominal $high]
    set sweep [decades [dict get $settings from] [dict get $settings to] [dict get $settings by]]
    set all $sweep
    if {[dict get $settings unseen] ne ""} {
        lappend all {*}[unseen_decades $sweep [dict get $settings unseen]]
    }
    set text [meta_deck $ctx $arc $direction $times $load $all]
    set keys [list {end far} {end near} balance]
    for {set index 0} {$index < [llength $all]} {incr index} {
        lappend keys "point $index"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]
    dict set ctx init_ramp [dict get $times ramp]
    set levels [constraint_levels $ctx $arc $direction]
    set found [meta_replay $ctx $levels $times $results $all [llength $sweep] $folder]
    dict merge [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
        timing_type [dict get $arc timing_type] direction $direction side [meta_side $ctx] \
        variant $variant step [dict get $ctx step] reltol [dict get $ctx reltol] high $high \
        slew $meta_slew load $load table_nominal $nominal decision [dict get $times decision] \
        transients [expr {[llength $all] + 2 + [dict get $found halvings]}]] $found
}

# WINDOW COUNT
# A grid of offsets around a balance point found by a sweep run with the same
# settings. The output level at the resolution time S and at the end of each
# run goes back to the caller, which counts the unresolved offsets.
proc ::isotau::measure::meta_window {ctx arc direction sweep nominal load resolution predicted folder} {
    variable meta_grid_points
    variable meta_grid_late
    set number ::isotau::deck::number
    if {!($predicted > 0) || !($resolution > 0)} {
        error "window count needs a positive predicted window and resolution time"
    }
    set times [meta_timeline $ctx $nominal [dict get $sweep high]]
    if {[dict get $times decision] != [dict get $sweep decision]} {
        error "the window runs need the sweep's decision time [dict get $sweep decision] s, not [dict get $times decision] s"
    }
    if {$resolution >= [dict get $times decision]} {
        error "resolution time $resolution s is past the decision time [dict get $times decision] s"
    }
    foreach key {step reltol} {
        if {[dict get $ctx $key] != [dict get $sweep $key]} {
            error "the window runs need the sweep's $key [dict get $sweep $key], not [dict get $ctx $key]"
        }
    }

    # Twenty grid steps a predicted window: three windows on the early side,
    # one on the late side
    set spacing [expr {3.0 * $predicted / ($meta_grid_points - $meta_grid_late)}]
    set grid {}
    for {set index -$meta_grid_late} {$index < $meta_grid_points - $meta_grid_late} {incr index} {
        lappend grid [expr {($index + 0.5) * $spacing}]
    }
    lassign [meta_values $ctx $arc $direction $times $load] values levels clock
    set values [dict remove $values CLOCK_NODE CLOCK_DIR V_CLOCK FINAL_SIGN V_RESOLVED]
    dict set values VECTORS [join [list [::isotau::deck::vector clock $clock] \
        [indexed_vector grid $grid]] \n]
    dict set values BALANCE [$number [dict get $sweep balance]]
    dict set values PROBE [$number [expr {[dict get $times cross] + $resolution}]]
    dict set values NPOINT [llength $grid]
    set text [::isotau::deck::fill [::isotau::deck::load window] $values]
    set keys {}
    for {set index 0} {$index < [llength $grid]} {incr index} {
        lappend keys "grid $index"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]

    set old_level [final_level $ctx [expr {![dict get $levels expected]}]]
    set rows {}
    set index 0
    foreach offset $grid {
        set values [meta_record $results "grid $index" $folder]
        set printed [meta_number $values dt $folder]
        if {abs($printed - $offset) > 1e-9 * $spacing} {
            error "$folder: grid point $index was run at $printed s, not $offset s"
        }
        meta_before $values [dict get $levels expected] $old_level "grid point $index" $folder
        lappend rows [dict create offset $offset q_at_s [meta_number $values at_probe $folder] \
            q_final [meta_number $values final $folder]]
        incr index
    }
    dict create direction $direction high [dict get $sweep high] resolution $resolution \
        predicted $predicted spacing $spacing balance [dict get $sweep balance] grid $rows \
        transients [llength $grid]
}
