# Side states. Where an arc has several sensitising states of its other
# inputs, every state runs at two opposite corners of the grid, the largest
# (constraint) or slowest (delay) state runs on the whole grid, and its lead
# is confirmed at a third point. A state that beats it there runs in full as
# well, and the written table takes the larger value at each point.

namespace eval ::isotau::measure {
    variable table_runner ::isotau::measure::constraint_table  ;# runs one constraint table, or screened points
    variable side_transients 0
    variable screen_transients 0
}

# SIDES is a list of side states. RUN_POINT is a command prefix called with a
# state, a point name (low, high or third) and the point {i j}; it returns the
# value there. RUN_FULL is called with a state and returns the table dict
# (values as rows). LOW, HIGH and THIRD are the grid positions {i j}. Returns
# {table report}, the report a dict of what ran and why.
proc ::isotau::measure::side_table {sides run_point run_full low high third} {
    if {[llength $sides] < 2} {
        error "side_table wants at least two side states, got [llength $sides]"
    }

    # SCREEN AT TWO CORNERS
    set screen {}
    foreach side $sides {
        set values {}
        foreach name {low high} position [list $low $high] {
            set value [{*}$run_point $side $name $position]
            if {![string is double -strict $value]} {
                error "side state [list $side] at the $name corner gave '$value', not a number"
            }
            lappend values $value
        }
        dict set screen $side $values
    }

    # LARGEST STATE
    # The state with the larger value at both corners leads. When the corners
    # disagree, the larger sum leads and the other runs in full too.
    set order [lsort -real -decreasing -index 1 [lmap side $sides {
        list $side [tcl::mathop::+ {*}[dict get $screen $side]]
    }]]
    set chosen [lindex $order 0 0]
    set full [list $chosen]
    set leads {}
    foreach entry [lrange $order 1 end] {
        set side [lindex $entry 0]
        set lead [tcl::mathfunc::min {*}[lmap a [dict get $screen $chosen] b [dict get $screen $side] {expr {$a - $b}}]]
        dict set leads $side $lead
        if {$lead < 0} {
            lappend full $side
        }
    }

    # FULL TABLES AND THE THIRD POINT
    set tables {}
    foreach side $full {
        dict set tables $side [{*}$run_full $side]
    }
    lassign $third i j
    set confirm {}
    set table [dict get $tables $chosen]
    set written [lindex [dict get $table values] $i $j]
    foreach side $sides {
        if {$side in $full} {
            continue
        }
        set value [{*}$run_point $side third $third]
        if {![string is double -strict $value]} {
            error "side state [list $side] at the third point gave '$value', not a number"
        }
        dict set confirm $side $value
        if {$value > $written} {
            lappend full $side
            dict set tables $side [{*}$run_full $side]
        }
    }

    # LARGER VALUE AT EACH POINT
    set values [dict get $table values]
    foreach side [lrange $full 1 end] {
        set other [dict get $tables $side values]
        if {[llength $other] != [llength $values] || [llength [lindex $other 0]] != [llength [lindex $values 0]]} {
            error "full tables of side states [list $chosen] and [list $side] differ in size"
        }
        set values [lmap row $values row_other $other {
            lmap a $row b $row_other {expr {max($a, $b)}}
        }]
    }
    dict set table values $values
    set own {}
    foreach side $full {
        dict set own $side [dict get $tables $side values]
    }
    list $table [dict create screen $screen chosen $chosen leads $leads confirm $confirm full $full tables $own]
}

# Side states of a written constraint table at point I J: {side binding ...}
# for every state run in full, binding 1 where the state's own table gives the
# written value there. A single-state arc gives its one state, binding.
proc ::isotau::measure::written_states {result arc i j written} {
    if {![dict exists $result sides]} {
        if {[llength [dict get $arc sides]] != 1} {
            error "arc [arc_label $arc] has [llength [dict get $arc sides]] side states, but its result has no side report"
        }
        return [list [lindex [dict get $arc sides] 0] 1]
    }
    set report [dict get $result sides]
    if {![dict exists $report tables]} {
        error "the side report of [arc_label $arc] holds no table of its states; characterise it again"
    }
    set states {}
    set bound 0
    foreach side [dict get $report full] {
        if {![dict exists $report tables $side]} {
            error "the side report of [arc_label $arc] has no table of state [list $side]"
        }
        set value [lindex [dict get $report tables $side] $i $j]
        if {![string is double -strict $value]} {
            error "the table of state [list $side] has no value at point $i $j"
        }
        set binding [expr {abs($value - $written) <= 1e-9 * max(1.0, abs($written))}]
        if {$value > $written + 1e-9 * max(1.0, abs($written))} {
            error "state [list $side] gives $value at point $i $j, above the written $written"
        }
        dict set states $side $binding
        incr bound $binding
    }
    if {$bound == 0} {
        error "no side state of [arc_label $arc] gives the written $written at point $i $j"
    }
    return $states
}

# STIMULUS HISTORIES
# The close-and-reopen table REOPEN has run in full. Each history of OTHERS
# runs at the screened POSITIONS ({i j} each) through RUN_POINTS, called with
# the history and the list, which returns a value for each point. A history
# whose value is the largest of all at any screened point, and larger than
# the close and reopen there, runs on the whole grid through RUN_FULL, called
# with the history, and the largest value is written at each point. Returns
# {table report}.
proc ::isotau::measure::history_table {reopen others run_points run_full positions} {
    set values [dict get $reopen values]
    set screen_reopen {}
    foreach position $positions {
        lassign $position i j
        set value [lindex $values $i $j]
        if {![string is double -strict $value]} {
            error "the close-and-reopen table has no value at point $position"
        }
        lappend screen_reopen $value
    }
    set report [dict create positions $positions reopen $screen_reopen screens {} leads {} full {reopen} transients 0]

    # SCREEN
    set largest $screen_reopen
    foreach history $others {
        set screen [{*}$run_points $history $positions]
        if {[llength $screen] != [llength $positions]} {
            error "the $history screen gave [llength $screen] values for [llength $positions] points"
        }
        foreach position $positions value $screen {
            if {![string is double -strict $value]} {
                error "the $history screen at point $position gave '$value', not a number"
            }
        }
        dict set report screens $history $screen
        dict set report leads $history [lmap a $screen_reopen b $screen {expr {$a - $b}}]
        set largest [lmap a $largest b $screen {expr {max($a, $b)}}]
    }

    # FULL TABLES
    # A lead at any screened point, whatever the others say, runs the
    # history on the whole grid.
    set table $reopen
    foreach history $others {
        set leads 0
        foreach value [dict get $report screens $history] top $largest own $screen_reopen {
            if {$value >= $top && $value > $own} {
                set leads 1
            }
        }
        if {!$leads} {
            continue
        }
        set full [{*}$run_full $history]
        set other [dict get $full values]
        set written [dict get $table values]
        if {[llength $other] != [llength $written] || [llength [lindex $other 0]] != [llength [lindex $written 0]]} {
            error "the $history table is [llength $other] by [llength [lindex $other 0]],\
                the close-and-reopen table [llength $written] by [llength [lindex $written 0]]"
        }
        dict set table values [lmap row $written row_other $other {
            lmap a $row b $row_other {expr {max($a, $b)}}
        }]
        dict lappend report full $history
        dict set report tables $history $other
        if {[dict exists $full transients]} {
            dict incr report transients [dict get $full transients]
        }
    }
    list $table $report
}

# RUNS OF A CONSTRAINT ARC
# Side states first, each side's full table under every history. Each state's
# corners and third point run as one-point tables in folders of their own,
# with the full bracket.
proc ::isotau::measure::side_folder {folder side name} {
    file join $folder side_[join [lmap {pin level} $side {string cat $pin $level}] _]_$name
}

proc ::isotau::measure::constraint_side_point {ctx arc direction index_1 index_2 folder side name position} {
    variable table_runner
    variable side_transients
    dict set arc side $side
    set table [{*}$table_runner $ctx $arc $direction $index_1 $index_2 [side_folder $folder $side $name] $position]
    incr side_transients [dict get $table transients]
    lindex [dict get $table values] 0 0
}

proc ::isotau::measure::constraint_side_full {ctx arc direction index_1 index_2 folder side} {
    variable side_transients
    dict set arc side $side
    set saved $side_transients
    set table [constraint_histories $ctx $arc $direction $index_1 $index_2 [side_folder $folder $side full]]
    set side_transients [expr {$saved + [dict get $table transients]}]
    return $table
}

proc ::isotau::measure::constraint_sides {ctx arc direction index_1 index_2 folder} {
    variable side_transients
    set side_transients 0
    set last [list [expr {[llength $index_1] - 1}] [expr {[llength $index_2] - 1}]]
    set third [list [expr {[llength $index_1] / 2}] [expr {[llength $index_2] / 2}]]
    lassign [side_table [dict get $arc sides] \
        [list ::isotau::measure::constraint_side_point $ctx $arc $direction $index_1 $index_2 $folder] \
        [list ::isotau::measure::constraint_side_full $ctx $arc $direction $index_1 $index_2 $folder] \
        {0 0} $last $third] table report
    puts "[arc_label $arc] $direction: side state [list [dict get $report chosen]] written,\
        leads [dict get $report leads], third point [dict get $report confirm], run in full [dict get $report full]"
    dict set table sides $report
    dict set table transients $side_transients
    return $table
}

# The close-and-reopen table runs in full in FOLDER. Every other history of
# the arc runs at the two opposite corners and the centre in one deck, and on
# the whole grid where it is the largest at any of them.
proc ::isotau::measure::constraint_histories {ctx arc direction index_1 index_2 folder} {
    variable table_runner
    variable screen_transients
    set table [{*}$table_runner $ctx $arc $direction $index_1 $index_2 $folder]
    set transients [dict get $table transients]
    set others [lrange [histories_of $ctx $arc] 1 end]
    if {[llength $others] == 0} {
        return $table
    }
    set last [list [expr {[llength $index_1] - 1}] [expr {[llength $index_2] - 1}]]
    set centre [list [expr {[llength $index_1] / 2}] [expr {[llength $index_2] / 2}]]
    set screen_transients 0
    lassign [history_table $table $others \
        [list ::isotau::measure::history_screen $ctx $arc $direction $index_1 $index_2 $folder] \
        [list ::isotau::measure::history_full $ctx $arc $direction $index_1 $index_2 $folder] \
        [list {0 0} $last $centre]] table report
    set screens {}
    dict for {history values} [dict get $report screens] {
        lappend screens "$history [join $values { }]"
    }
    puts "[arc_label $arc] $direction: histories at [join [dict get $report positions] {, }]:\
        reopen [dict get $report reopen], [join $screens {, }], run in full [dict get $report full]"
    dict set table histories $report
    dict set table transients [expr {$transients + [dict get $report transients] + $screen_transients}]
    return $table
}

proc ::isotau::measure::history_screen {ctx arc direction index_1 index_2 folder history positions} {
    variable table_runner
    variable screen_transients
    dict set ctx history $history
    set screen [{*}$table_runner $ctx $arc $direction $index_1 $index_2 \
        [file join $folder history_${history}_screen] $positions]
    incr screen_transients [dict get $screen transients]
    if {[llength [dict get $screen values]] != [llength $positions]} {
        error "the $history screen holds [llength [dict get $screen values]] points, not [llength $positions]"
    }
    lmap row [dict get $screen values] {lindex $row 0}
}

proc ::isotau::measure::history_full {ctx arc direction index_1 index_2 folder history} {
    variable table_runner
    dict set ctx history $history
    {*}$table_runner $ctx $arc $direction $index_1 $index_2 [file join $folder history_${history}_full]
}
