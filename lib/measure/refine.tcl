# Grid refinement. The dense grid holds every shipped index value and the
# arithmetic midpoint of each interval. A midpoint whose measured value
# misses the bilinear value of its interval by more than the margin joins
# the written index.

namespace eval ::isotau::measure {
    # half of the arcs limit of signoff (5% or 2 ps), in percent and ns
    variable refine_pct 2.5
    variable refine_abs 0.001
}

proc ::isotau::measure::interval_miss {measured interpolated} {
    variable refine_pct
    variable refine_abs
    set error [expr {abs($measured - $interpolated)}]
    set allowed [expr {max($refine_pct / 100.0 * abs($measured), $refine_abs)}]
    expr {$error > $allowed ? $error / $allowed : 0.0}
}

# TABLES is a list of dense tables (rows of index_1, columns of index_2),
# each (2n-1) x (2m-1). Returns {rows columns}: the dense row and column
# numbers kept.
proc ::isotau::measure::refine {tables} {
    set table [lindex $tables 0]
    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    if {$rows < 3 || $rows % 2 == 0 || $columns < 3 || $columns % 2 == 0} {
        error "dense table of $rows x $columns is not a shipped grid with midpoints"
    }
    foreach other $tables {
        if {[llength $other] != $rows} {
            error "dense tables differ in size"
        }
        foreach row $other {
            if {[llength $row] != $columns} {
                error "dense table has a ragged row"
            }
        }
    }

    set add_row {}
    set add_column {}
    set worst_row {}
    set worst_column {}
    foreach table $tables {
        # MIDPOINTS ALONG INDEX_1
        for {set i 1} {$i < $rows} {incr i 2} {
            for {set j 0} {$j < $columns} {incr j 2} {
                set mid [expr {([lindex $table $i-1 $j] + [lindex $table $i+1 $j]) / 2.0}]
                set miss [interval_miss [lindex $table $i $j] $mid]
                if {$miss > 0} {
                    dict set add_row $i 1
                }
            }
        }
        # MIDPOINTS ALONG INDEX_2
        for {set i 0} {$i < $rows} {incr i 2} {
            for {set j 1} {$j < $columns} {incr j 2} {
                set mid [expr {([lindex $table $i $j-1] + [lindex $table $i $j+1]) / 2.0}]
                set miss [interval_miss [lindex $table $i $j] $mid]
                if {$miss > 0} {
                    dict set add_column $j 1
                }
            }
        }
        # CENTRES
        for {set i 1} {$i < $rows} {incr i 2} {
            for {set j 1} {$j < $columns} {incr j 2} {
                set mid [expr {([lindex $table $i-1 $j-1] + [lindex $table $i-1 $j+1]
                    + [lindex $table $i+1 $j-1] + [lindex $table $i+1 $j+1]) / 4.0}]
                if {[interval_miss [lindex $table $i $j] $mid] > 0} {
                    dict set add_row $i 1
                    dict set add_column $j 1
                }
            }
        }
    }

    set keep_rows {}
    for {set i 0} {$i < $rows} {incr i} {
        if {$i % 2 == 0 || [dict exists $add_row $i]} {
            lappend keep_rows $i
        }
    }
    set keep_columns {}
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == 0 || [dict exists $add_column $j]} {
            lappend keep_columns $j
        }
    }
    list $keep_rows $keep_columns
}

# The sub-table of TABLE on the kept rows and columns.
proc ::isotau::measure::pick {table rows columns} {
    set picked {}
    foreach i $rows {
        set row {}
        foreach j $columns {
            lappend row [lindex $table $i $j]
        }
        lappend picked $row
    }
    return $picked
}

proc ::isotau::measure::pick_index {values positions} {
    set picked {}
    foreach i $positions {
        lappend picked [lindex $values $i]
    }
    return $picked
}
