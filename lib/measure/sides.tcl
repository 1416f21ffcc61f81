# Side states. Where an arc has several sensitising states of its other
# inputs, every state runs at two opposite corners of the grid, the largest
# (constraint) or slowest (delay) state runs on the whole grid, and its lead
# is confirmed at a third point. A state that beats it there runs in full as
# well, and the written table takes the larger value at each point.

namespace eval ::isotau::measure {}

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
    list $table [dict create screen $screen chosen $chosen leads $leads confirm $confirm full $full]
}

# STIMULUS HISTORIES
# The close-and-reopen table REOPEN has run in full. The DC start runs at the
# screened POSITIONS ({i j} each) through RUN_POINTS, which takes the list and
# returns a value for each, and where it leads there anywhere, RUN_FULL runs
# it on the whole grid and the larger value is written at each point. Returns
# {table report}.
proc ::isotau::measure::history_table {reopen run_points run_full positions} {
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

    # SCREEN
    set screen_dc [{*}$run_points $positions]
    if {[llength $screen_dc] != [llength $positions]} {
        error "the DC-start screen gave [llength $screen_dc] values for [llength $positions] points"
    }
    set leads {}
    foreach position $positions a $screen_reopen b $screen_dc {
        if {![string is double -strict $b]} {
            error "the DC-start screen at point $position gave '$b', not a number"
        }
        lappend leads [expr {$a - $b}]
    }

    # FULL TABLES
    # A lead of the DC start at any screened point, whatever the others say,
    # runs it on the whole grid.
    set full {reopen}
    set table $reopen
    if {[tcl::mathfunc::min {*}$leads] < 0} {
        lappend full dc
        set dc [{*}$run_full]
        set other [dict get $dc values]
        if {[llength $other] != [llength $values] || [llength [lindex $other 0]] != [llength [lindex $values 0]]} {
            error "the DC-start table is [llength $other] by [llength [lindex $other 0]],\
                the close-and-reopen table [llength $values] by [llength [lindex $values 0]]"
        }
        dict set table values [lmap row $values row_other $other {
            lmap a $row b $row_other {expr {max($a, $b)}}
        }]
    }
    set report [dict create positions $positions reopen $screen_reopen dc $screen_dc leads $leads full $full]
    if {"dc" in $full} {
        dict set report dc_values $other
        if {[dict exists $dc transients]} {
            dict set report transients [dict get $dc transients]
        }
    }
    list $table $report
}
