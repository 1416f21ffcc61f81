# Seeded search of constraint and pulse-width tables. The deck runs the
# search (templates/search_*.inc) and the replay here runs it again from the
# printed trials, so both must follow the same plan.

namespace eval ::isotau::measure {
    variable seed_half_edge 16e-12    ;# half width of a bracket predicted from one neighbour, s
    variable seed_half_inside 1e-12   ;# half width of a bracket predicted from three neighbours, s
    variable seed_doublings 6         ;# doublings before a point falls back to its full bracket
}

# PLANS
# A plan gives a point its bracket ends, whether its reference runs first,
# whether its near end is tried before the search (and may be the answer),
# and the neighbours that predict it: found(left) + found(up) - found(corner),
# or found(left) alone when corner is -1. The first point bisects its full
# bracket.
proc ::isotau::measure::plan {far near args} {
    dict merge [dict create far $far near $near reference 1 full 0 near_first 0 near_ok 0 \
        left -1 up -1 corner -1 half 0] [dict create {*}$args]
}

# Plans of a table in rows of NCOL points. A point is predicted from its left
# neighbour (in the first column, the one above) with seed_half_edge, and
# inside the table from the plane through its left, upper and upper left
# neighbours with seed_half_inside. The reference runs at the first point of
# each row, or at every point with REF_EACH.
proc ::isotau::measure::table_plans {ncol fars ref_each} {
    variable seed_half_edge
    variable seed_half_inside
    set plans {}
    set k 0
    foreach far $fars {
        set column [expr {$k % $ncol}]
        set row [expr {$k / $ncol}]
        set plan [plan $far [expr {-$far}] reference [expr {$column == 0 || $ref_each}]]
        if {$k == 0} {
            dict set plan full 1
            dict set plan near_first 1
        } elseif {$column > 0 && $row > 0} {
            set plan [dict merge $plan [dict create left [expr {$k - 1}] up [expr {$k - $ncol}] \
                corner [expr {$k - $ncol - 1}] half $seed_half_inside]]
        } elseif {$column > 0} {
            set plan [dict merge $plan [dict create left [expr {$k - 1}] half $seed_half_edge]]
        } else {
            set plan [dict merge $plan [dict create left [expr {$k - $ncol}] half $seed_half_edge]]
        }
        lappend plans $plan
        incr k
    }
    return $plans
}

# Plans of screened points, each alone on its full bracket with its own
# reference, as a one-point table would run it.
proc ::isotau::measure::screen_plans {fars} {
    lmap far $fars {
        plan $far [expr {-$far}] full 1 near_first 1
    }
}

# Plans of a pulse table, STRIDE points a slew: a clock pulse has two
# (storing 1, storing 0), an asynchronous pin's pulse one. Every point runs
# its reference and then its narrowest pulse, which is the answer when it
# passes. A later point is predicted from the same stored value at the slew
# before, and the second point of the first slew from the first.
proc ::isotau::measure::pulse_plans {fars nears {stride 2}} {
    variable seed_half_edge
    set plans {}
    set k 0
    foreach far $fars near $nears {
        set plan [plan $far $near near_first 1 near_ok 1]
        if {$k == 0} {
            dict set plan full 1
        } else {
            set plan [dict merge $plan [dict create left [expr {max(0, $k - $stride)}] half $seed_half_edge]]
        }
        lappend plans $plan
        incr k
    }
    return $plans
}

# Predicted value of a plan from the values FOUND before it
proc ::isotau::measure::predicted {plan found} {
    set left [dict get $plan left]
    set corner [dict get $plan corner]
    foreach key {left up corner} {
        set index [dict get $plan $key]
        if {$index >= [llength $found]} {
            error "point predicted from point $index, which has no value yet"
        }
    }
    if {$left < 0} {
        error "plan names no neighbour to predict from"
    }
    if {$corner < 0} {
        return [lindex $found $left]
    }
    expr {[lindex $found $left] + [lindex $found [dict get $plan up]] - [lindex $found $corner]}
}

# Deck vectors of a list of plans
proc ::isotau::measure::plan_vectors {plans} {
    set lines {}
    foreach {name key} {far_ends far near_ends near refs reference fulls full near_firsts near_first
            near_oks near_ok lefts left ups up corners corner halves half} {
        set values {}
        foreach plan $plans {
            lappend values [dict get $plan $key]
        }
        lappend lines [indexed_vector $name $values]
    }
    join $lines \n
}

# Fills the search fragments into a deck template
proc ::isotau::measure::search_fragments {template} {
    set map {}
    foreach {mark name} {@SEARCH_PLAN@ search_plan @SEARCH_OFFSET@ search_offset @SEARCH_NEXT@ search_next} {
        lappend map $mark [::isotau::deck::fragment $name]
    }
    string map $map $template
}

# A bracket of exactly 2^n stop widths, made from a predicted value and a
# half width, can miss n halvings by a rounding error, so the stop test
# allows one part in 1e9.
proc ::isotau::measure::stop_limit {} {
    variable stop_width
    expr {$stop_width * (1.0 + 1e-9)}
}

# SEARCH OF ONE POINT
# JUDGE is a command prefix that takes an offset and whether it is the
# reference trial and returns 1 for a pass. FOUND holds the values of the
# points before. Returns a dict: value (least passing offset), low (greatest
# failing offset, empty when the near end passed), offsets, transients,
# doublings, fallback (1 when the predicted bracket never straddled and the
# full bracket was bisected) and near_passed.
proc ::isotau::measure::search_point {plan found judge} {
    variable seed_doublings
    set far [dict get $plan far]
    set near [dict get $plan near]
    set low $near
    set high $far
    set width 0
    set doublings 0
    set fallback 0
    set near_tested 0
    set low_known 0
    set after_near halve
    set offsets {}
    set tested {}
    if {![dict get $plan full]} {
        set after_near high
        set predicted [predicted $plan $found]
        set half [dict get $plan half]
        set high [expr {min($predicted + $half, $far)}]
        set low [expr {max($predicted - $half, $near)}]
        set width [expr {$high - $low}]
    }
    if {[dict get $plan reference]} {
        set stage reference
    } elseif {[dict get $plan near_first]} {
        set stage near
    } else {
        set stage $after_near
    }

    while {$stage ne "done"} {
        switch -- $stage {
            reference { set x $far }
            near { set x $near }
            high { set x $high }
            low { set x $low }
            halve { set x [expr {($low + $high) / 2.0}] }
        }
        set pass [{*}$judge $x [expr {$stage eq "reference"}]]
        lappend offsets $x
        dict set tested $x $pass

        switch -- $stage {
            reference {
                if {!$pass} {
                    error "the reference run at $far s fails"
                }
                set stage [expr {[dict get $plan near_first] ? "near" : $after_near}]
            }
            near {
                set near_tested 1
                if {$pass && [dict get $plan near_ok]} {
                    return [dict create value $near low {} offsets $offsets transients [llength $offsets] \
                        doublings $doublings fallback $fallback near_passed 1]
                }
                if {$pass} {
                    error "the near end of the bracket ($near s) passes as well, so the bracket holds no boundary"
                }
                if {$low <= $near} {
                    set low_known 1
                }
                if {$after_near eq "halve"} {
                    set low $near
                    set high $far
                }
                set stage $after_near
            }
            high {
                if {$pass} {
                    set stage [expr {$doublings > 0 || $low_known ? "halve" : "low"}]
                } else {
                    set low $high
                    set width [expr {2.0 * $width}]
                    set high [expr {min($low + $width, $far)}]
                    incr doublings
                }
            }
            low {
                if {$pass} {
                    set high $low
                    set width [expr {2.0 * $width}]
                    set low [expr {max($high - $width, $near)}]
                    incr doublings
                } else {
                    set stage halve
                }
            }
            halve {
                if {$pass} {
                    set high $x
                } else {
                    set low $x
                }
            }
        }
        if {$stage in {high low} && $doublings > $seed_doublings} {
            set fallback 1
            set low $near
            set high $far
            set after_near halve
            set stage [expr {$near_tested ? "halve" : "near"}]
        }
        if {$stage eq "halve" && $high - $low <= [stop_limit]} {
            set stage done
        }
    }
    if {![dict exists $tested $high] || ![dict get $tested $high]} {
        error "the search ended at $high s, which no trial judged a pass"
    }
    dict create value $high low $low offsets $offsets transients [llength $offsets] \
        doublings $doublings fallback $fallback near_passed 0
}

# REPLAY
# Runs the search of one point again from its printed trials and their
# verdicts, and checks that the deck ran exactly the offsets of the plan.
proc ::isotau::measure::search_replay {plan found trials passed where {key offset}} {
    variable replay_state
    set replay_state [dict create trials $trials passed $passed next 0 key $key]
    set tolerance [expr {1e-9 * abs([dict get $plan far])}]
    try {
        set result [search_point $plan $found [list ::isotau::measure::ReplayJudge $tolerance]]
    } on error {message} {
        error "$where: $message"
    }
    set used [llength [dict get $result offsets]]
    if {$used != [llength $trials]} {
        error "$where: the deck ran [llength $trials] trials where the search takes $used"
    }
    return $result
}

proc ::isotau::measure::ReplayJudge {tolerance offset reference} {
    variable replay_state
    set next [dict get $replay_state next]
    set trials [dict get $replay_state trials]
    if {$next >= [llength $trials]} {
        error "the run stopped after $next trials, before the search ended"
    }
    set recorded [dict get [lindex $trials $next] [dict get $replay_state key]]
    if {abs($recorded - $offset) > $tolerance} {
        error "trial $next ran at $recorded s where the search gives $offset s"
    }
    dict set replay_state next [expr {$next + 1}]
    lindex [dict get $replay_state passed] $next
}
