namespace eval ::isotau::measure {
    variable degrade_pct 10.0         ;# violation_delay_degrade_pct as shipped
    variable stop_width 1e-12         ;# bisection resolution, s
    variable inside_pct 30.0          ;# how far inside a written value the check moves
    variable final_pct 5.0            ;# output must end this close to its rail, % of supply
    variable constraint_load 0.5e-15  ;# on every output, F
    variable keep_pct 10.0            ;# a latch output that keeps its level may move this far, % of supply
    variable histories {reopen other dc} ;# stimulus histories of a constraint trial

    # Bracket ends are stretched by an odd factor so that no offset is a round
    # time. ngspice 45 stops with "timestep too small" when a quiet stretch
    # between two source corners is exactly an odd number of half maximum
    # steps. Round brackets hit that at tt (a data edge 4.575 ns after a clock
    # edge), and a shift of 1e-19 s clears it.
    variable bracket_pad 1.0234567
}

# NEXT STATE FUNCTION
# Liberty operators: ! and ' (not), ^, & or *, | or +, in rising order of binding.
proc ::isotau::measure::logic {text levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!'&*|+^()]|\S} $text]
    if {[llength $tokens] == 0} {
        error "function '$text' is empty"
    }
    set position 0
    set result [logic_or $tokens position $levels $text]
    if {$position < [llength $tokens]} {
        error "function '$text': unexpected '[lindex $tokens $position]'"
    }
    return $result
}

proc ::isotau::measure::logic_or {tokens position_name levels text} {
    upvar 1 $position_name position
    set result [logic_and $tokens position $levels $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set result [expr {$result | [logic_and $tokens position $levels $text]}]
    }
    return $result
}

proc ::isotau::measure::logic_and {tokens position_name levels text} {
    upvar 1 $position_name position
    set result [logic_xor $tokens position $levels $text]
    while {[lindex $tokens $position] in {& *}} {
        incr position
        set result [expr {$result & [logic_xor $tokens position $levels $text]}]
    }
    return $result
}

proc ::isotau::measure::logic_xor {tokens position_name levels text} {
    upvar 1 $position_name position
    set result [logic_not $tokens position $levels $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set result [expr {$result ^ [logic_not $tokens position $levels $text]}]
    }
    return $result
}

proc ::isotau::measure::logic_not {tokens position_name levels text} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [expr {1 - [logic_not $tokens position $levels $text]}]
    }
    incr position
    if {$token eq "("} {
        set result [logic_or $tokens position $levels $text]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$text': unclosed parenthesis"
        }
        incr position
    } elseif {$token in {0 1}} {
        set result $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $levels $token]} {
            error "function '$text' names $token, which has no level"
        }
        set result [dict get $levels $token]
        if {$result ni {0 1}} {
            error "function '$text': $token has level '$result'"
        }
    } else {
        error "function '$text': unexpected '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set result [expr {1 - $result}]
    }
    return $result
}

# STATE AFTER A CLOCK EDGE
# {clear 0|1 preset 0|1}: which asynchronous functions of GROUP are asserted
proc ::isotau::measure::forcing {group levels} {
    set found {}
    foreach name {clear preset} {
        set asserted 0
        if {[dict exists $group $name]} {
            set asserted [logic [dict get $group $name] $levels]
        }
        dict set found $name $asserted
    }
    return $found
}

# An asserted clear or preset wins over next_state. With both asserted the
# group's clear_preset_var1 decides, and a group without a fixed level there
# is refused.
proc ::isotau::measure::state_after {group levels} {
    set force [forcing $group $levels]
    if {[dict get $force clear] && [dict get $force preset]} {
        if {![dict exists $group clear_preset_var1]} {
            error "clear '[dict get $group clear]' and preset '[dict get $group preset]' are both asserted\
                and the group has no clear_preset_var1"
        }
        set both [dict get $group clear_preset_var1]
        if {$both ni {L H}} {
            error "clear and preset are both asserted and clear_preset_var1 '$both' is not L or H"
        }
        return [expr {$both eq "H"}]
    }
    if {[dict get $force clear]} {
        return 0
    }
    if {[dict get $force preset]} {
        return 1
    }
    logic [dict get $group next_state] $levels
}

# ARC
proc ::isotau::measure::arc_label {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin] [dict get $arc timing_type]"
}

# {KIND rise|fall}: the kind and the clock edge the arc is timed to. Recovery
# and removal time the release of an asynchronous pin as the data edge.
proc ::isotau::measure::constraint_kind {arc} {
    if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} [dict get $arc timing_type] -> kind edge]} {
        error "arc [arc_label $arc] is not a setup, hold, recovery or removal arc"
    }
    list $kind [dict get {rising rise falling fall} $edge]
}

# Recovery is placed as a setup (data edge before the clock edge), removal
# as a hold.
proc ::isotau::measure::leads_clock {kind} {
    expr {$kind in {setup recovery}}
}

proc ::isotau::measure::arc_side {arc} {
    if {[dict exists $arc side]} {
        return [dict get $arc side]
    }
    set sides [dict get $arc sides]
    if {[llength $sides] != 1} {
        error "arc [arc_label $arc] has [llength $sides] side states; name the one to run as the arc's side"
    }
    lindex $sides 0
}

# {PIN INVERTED}: the first output that shows the stored state.
proc ::isotau::measure::stored_output {ctx} {
    set names [dict get $ctx arcs group names]
    foreach pin [outputs $ctx] {
        set function [dict get $ctx arcs pins $pin function]
        if {$function eq [lindex $names 0]} {
            return [list $pin 0]
        }
        if {$function eq [lindex $names 1]} {
            return [list $pin 1]
        }
    }
    error "[dict get $ctx cell]: no output shows the stored state [lindex $names 0]"
}

# Store assignment of state OLD and the levels of every input but the clock
# once the arc's side state is applied: {init phase}.
proc ::isotau::measure::phase_levels {ctx arc old} {
    set pin [dict get $arc pin]
    set clock [dict get $arc related_pin]
    set init [dict get $ctx arcs store $old]
    set phase {}
    foreach input [inputs $ctx] {
        if {$input eq $clock} {
            continue
        }
        if {![dict exists $init $input]} {
            error "arc [arc_label $arc]: the store assignment of state $old sets no level for $input"
        }
        dict set phase $input [dict get $init $input]
    }
    dict for {input level} [arc_side $arc] {
        if {![dict exists $phase $input]} {
            error "arc [arc_label $arc]: side input $input is not a data input of the cell"
        }
        dict set phase $input $level
    }
    if {![dict exists $phase $pin]} {
        error "arc [arc_label $arc]: constrained pin $pin is not a data input of the cell"
    }
    list $init $phase
}

# Levels of every input but the clock around one constrained data edge.
# The pin moves from its first level to its second at the data edge. The
# captured level is the one it must hold at the clock edge (the second for
# setup, the first for hold). The old state is the one that the uncaptured
# level keeps and the captured level changes.
proc ::isotau::measure::constraint_levels {ctx arc direction} {
    lassign [constraint_kind $arc] kind edge
    set pin [dict get $arc pin]
    set clock [dict get $arc related_pin]
    set group [dict get $ctx arcs group]
    if {$direction ni {rise fall}} {
        error "data direction '$direction' is neither rise nor fall"
    }
    if {$kind in {recovery removal}} {
        if {[dict get $group type] ne "ff"} {
            error "[dict get $ctx cell]: $kind of a [dict get $group type] group is not built"
        }
        return [release_levels $ctx $arc $direction $kind $edge]
    }
    if {[dict get $group type] eq "latch"} {
        return [latch_levels $ctx $arc $direction $kind $edge]
    }
    if {[dict get $group type] ne "ff"} {
        error "[dict get $ctx cell]: constraints of a [dict get $group type] group are not handled here"
    }
    set second [expr {$direction eq "rise" ? 1 : 0}]
    set first [expr {1 - $second}]
    if {$kind eq "setup"} {
        set captured $second
    } else {
        set captured $first
    }
    set kept [expr {1 - $captured}]
    set side [arc_side $arc]
    set found [suited_states $ctx $arc $kept $captured $first 0]

    # KEPT STATE
    # A data enable that goes inactive, or comes back in hold, keeps the old
    # state in a passing trial, and the uncaptured level would load D. Such
    # a trial is judged by the kept level, as removal is.
    set keep 0
    if {[llength $found] == 0} {
        set found [suited_states $ctx $arc $captured $kept $first 1]
        set keep [expr {[llength $found] > 0}]
    }
    if {[llength $found] != 1} {
        error "arc [arc_label $arc] $direction with side [list $side]: [llength $found] stored states suit the data edge, not one"
    }
    set levels [lindex $found 0]
    if {$keep} {
        dict set levels keep 1
    }
    lassign [stored_output $ctx] output inverted
    dict set levels kind $kind
    dict set levels edge $edge
    dict set levels pin $pin
    dict set levels clock $clock
    dict set levels first $first
    dict set levels second $second
    dict set levels output $output
    dict set levels expected [expr {[dict get $levels new] ^ $inverted}]
    return $levels
}

# Stored states OLD for which the pin at STAYS keeps OLD and the pin at
# CHANGES does not, each as {old new init phase}. NEW is the state the pin at
# CHANGES gives, or OLD itself with KEEP, where a passing trial keeps it.
proc ::isotau::measure::suited_states {ctx arc stays_level changes_level first keep} {
    set pin [dict get $arc pin]
    set group [dict get $ctx arcs group]
    lassign [dict get $group names] state_name inverse_name
    set found {}
    foreach old {0 1} {
        lassign [phase_levels $ctx $arc $old] init phase
        set levels [dict merge $phase [dict create $state_name $old $inverse_name [expr {1 - $old}]]]
        dict set levels $pin $stays_level
        set stays [state_after $group $levels]
        dict set levels $pin $changes_level
        set changes [state_after $group $levels]
        if {$stays == $old && $changes != $old} {
            dict set phase $pin $first
            lappend found [dict create old $old new [expr {$keep ? $old : $changes}] init $init phase $phase]
        }
    }
    return $found
}

# RELEASE OF AN ASYNCHRONOUS PIN
# Direction in which the arc's pin releases the clear or preset that it
# asserts, the same under every side state of the arc.
proc ::isotau::measure::release_direction {arcs arc} {
    set pin [dict get $arc pin]
    set sides [expr {[dict exists $arc side] ? [list [dict get $arc side]] : [dict get $arc sides]}]
    set found {}
    foreach side $sides {
        set asserting {}
        foreach level {0 1} {
            set force [forcing [dict get $arcs group] [dict merge $side [list $pin $level]]]
            lappend asserting [expr {[dict get $force clear] || [dict get $force preset]}]
        }
        switch -- $asserting {
            {1 0} { lappend found rise }
            {0 1} { lappend found fall }
            {0 0} { error "arc [arc_label $arc]: $pin asserts neither the clear nor the preset of the group with side [list $side]" }
            default { error "arc [arc_label $arc]: the group is cleared or preset at both levels of $pin with side [list $side]" }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "arc [arc_label $arc]: $pin is released on a rise under one side state and on a fall under another"
    }
    return $found
}

# Data directions with a table: both for setup and hold, the release alone
# for recovery and removal.
proc ::isotau::measure::constraint_directions {arcs arc} {
    lassign [constraint_kind $arc] kind
    if {$kind in {recovery removal}} {
        return [list [release_direction $arcs $arc]]
    }
    list rise fall
}

# The pin is asserted (its first level) with the side inputs and released
# at the data edge. The state is forced from the assertion on, so the old
# state is the forced one and the store writes it beforehand. A recovery
# trial must end at the state that the clock takes once the pin is
# released, and a removal trial at the forced state, because its clock edge
# must stay blocked.
proc ::isotau::measure::release_levels {ctx arc direction kind edge} {
    set pin [dict get $arc pin]
    set clock [dict get $arc related_pin]
    set side [arc_side $arc]
    set release [release_direction [dict get $ctx arcs] $arc]
    if {$direction ne $release} {
        error "arc [arc_label $arc]: $pin is released on a $release, so $kind has no $direction table"
    }
    set second [expr {$direction eq "rise" ? 1 : 0}]
    set first [expr {1 - $second}]

    # The asserted pin forces the old state and the released one lets the
    # clock take another; removal passes when that never happens.
    set found [suited_states $ctx $arc $first $second $first [expr {$kind ne "recovery"}]]
    if {[llength $found] != 1} {
        error "arc [arc_label $arc] $direction with side [list $side]: [llength $found] stored states suit the release, not one"
    }
    set levels [lindex $found 0]
    lassign [stored_output $ctx] output inverted
    dict merge $levels [dict create kind $kind edge $edge pin $pin clock $clock first $first second $second \
        output $output expected [expr {[dict get $levels new] ^ $inverted}]]
}

# A latch stores what its data function gives at the closing edge, and its
# output follows the first data level while the latch is open. The captured
# level is the second for setup and the first for hold, so a hold trial's
# output makes no edge at all.
proc ::isotau::measure::latch_levels {ctx arc direction kind edge} {
    set pin [dict get $arc pin]
    set clock [dict get $arc related_pin]
    set group [dict get $ctx arcs group]
    set second [expr {$direction eq "rise" ? 1 : 0}]
    set first [expr {1 - $second}]
    set side [arc_side $arc]
    set phase {}
    foreach input [inputs $ctx] {
        if {$input eq $clock} {
            continue
        }
        if {$input eq $pin} {
            dict set phase $input $first
        } elseif {[dict exists $side $input]} {
            dict set phase $input [dict get $side $input]
        } else {
            error "arc [arc_label $arc]: the side state sets no level for $input"
        }
    }
    if {![dict exists $phase $pin]} {
        error "arc [arc_label $arc]: constrained pin $pin is not a data input of the cell"
    }
    set old [logic [dict get $group data_in] $phase]
    set captured [expr {$kind eq "setup" ? $second : $first}]
    set new [logic [dict get $group data_in] [dict merge $phase [list $pin $captured]]]
    if {$kind eq "setup" && $new == $old} {
        error "arc [arc_label $arc] $direction with side [list $side]: $pin does not change the stored state"
    }
    set init [dict get $ctx arcs store $old]
    dict for {input level} $phase {
        if {![dict exists $init $input]} {
            error "arc [arc_label $arc]: the store assignment of state $old sets no level for $input"
        }
    }
    lassign [stored_output $ctx] output inverted
    dict create old $old new $new init $init phase $phase kind $kind edge $edge pin $pin \
        clock $clock first $first second $second output $output expected [expr {$new ^ $inverted}] \
        latch $kind
}

# THRESHOLDS
# Fraction of a ramp at which it crosses the input threshold of its edge.
proc ::isotau::measure::crossing_fraction {ctx edge} {
    set fraction [expr {[dict get $ctx v_in_$edge] / [dict get $ctx vdd]}]
    expr {$edge eq "rise" ? $fraction : 1.0 - $fraction}
}

proc ::isotau::measure::final_level {ctx expected} {
    variable final_pct
    set vdd [dict get $ctx vdd]
    expr {$expected ? $vdd * (1.0 - $final_pct / 100.0) : $vdd * $final_pct / 100.0}
}

proc ::isotau::measure::degrade_factor {} {
    variable degrade_pct
    expr {1.0 + $degrade_pct / 100.0}
}

# JUDGEMENT
# A trial passes when the output ends at its new level and the delay has
# pushed out by no more than the degrade limit over the reference.
proc ::isotau::measure::passes {ctx expected final delay reference} {
    set level [final_level $ctx $expected]
    set right [expr {$expected ? $final > $level : $final < $level}]
    if {!$right} {
        return 0
    }
    expr {$delay <= [degrade_factor] * $reference}
}

# A latch trial passes when the output ends at its level, never moves more
# than keep_pct of the supply from the level it keeps, and (setup) its data
# to output delay has pushed out by no more than the degrade limit.
proc ::isotau::measure::latch_passes {ctx kind expected final departure delay reference} {
    variable keep_pct
    set level [final_level $ctx $expected]
    set right [expr {$expected ? $final > $level : $final < $level}]
    if {!$right || $departure > $keep_pct / 100.0 * [dict get $ctx vdd]} {
        return 0
    }
    expr {$kind eq "hold" || $delay <= [degrade_factor] * $reference}
}

# TIMELINE
# Every point shares the initialising cycle. The first point's bracket is the
# full ramps of the largest clock and data slews, padded, on either side of
# the clock edge. A later point's bracket holds its own two ramps and the
# window, no more than the first point's. Each trial starts its data edge a
# window after the inputs reach their levels, so a latch that has just
# opened has settled before data to output is measured. Its clock edge comes
# after that data edge and after the point's quiet gap (its own ramps and the
# window), so the data and side inputs settle at their first levels before
# the edge, and the run ends a clock ramp and the point's own window after
# it. The window (half the largest ramp) gives the initialising edge time to
# settle, and a point's own window (half its larger ramp, at least half the
# window) gives the measured edge. The deck reports how both settled, so a
# short window is an error and never a wrong value.
proc ::isotau::measure::constraint_timeline {ctx clock_slews data_slews} {
    variable bracket_pad
    set span [dict get $ctx span]
    set init_ramp [dict get $ctx init_ramp]
    set clock_ramp [expr {[max_of $clock_slews] / $span}]
    set data_ramp [expr {[max_of $data_slews] / $span}]
    set far [expr {($clock_ramp + $data_ramp) * $bracket_pad}]
    set window [expr {max($clock_ramp, $data_ramp) / 2.0}]
    set start $init_ramp
    set return [expr {$start + $init_ramp + $window}]
    set phase [expr {$return + $init_ramp}]
    set fars {}
    set gaps {}
    set windows {}
    foreach clock $clock_slews data $data_slews {
        set own [expr {min($far, ($clock / $span + $data / $span + $window) * $bracket_pad)}]
        lappend gaps $own
        lappend fars [expr {[llength $fars] == 0 ? $far : $own}]
        lappend windows [expr {max($clock / $span, $data / $span, $window) / 2.0}]
    }
    dict create far $far near [expr {-$far}] fars $fars gaps $gaps window $window windows $windows \
        start $start return $return phase $phase base [expr {$phase + $init_ramp}]
}

# Clock crossing and stop time of one trial at OFFSET of point K, as the deck
# places them. A removal trial runs on until the release has ended as well.
proc ::isotau::measure::trial_times {ctx times kind k clock_slew data_slew offset {direction rise}} {
    set span [dict get $ctx span]
    set clock_ramp [expr {$clock_slew / $span}]
    set data_ramp [expr {$data_slew / $span}]
    set lead [expr {[leads_clock $kind] ? $offset : -$offset}]
    set cross [expr {[dict get $times base] + max([dict get $times window] + $lead + $data_ramp,
        [lindex [dict get $times gaps] $k] + $clock_ramp)}]
    set end [expr {$cross + $clock_ramp}]
    if {$kind eq "removal"} {
        set data_end [expr {$cross + $offset + (1.0 - [crossing_fraction $ctx $direction]) * $data_ramp}]
        set end [expr {max($end, $data_end)}]
    }
    list $cross [expr {$end + [lindex [dict get $times windows] $k]}]
}

# Clock levels {idle active} for an active EDGE.
proc ::isotau::measure::clock_levels {ctx edge} {
    if {$edge eq "rise"} {
        return [list 0 [dict get $ctx vdd]]
    }
    list [dict get $ctx vdd] 0
}

proc ::isotau::measure::output_loads {ctx} {
    variable constraint_load
    set lines {}
    foreach pin [outputs $ctx] {
        lappend lines "cload_[node $pin] [node $pin] 0 [::isotau::deck::number $constraint_load]"
    }
    join $lines \n
}

# A one-element vector is a scalar to ngspice and cannot be indexed, so a
# lone value is written twice. The deck takes its length from NPOINT.
proc ::isotau::measure::indexed_vector {name values} {
    if {[llength $values] == 1} {
        lappend values [lindex $values 0]
    }
    ::isotau::deck::vector $name $values
}

# {ends_on_pass ends_on_fail} vectors from a list of {on_pass on_fail}.
proc ::isotau::measure::end_vectors {ends} {
    set on_pass {}
    set on_fail {}
    foreach pair $ends {
        lassign $pair pass fail
        lappend on_pass $pass
        lappend on_fail $fail
    }
    join [list [indexed_vector ends_on_pass $on_pass] [indexed_vector ends_on_fail $on_fail]] \n
}

# DECK
# With FIXED empty the deck searches a table of NCOL columns, points in rows
# of one clock slew. Otherwise FIXED holds the fixed offsets of every point in
# turn, as many a point as ENDS has entries, and ENDS holds {on_pass on_fail}
# for each fixed trial, where 1 ends the point after that trial.
proc ::isotau::measure::constraint_deck {ctx arc direction clock_slews data_slews fixed ends ncol {times ""}} {
    variable seed_doublings
    set number ::isotau::deck::number
    set levels [constraint_levels $ctx $arc $direction]
    if {$times eq ""} {
        set times [constraint_timeline $ctx $clock_slews $data_slews]
    }
    set edge [dict get $levels edge]
    set npoint [llength $clock_slews]
    if {[llength $fixed] > 0 && [llength $fixed] != [llength $ends] * $npoint} {
        error "[llength $fixed] fixed offsets do not fill $npoint points of [llength $ends]"
    }
    if {$npoint % $ncol != 0} {
        error "$npoint points do not fill rows of $ncol"
    }
    set rule [latch_rule $levels]
    set plans [point_plans $ncol $times $levels]
    if {[llength $fixed] == 0} {
        set fixed 0
        set ends {{0 0}}
        set nfixed 0
    } else {
        set nfixed [llength $ends]
    }

    lassign [clock_levels $ctx $edge] idle active
    set history [history_of $ctx $arc]
    switch -- $history {
        dc {
            dict set levels init [dict get $levels phase]
        }
        other {
            dict set levels init [dict get $ctx arcs store [expr {1 - [dict get $levels old]}]]
        }
    }
    set values [dict merge [deck_values $ctx] [edge_values $ctx $levels [dict get $times phase]]]
    dict set values HISTORY_LEVEL [$number [expr {$history eq "dc" ? $idle : $active}]]
    dict set values HISTORY_START [history_start $ctx $levels $history]
    set template [::isotau::deck::load constraint]
    set stop constraint_stop
    if {[dict get $levels kind] eq "removal" || [dict exists $levels keep]} {
        set values [dict merge [dict remove $values CLOCK_NODE CLOCK_DIR V_CLOCK V_OUT] [removal_judgement $ctx $levels]]
        set judgement constraint_removal
        set stop constraint_stop_removal
    } elseif {[dict exists $levels latch]} {
        set values [dict merge [dict remove $values CLOCK_NODE CLOCK_DIR V_CLOCK V_OUT] [latch_judgement $ctx $levels]]
        set judgement constraint_latch
    } else {
        set judgement constraint_ff
    }
    # A kept-level trial runs on until its data edge has ended as well, because
    # an edge after the clock can still let the clock through.
    set template [string map [list @JUDGEMENT@ [::isotau::deck::fragment $judgement] \
        @STOP@ [::isotau::deck::fragment $stop]] $template]
    set template [search_fragments $template]
    dict set values ARC "[arc_label $arc] $direction"
    dict set values LOADS [output_loads $ctx]
    dict set values RELTOL [dict get $ctx reltol]
    dict set values STEP [$number [dict get $ctx step]]
    dict set values VECTORS [join [list \
        [indexed_vector clock_slews $clock_slews] \
        [indexed_vector data_slews $data_slews] \
        [indexed_vector gaps [dict get $times gaps]] \
        [indexed_vector windows [dict get $times windows]] \
        [plan_vectors $plans] \
        [indexed_vector fixed $fixed] \
        [end_vectors $ends]] \n]
    dict set values NPOINT $npoint
    dict set values NFIXED $nfixed
    dict set values MAX_DOUBLINGS $seed_doublings
    dict set values STOP_WIDTH [$number [stop_limit]]
    dict set values SLEW_SPAN [$number [dict get $ctx span]]
    dict set values CLOCK_FRACTION [$number [crossing_fraction $ctx $edge]]
    dict set values CLOCK_IDLE [$number $idle]
    dict set values CLOCK_ACTIVE [$number $active]
    dict set values T_INIT [$number [dict get $times start]]
    dict set values T_RETURN [$number [dict get $times return]]
    dict set values DATA_SIGN [expr {[leads_clock [dict get $levels kind]] ? "-" : "+"}]
    dict set values LEAD_SIGN [expr {[leads_clock [dict get $levels kind]] ? "" : "-1 * "}]
    dict set values T_BASE [$number [dict get $times base]]
    dict set values WINDOW [$number [dict get $times window]]
    dict set values FINAL_LEVEL [$number [final_level $ctx [dict get $levels expected]]]
    if {$rule eq ""} {
        dict set values DEGRADE [$number [degrade_factor]]
    }
    ::isotau::deck::fill $template $values
}

# STIMULUS HISTORY
# A trial starts from a close and reopen of the loop that its edge closes,
# holding the old state (reopen) or the other one (other), or from the DC
# operating point with that loop open (dc). A flip-flop's pulse also writes
# its slave, which must hold the old state when the trial starts, so only a
# latch, or a flip-flop whose asserted clear or preset forces the old state
# again (recovery, removal), takes the other.
proc ::isotau::measure::history_of {ctx arc} {
    if {![dict exists $ctx history]} {
        return reopen
    }
    set history [dict get $ctx history]
    set known [histories_of $ctx $arc]
    if {$history ni $known} {
        error "stimulus history '$history' is none of [join $known {, }] for [arc_label $arc] of [dict get $ctx cell]"
    }
    return $history
}

proc ::isotau::measure::histories_of {ctx arc} {
    variable histories
    if {[dict get $ctx arcs group type] eq "latch" || [lindex [constraint_kind $arc] 0] in {recovery removal}} {
        return $histories
    }
    lsearch -all -inline -not -exact $histories other
}

# Deck lines that start a trial's history. In a DC start a latch is open at
# the operating point and takes its first data level. A flip-flop's slave is
# closed there, so its loop nodes are held at the code of the old state by
# .ic while the operating point is solved; the master stays open and is left
# to the operating point. A .nodeset is only a first guess, and it is lost
# when the operating point needs gmin stepping (edfxtp_1), after which the
# slave may settle in the other state.
proc ::isotau::measure::history_start {ctx levels history} {
    switch -- $history {
        reopen {
            return "* close and reopen before each trial"
        }
        other {
            return "* close on the other state and reopen before each trial"
        }
    }
    set storage [dict get $ctx arcs storage]
    switch -- [dict get $storage kind] {
        latch {
            return "* latch open from the operating point"
        }
        flip_flop {
            if {![dict exists $storage state_codes]} {
                error "[dict get $ctx cell]: the arc file gives no slave code for each stored state, so no DC start can hold the old state"
            }
            set code [dict get $storage state_codes [dict get $levels old]]
            set sets {}
            dict for {node bit} $code {
                lappend sets "v(xdut.$node)=[::isotau::deck::number [expr {$bit ? [dict get $ctx vdd] : 0.0}]]"
            }
            return ".ic [join $sets]"
        }
        default {
            error "[dict get $ctx cell]: no DC start for storage of kind [dict get $storage kind]"
        }
    }
}

# Control lines of a latch trial: the extreme of the output over the span it
# must keep its level, and for setup the data to output delay.
proc ::isotau::measure::latch_judgement {ctx levels} {
    variable keep_pct
    set number ::isotau::deck::number
    set expected [dict get $levels expected]
    set output [node [dict get $levels output]]
    set final [$number [final_level $ctx $expected]]
    set extreme [expr {$expected ? "min" : "max"}]
    set direction [expr {$expected ? "rise" : "fall"}]
    set data_edge [expr {[dict get $levels second] ? "rise" : "fall"}]
    set trigger "trig v([node [dict get $levels pin]]) val=[$number [dict get $ctx v_in_$data_edge]] $data_edge=1 td=data_start"
    if {[dict get $levels latch] eq "setup"} {
        set keep [list \
            "      meas tran reach when v($output)=$final $direction=1 td=data_start" \
            "      meas tran kept $extreme v($output) from=reach to=stop"]
        set push [list \
            "      meas tran delay $trigger targ v($output) val=[$number [dict get $ctx v_out_$direction]] cross=last td=data_start" \
            "      meas tran settle $trigger targ v($output) val=$final cross=last td=data_start" \
            "      if is_reference > 0" \
            "        let reference = delay" \
            "      end" \
            "      if delay > [$number [degrade_factor]] * reference" \
            "        let pass = 0" \
            "      end"]
    } else {
        set keep [list "      meas tran kept $extreme v($output) from=keep_from to=stop"]
        set push [list "      * the output makes no edge, so only its level is judged"]
    }
    dict create KEEP [join $keep \n] PUSH_OUT [join $push \n] \
        RAIL [$number [expr {$expected ? [dict get $ctx vdd] : 0.0}]] \
        KEEP_LIMIT [$number [expr {$keep_pct / 100.0 * [dict get $ctx vdd]}]]
}


# Values of a removal trial's judgement: the output must stay at the forced
# level from the clock edge on.
proc ::isotau::measure::removal_judgement {ctx levels} {
    variable keep_pct
    set number ::isotau::deck::number
    set expected [dict get $levels expected]
    dict create EXTREME [expr {$expected ? "min" : "max"}] \
        RAIL [$number [expr {$expected ? [dict get $ctx vdd] : 0.0}]] \
        KEEP_LIMIT [$number [expr {$keep_pct / 100.0 * [dict get $ctx vdd]}]]
}

# Deck values of one data edge against one clock edge: side inputs stepped to
# their levels at PHASE, the data source, the clock and the output measured.
proc ::isotau::measure::edge_values {ctx levels phase} {
    set number ::isotau::deck::number
    set edge [dict get $levels edge]
    set pin [dict get $levels pin]
    set init_ramp [dict get $ctx init_ramp]

    # SIDE INPUTS
    set sides {}
    set count 0
    dict for {input level} [dict get $levels phase] {
        if {$input eq $pin} {
            continue
        }
        lappend sides [step_pin $ctx $input [dict get $levels init $input] $level \
            [$number $phase] [$number $init_ramp] side$count]
        incr count
    }
    if {$count == 0} {
        lappend sides "* none"
    }

    set output_edge [expr {[dict get $levels expected] ? "rise" : "fall"}]
    set direction [expr {[dict get $levels second] ? "rise" : "fall"}]
    dict create \
        SIDES [join $sides \n] \
        DATA_FRACTION [$number [crossing_fraction $ctx $direction]] \
        CLOCK_SOURCE [source_name [dict get $levels clock]] \
        CLOCK_NODE [node [dict get $levels clock]] \
        CLOCK_DIR $edge \
        V_CLOCK [$number [dict get $ctx v_in_$edge]] \
        T_PHASE [$number $phase] \
        INIT_RAMP [$number $init_ramp] \
        DATA_SOURCE [source_name $pin] \
        DATA_INIT [$number [level $ctx [dict get $levels init $pin]]] \
        DATA_FIRST [$number [level $ctx [dict get $levels first]]] \
        DATA_SECOND [$number [level $ctx [dict get $levels second]]] \
        OUTPUT [node [dict get $levels output]] \
        V_OUT [$number [dict get $ctx v_out_$output_edge]] \
        FINAL_SIGN [expr {[dict get $levels expected] ? 1 : -1}]
}

# RESULTS
# Trials of each point from the RESULT records, as a list over points of
# lists over trials of {offset final delay settle before pass}.
proc ::isotau::measure::point_trials {results npoint folder {names {offset final delay settle before pass}}} {
    set found {}
    foreach record $results {
        set key [dict get $record key]
        if {![regexp {^point ([0-9]+) trial ([0-9]+)$} $key -> point trial]} {
            error "$folder: result key '$key' is not 'point K trial J'"
        }
        scan $point %d point
        scan $trial %d trial
        if {$point >= $npoint} {
            error "$folder: result for point $point of $npoint"
        }
        if {[dict exists $found $point $trial]} {
            error "$folder: two results for point $point trial $trial"
        }
        set entry {}
        foreach name $names {
            set number [value [dict get $record values] $name $folder]
            if {![string is double -strict $number]} {
                error "$folder: point $point trial $trial: $name '$number' is not a number"
            }
            dict set entry $name $number
        }
        dict set found $point $trial $entry
    }
    set points {}
    for {set point 0} {$point < $npoint} {incr point} {
        if {![dict exists $found $point]} {
            error "$folder: no result for point $point"
        }
        set trials {}
        set count [dict size [dict get $found $point]]
        for {set trial 0} {$trial < $count} {incr trial} {
            if {![dict exists $found $point $trial]} {
                error "$folder: point $point has $count trials but no trial $trial"
            }
            lappend trials [dict get $found $point $trial]
        }
        lappend points $trials
    }
    return $points
}

# Judges every trial of a point against its first (the reference), or against
# REFERENCE when given, and returns the verdicts. The deck's own verdict must
# agree, and the output
# must sit at its old level just before the measured edge in every trial.
# LATCH names the latch rule of the trials (latch_rule). Under the hold rule
# the output makes no edge, so it must start at the level it keeps: the
# captured level of a latch hold, the forced level of a removal.
proc ::isotau::measure::verdicts {ctx trials expected where {latch ""} {reference ""}} {
    if {[llength $trials] == 0} {
        error "$where: no trials"
    }
    set old_level [final_level $ctx [expr {!$expected}]]
    set kept_level [final_level $ctx $expected]
    set own [expr {$reference eq ""}]
    if {$own} {
        set reference [dict get [lindex $trials 0] delay]
    }
    set found {}
    set index 0
    foreach trial $trials {
        set before [dict get $trial before]
        if {$latch eq "hold"} {
            if {$expected ? $before <= $kept_level : $before >= $kept_level} {
                error "$where trial $index: the output is at $before V before the data edge, not at the level it keeps"
            }
        } elseif {$expected ? $before >= $old_level : $before <= $old_level} {
            error "$where trial $index: the output is at $before V before the edge, not at its old level"
        }
        if {$latch eq ""} {
            set verdict [passes $ctx $expected [dict get $trial final] [dict get $trial delay] $reference]
        } else {
            set verdict [latch_passes $ctx $latch $expected [dict get $trial final] \
                [dict get $trial departure] [dict get $trial delay] $reference]
        }
        set deck [expr {[dict get $trial pass] > 0 ? 1 : 0}]
        if {$verdict != $deck} {
            error "$where trial $index: the deck judged $deck and the replay judges $verdict"
        }
        lappend found $verdict
        incr index
    }
    if {$own && ![lindex $found 0]} {
        set text "ends at [dict get [lindex $trials 0] final] V, not at the new level"
        if {$latch ne "" && [dict get [lindex $trials 0] departure] >= 0} {
            set text "leaves the level it keeps by [dict get [lindex $trials 0] departure] V"
        }
        error "$where: the reference run $text"
    }
    return $found
}

# A trial pushed out to the limit settles about as much later as its delay
# grew, and must still reach its rail within ROOM after the clock edge.
proc ::isotau::measure::check_settle {trial room where} {
    set delay [dict get $trial delay]
    set late [expr {[dict get $trial settle] + ([degrade_factor] - 1.0) * $delay}]
    if {$late > $room} {
        error "$where: the output settles [format %.4g $late] s after the clock edge at the push-out limit,\
            past the end of the run at [format %.4g $room] s"
    }
}

proc ::isotau::measure::point_label {folder index clock_slew data_slew} {
    format "%s point %d (clock slew %.6g ns, data slew %.6g ns)" $folder $index $clock_slew $data_slew
}

proc ::isotau::measure::constraint_runs {ctx arc direction clock_slews data_slews fixed ends ncol folder {times ""}} {
    set text [constraint_deck $ctx $arc $direction $clock_slews $data_slews $fixed $ends $ncol $times]
    set keys {}
    for {set k 0} {$k < [llength $clock_slews]} {incr k} {
        lappend keys "point $k trial 0"
    }
    set results [::isotau::ngspice::run $folder $text -expect $keys]
    set names {offset final delay settle before pass}
    if {[latch_rule [constraint_levels $ctx $arc $direction]] ne ""} {
        lappend names departure
    }
    point_trials $results [llength $clock_slews] $folder $names
}

# Search plans of the points of a deck: the seeded table, or screened points
# each on its own.
proc ::isotau::measure::point_plans {ncol times levels} {
    if {[dict exists $times alone]} {
        return [screen_plans [dict get $times fars]]
    }
    table_plans $ncol [dict get $times fars] [reference_each $levels]
}

# Latch rule that judges a trial: setup or hold for a latch, empty for the
# flip-flop's clock to output rule. A removal trial's output makes no edge
# either, so it takes the latch hold rule.
proc ::isotau::measure::latch_rule {levels} {
    if {[dict exists $levels latch]} {
        return [dict get $levels latch]
    }
    if {[dict get $levels kind] eq "removal" || [dict exists $levels keep]} {
        return hold
    }
    return ""
}

# Whether every point runs its own reference. A latch setup's reference (D to
# Q) depends on the data slew, and so does a recovery reference. At the
# middle clock slew of dfrtp_4 at tt its clock to Q is 1.0 ps shorter after
# a release slew of 0.5 ns than after 0.01 ns, and a row reference taken at
# 0.01 ns left the middle value 0.16% past the push-out limit in its check.
proc ::isotau::measure::reference_each {levels} {
    expr {[latch_rule $levels] eq "setup" || [dict get $levels kind] eq "recovery"}
}

# Time the output has after the data edge at OFFSET (latch setup, where
# settling is measured from the data edge) or after the clock edge.
proc ::isotau::measure::settle_room {latch offset clock_ramp window} {
    if {$latch eq "setup"} {
        return [expr {$offset + $clock_ramp + $window}]
    }
    expr {$clock_ramp + $window}
}

# Slews of every point of a grid in seconds, in rows of one clock slew, and
# the timeline of the whole grid, with the history pulse ramp of its fastest
# clock: {ctx clock_slews data_slews times}.
proc ::isotau::measure::grid_run {ctx index_1 index_2} {
    set time [dict get $ctx time]
    dict set ctx init_ramp [expr {[tcl::mathfunc::min {*}$index_1] * $time / [dict get $ctx span]}]
    set clock_slews {}
    set data_slews {}
    foreach clock $index_1 {
        foreach data $index_2 {
            lappend clock_slews [expr {$clock * $time}]
            lappend data_slews [expr {$data * $time}]
        }
    }
    list $ctx $clock_slews $data_slews [constraint_timeline $ctx $clock_slews $data_slews]
}

# TABLE OF ONE ARC AND DATA DIRECTION
# index_1 is the clock slew, index_2 the data slew, both in library units.
# One deck searches every point, in rows of one clock slew. Values and
# references come back in library units, a row for each clock slew, with the
# transients of each point.
proc ::isotau::measure::constraint_table {ctx arc direction index_1 index_2 folder {only ""}} {
    set time [dict get $ctx time]
    set span [dict get $ctx span]
    lassign [grid_run $ctx $index_1 $index_2] ctx clock_slews data_slews times
    set levels [constraint_levels $ctx $arc $direction]
    set latch [latch_rule $levels]
    set expected [dict get $levels expected]
    set ncol [llength $index_2]

    # SCREENED POINTS
    # A point {i j}, or a list of them, runs with the timeline of the whole
    # grid, each point alone on the full bracket, as a screen does. The
    # values come back as one column in the order given.
    if {$only ne ""} {
        set positions [expr {[llength [lindex $only 0]] == 2 ? $only : [list $only]}]
        set picked {}
        foreach position $positions {
            lassign $position i j
            if {[llength $position] != 2 || ![string is integer -strict $i] || ![string is integer -strict $j]
                    || $i < 0 || $j < 0 || $i >= [llength $index_1] || $j >= $ncol} {
                error "point $position is not on the $index_1 by $index_2 grid"
            }
            lappend picked [expr {$i * $ncol + $j}]
        }
        foreach key {gaps windows} {
            dict set times $key [lmap k $picked {lindex [dict get $times $key] $k}]
        }
        dict set times fars [lmap k $picked {dict get $times far}]
        dict set times alone 1
        set clock_slews [lmap k $picked {lindex $clock_slews $k}]
        set data_slews [lmap k $picked {lindex $data_slews $k}]
        set index_1 [lmap position $positions {lindex $index_1 [lindex $position 0]}]
        set index_2 [lmap position $positions {lindex $index_2 [lindex $position 1]}]
        set ncol 1
    }
    set points [constraint_runs $ctx $arc $direction $clock_slews $data_slews {} {} $ncol $folder $times]

    # REPLAY, POINT BY POINT
    set plans [point_plans $ncol $times $levels]
    set found {}
    set searches {}
    set reference ""
    foreach plan $plans trials $points clock $clock_slews data $data_slews {
        set k [llength $found]
        set where [point_label $folder $k [expr {$clock / $time}] [expr {$data / $time}]]
        if {[dict get $plan reference]} {
            set passed [verdicts $ctx $trials $expected $where $latch]
            set reference [dict get [lindex $trials 0] delay]
        } else {
            set passed [verdicts $ctx $trials $expected $where $latch $reference]
        }
        set search [search_replay $plan $found $trials $passed $where]
        if {[dict get $plan reference]} {
            set reference_trial [lindex $trials 0]
        }
        if {$latch ne "hold"} {
            check_settle $reference_trial [settle_room $latch [dict get $search value] \
                [expr {$clock / $span}] [lindex [dict get $times windows] $k]] $where
        }
        if {[dict get $search fallback]} {
            puts "$where: the predicted bracket did not straddle after [dict get $search doublings] doublings, so the full bracket was bisected"
        }
        dict set search reference $reference
        lappend found [dict get $search value]
        lappend searches $search
    }

    # BACK TO LIBRARY UNITS, ROW PER CLOCK SLEW
    set rows {}
    set references {}
    set counts {}
    set fallbacks {}
    set row {}
    set reference_row {}
    set k 0
    foreach search $searches {
        lappend row [expr {[dict get $search value] / $time}]
        lappend reference_row [expr {[dict get $search reference] / $time}]
        lappend counts [dict get $search transients]
        if {[dict get $search fallback]} {
            lappend fallbacks $k
        }
        incr k
        if {[llength $row] == $ncol} {
            lappend rows $row
            lappend references $reference_row
            set row {}
            set reference_row {}
        }
    }
    dict create index_1 $index_1 index_2 $index_2 values $rows reference $references \
        bracket [list [expr {[dict get $times near] / $time}] [expr {[dict get $times far] / $time}]] \
        transients [tcl::mathop::+ {*}$counts] point_transients $counts fallbacks $fallbacks
}

# CHECK OF A WRITTEN VALUE
# At one point, the written value plus the stop width must pass, and the
# value moved inside by inside_pct (toward less margin) must fail, by the
# wrong final state or by excess push-out. WRITTEN and the returned times
# are in library units.
# With GRID ({index_1 index_2} of the written table) the trials take the
# history pulse, bracket and windows of the table's own runs.
proc ::isotau::measure::constraint_check {ctx arc direction clock_slew data_slew written folder {grid ""}} {
    variable stop_width
    variable inside_pct
    if {![string is double -strict $written]} {
        error "written constraint '$written' is not a number"
    }
    set time [dict get $ctx time]
    set span [dict get $ctx span]
    set clock_slews [list [expr {$clock_slew * $time}]]
    set data_slews [list [expr {$data_slew * $time}]]
    if {$grid eq ""} {
        dict set ctx init_ramp [expr {$clock_slew * $time / $span}]
        set times [constraint_timeline $ctx $clock_slews $data_slews]
    } else {
        lassign $grid index_1 index_2
        set i [lsearch -exact -real $index_1 $clock_slew]
        set j [lsearch -exact -real $index_2 $data_slew]
        if {$i < 0 || $j < 0} {
            error "point ($clock_slew, $data_slew) is not on the $index_1 by $index_2 grid"
        }
        lassign [grid_run $ctx $index_1 $index_2] ctx - - times
        set k [expr {$i * [llength $index_2] + $j}]
        foreach key {gaps windows} {
            dict set times $key [list [lindex [dict get $times $key] $k]]
        }
        dict set times fars [list [dict get $times far]]
    }
    set levels [constraint_levels $ctx $arc $direction]
    set far [dict get $times far]
    set near [dict get $times near]

    set value [expr {$written * $time}]
    set outer [expr {$value + $stop_width}]
    set inner [expr {$value - $inside_pct / 100.0 * abs($value)}]
    if {$outer >= $far || $inner <= $near} {
        error "written constraint $written lies outside the bracket [expr {$near / $time}] to [expr {$far / $time}]"
    }
    set trials [lindex [constraint_runs $ctx $arc $direction $clock_slews $data_slews \
        [list $far $outer $inner] {{0 1} {0 0} {0 0}} 1 $folder $times] 0]
    set where [point_label $folder 0 $clock_slew $data_slew]
    set latch [latch_rule $levels]
    set room [settle_room $latch $value [expr {[lindex $clock_slews 0] / $span}] [lindex [dict get $times windows] 0]]
    check_verdict $ctx $trials [dict get $levels expected] $room $where $latch
}

# Verdict of the three trials of a check (reference, written value plus the
# stop width, inside value), with delays in library units.
proc ::isotau::measure::check_verdict {ctx trials expected room where {latch ""}} {
    variable stop_width
    variable inside_pct
    variable degrade_pct
    set time [dict get $ctx time]
    set passed [verdicts $ctx $trials $expected $where $latch]
    if {[llength $trials] != 3} {
        error "$where: [llength $trials] trials where 3 were due"
    }
    set reference [dict get [lindex $trials 0] delay]
    if {$latch ne "hold"} {
        check_settle [lindex $trials 0] $room $where
    }

    set result [dict create reference [expr {$latch eq "hold" ? "" : $reference / $time}]]
    set level [final_level $ctx $expected]
    foreach name {written inside} trial [lrange $trials 1 2] verdict [lrange $passed 1 2] {
        set final [dict get $trial final]
        set entry [dict create offset [expr {[dict get $trial offset] / $time}] \
            final $final delay {} pushout {} departure {} passes $verdict]
        if {$latch ne "" && [dict get $trial departure] >= 0} {
            dict set entry departure [dict get $trial departure]
        }
        if {$latch ne "hold" && ($expected ? $final > $level : $final < $level)} {
            dict set entry delay [expr {[dict get $trial delay] / $time}]
            dict set entry pushout [expr {100.0 * ([dict get $trial delay] / $reference - 1.0)}]
        }
        dict set result $name $entry
    }
    set reasons {}
    if {![lindex $passed 1]} {
        lappend reasons [format "at the written value plus %.3g ps the output %s" [expr {$stop_width * 1e12}] \
            [failure_text [dict get $result written] $degrade_pct]]
    }
    if {[lindex $passed 2]} {
        if {$latch eq "hold"} {
            lappend reasons [format "%.3g%% inside the written value the output still keeps its level" $inside_pct]
        } else {
            lappend reasons [format "%.3g%% inside the written value the output still switches within %.3g%%" \
                $inside_pct $degrade_pct]
        }
    }
    dict set result verdict [expr {[llength $reasons] == 0 ? "pass" : "fail"}]
    dict set result reasons $reasons
    return $result
}

proc ::isotau::measure::failure_text {entry limit} {
    variable keep_pct
    if {[dict exists $entry departure] && [dict get $entry departure] ne ""
            && ([dict get $entry pushout] eq "" || [dict get $entry pushout] <= $limit)} {
        return [format "leaves the level it keeps by %.4g V, past %.3g%% of the supply" [dict get $entry departure] $keep_pct]
    }
    if {[dict get $entry delay] eq ""} {
        return "ends at [format %.4g [dict get $entry final]] V, not at its new level"
    }
    format "pushes out by %.4g%%, past %.3g%%" [dict get $entry pushout] $limit
}
