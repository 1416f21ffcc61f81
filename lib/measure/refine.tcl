namespace eval ::isotau::measure {
    # half of the arcs limit of signoff (5% or 2 ps), in percent and ns
    variable refine_pct 2.5
    variable refine_abs 0.001
    # share of that margin at which the screen runs an edge midpoint
    variable screen_fraction 0.5
}

# MARGIN
proc ::isotau::measure::allowed {value} {
    variable refine_pct
    variable refine_abs
    expr {max($refine_pct / 100.0 * abs($value), $refine_abs)}
}

# Error in units of the margin, so 1.0 sits on the margin.
proc ::isotau::measure::deviation {measured interpolated} {
    expr {abs($measured - $interpolated) / [allowed $measured]}
}

proc ::isotau::measure::interval_miss {measured interpolated} {
    set ratio [deviation $measured $interpolated]
    expr {$ratio > 1.0 ? $ratio : 0.0}
}

# DENSE POSITIONS
# A point is named {i j} on the shipped grid with every arithmetic midpoint
# between, so even rows and columns are shipped values. A table is a dict
# from position to value and holds only the points that were measured.
proc ::isotau::measure::dense_size {shipped axis} {
    if {[llength $shipped] < 2} {
        error "$axis has [llength $shipped] shipped values, fewer than 2"
    }
    foreach value $shipped {
        if {![string is double -strict $value]} {
            error "$axis value '$value' is not a number"
        }
    }
    foreach low [lrange $shipped 0 end-1] high [lrange $shipped 1 end] {
        if {$high <= $low} {
            error "$axis does not rise at $high"
        }
    }
    expr {2 * [llength $shipped] - 1}
}

proc ::isotau::measure::point_text {shipped_1 shipped_2 position} {
    lassign $position i j
    format "index_1 %.6g, index_2 %.6g (dense row %d, column %d)" \
        [lindex [midpoints $shipped_1] $i] [lindex [midpoints $shipped_2] $j] $i $j
}

proc ::isotau::measure::sort_points {positions} {
    lsort -integer -index 0 [lsort -integer -index 1 $positions]
}

proc ::isotau::measure::transpose {table} {
    set flipped {}
    dict for {position value} $table {
        dict set flipped [lreverse $position] $value
    }
    return $flipped
}

# Shipped grid and the centre of every cell, row by row.
proc ::isotau::measure::base_points {shipped_1 shipped_2} {
    set rows [dense_size $shipped_1 index_1]
    set columns [dense_size $shipped_2 index_2]
    set positions {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j [expr {$i % 2}]} {$j < $columns} {incr j 2} {
            lappend positions [list $i $j]
        }
    }
    return $positions
}

proc ::isotau::measure::check_points {name table shipped_1 shipped_2} {
    set rows [dense_size $shipped_1 index_1]
    set columns [dense_size $shipped_2 index_2]
    dict for {position value} $table {
        if {![regexp {^(0|[1-9][0-9]*) (0|[1-9][0-9]*)$} $position -> i j] || $i >= $rows || $j >= $columns} {
            error "$name: point '$position' is not on the $rows x $columns dense grid"
        }
        if {![string is double -strict $value]} {
            error "$name: point at [point_text $shipped_1 $shipped_2 $position] holds '$value', not a number"
        }
    }
    foreach position [base_points $shipped_1 $shipped_2] {
        if {![dict exists $table $position]} {
            error "$name: no measured point at [point_text $shipped_1 $shipped_2 $position]"
        }
    }
}

proc ::isotau::measure::bilinear_centre {table i j} {
    set sum 0.0
    foreach di {-1 1} {
        foreach dj {-1 1} {
            set sum [expr {$sum + [dict get $table [list [expr {$i + $di}] [expr {$j + $dj}]]]}]
        }
    }
    expr {$sum / 4.0}
}

# Second divided difference of LINE at shipped point P.
proc ::isotau::measure::bend {axis line p} {
    set left [expr {[lindex $axis $p] - [lindex $axis $p-1]}]
    set right [expr {[lindex $axis $p+1] - [lindex $axis $p]}]
    expr {2.0 * (([lindex $line $p+1] - [lindex $line $p]) / $right
        - ([lindex $line $p] - [lindex $line $p-1]) / $left) / ($left + $right)}
}

# SCREEN
# An edge midpoint is run when a centre beside it misses its plane by more
# than screen_fraction of the margin, or when the bend of the shipped values
# along its axis predicts that much. The bend is the second difference at
# each end of the interval that has a neighbour, the larger one taken. A
# quadratic of curvature c misses its chord by c width^2 / 8 at the midpoint.
proc ::isotau::measure::screen_axis {axis others table} {
    set count [llength $axis]
    set columns [expr {2 * $others - 1}]
    set ratios {}
    for {set j 0} {$j < $columns} {incr j 2} {
        set line {}
        for {set k 0} {$k < $count} {incr k} {
            lappend line [dict get $table [list [expr {2 * $k}] $j]]
        }
        for {set r 0} {$r < $count - 1} {incr r} {
            set i [expr {2 * $r + 1}]
            set width [expr {[lindex $axis $r+1] - [lindex $axis $r]}]
            set linear [expr {([lindex $line $r] + [lindex $line $r+1]) / 2.0}]

            # CURVATURE
            set found {}
            foreach p [list $r [expr {$r + 1}]] {
                if {$p >= 1 && $p <= $count - 2} {
                    lappend found [expr {abs([bend $axis $line $p]) * $width * $width / 8.0 / [allowed $linear]}]
                }
            }

            # An axis of two shipped values has no second difference to go
            # by, so each of its midpoints is run.
            if {[llength $found] == 0} {
                dict set ratios [list $i $j] Inf
                continue
            }

            # CENTRES BESIDE THE EDGE
            foreach centre [list [expr {$j - 1}] [expr {$j + 1}]] {
                if {$centre >= 0 && $centre < $columns} {
                    lappend found [deviation [dict get $table [list $i $centre]] [bilinear_centre $table $i $centre]]
                }
            }
            dict set ratios [list $i $j] [max_of $found]
        }
    }
    return $ratios
}

# Screen value of every edge midpoint of one table, both axes, in units of
# the margin.
proc ::isotau::measure::screen_values {shipped_1 shipped_2 table} {
    set ratios [screen_axis $shipped_1 [llength $shipped_2] $table]
    dict for {position ratio} [screen_axis $shipped_2 [llength $shipped_1] [transpose $table]] {
        dict set ratios [lreverse $position] $ratio
    }
    return $ratios
}

proc ::isotau::measure::screen {shipped_1 shipped_2 table} {
    variable screen_fraction
    set run {}
    dict for {position ratio} [screen_values $shipped_1 $shipped_2 $table] {
        if {$ratio > $screen_fraction} {
            lappend run $position
        }
    }
    sort_points $run
}

# Screened midpoints of any table that were not measured yet.
proc ::isotau::measure::edge_points {shipped_1 shipped_2 tables} {
    if {[dict size $tables] == 0} {
        error "no table to screen"
    }
    set run {}
    dict for {name table} $tables {
        check_points $name $table $shipped_1 $shipped_2
        foreach position [screen $shipped_1 $shipped_2 $table] {
            if {![dict exists $table $position]} {
                dict set run $position 1
            }
        }
    }
    sort_points [dict keys $run]
}

# REFINEMENT
# TABLES maps a name to its measured points. Every centre is judged against
# the bilinear value of its cell, and every measured edge midpoint against
# the linear value of its interval. A miss of more than the margin adds the
# midpoint's index value, and a centre that misses adds both.
#
# An edge midpoint that was not run is judged only through the screen, by
# the centres on either side, which share its interval, and by the second
# difference of the shipped values along its axis. Both are estimates, and a
# bend confined to the inside of one interval that neither shows would pass
# unseen. On the tt tables of dfxtp_1 and dlxtn_1 the screen read at least
# 0.68 of the measured error of every edge midpoint above a twentieth of the
# margin, against a screen_fraction of 0.5.
#
# Returns {rows columns}: the dense rows and columns of the written grid.
proc ::isotau::measure::refine {shipped_1 shipped_2 tables} {
    set rows [dense_size $shipped_1 index_1]
    set columns [dense_size $shipped_2 index_2]
    if {[dict size $tables] == 0} {
        error "no table to refine"
    }

    set add_row {}
    set add_column {}
    dict for {name table} $tables {
        check_points $name $table $shipped_1 $shipped_2

        # SCREENED MIDPOINTS
        foreach position [screen $shipped_1 $shipped_2 $table] {
            if {![dict exists $table $position]} {
                error "$name: the edge midpoint at [point_text $shipped_1 $shipped_2 $position] is needed and was not measured"
            }
        }

        # CENTRES
        for {set i 1} {$i < $rows} {incr i 2} {
            for {set j 1} {$j < $columns} {incr j 2} {
                if {[interval_miss [dict get $table [list $i $j]] [bilinear_centre $table $i $j]] > 0} {
                    dict set add_row $i 1
                    dict set add_column $j 1
                }
            }
        }

        # MEASURED EDGE MIDPOINTS
        dict for {position value} $table {
            lassign $position i j
            if {$i % 2 == 1 && $j % 2 == 0} {
                set linear [expr {([dict get $table [list [expr {$i - 1}] $j]]
                    + [dict get $table [list [expr {$i + 1}] $j]]) / 2.0}]
                if {[interval_miss $value $linear] > 0} {
                    dict set add_row $i 1
                }
            } elseif {$i % 2 == 0 && $j % 2 == 1} {
                set linear [expr {([dict get $table [list $i [expr {$j - 1}]]]
                    + [dict get $table [list $i [expr {$j + 1}]]]) / 2.0}]
                if {[interval_miss $value $linear] > 0} {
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

# Points of the written grid that no deck has run yet, which are the rest of
# every added row and column.
proc ::isotau::measure::added_points {rows columns tables} {
    set run {}
    foreach i $rows {
        foreach j $columns {
            dict for {name table} $tables {
                if {![dict exists $table [list $i $j]]} {
                    dict set run [list $i $j] 1
                }
            }
        }
    }
    dict keys $run
}

# WRITTEN GRID
# Index values and tables of the written grid, each value a measured point.
proc ::isotau::measure::written {shipped_1 shipped_2 tables} {
    lassign [refine $shipped_1 $shipped_2 $tables] rows columns
    set written [dict create \
        index_1 [pick_index [midpoints $shipped_1] $rows] \
        index_2 [pick_index [midpoints $shipped_2] $columns]]
    dict for {name table} $tables {
        set picked {}
        foreach i $rows {
            set row {}
            foreach j $columns {
                if {![dict exists $table [list $i $j]]} {
                    error "$name: the written grid needs [point_text $shipped_1 $shipped_2 [list $i $j]], which was not measured"
                }
                lappend row [dict get $table [list $i $j]]
            }
            lappend picked $row
        }
        dict set written $name $picked
    }
    return $written
}

proc ::isotau::measure::pick_index {values positions} {
    set picked {}
    foreach i $positions {
        lappend picked [lindex $values $i]
    }
    return $picked
}

# POINT CHOICE
# RUN is called as {*}$run DECK POSITIONS for each deck with points and
# answers with one list of values a table name, in the order of POSITIONS.
# The dense deck holds the shipped grid and every centre, the edges deck the
# screened edge midpoints, and the added deck the rest of every row and
# column that refine adds. Returns the measured points of each table and the
# points of each deck.
proc ::isotau::measure::measure_grid {shipped_1 shipped_2 run} {
    set tables {}
    set decks {}
    foreach deck {dense edges added} {
        switch -- $deck {
            dense {
                set positions [base_points $shipped_1 $shipped_2]
            }
            edges {
                set positions [edge_points $shipped_1 $shipped_2 $tables]
            }
            added {
                lassign [refine $shipped_1 $shipped_2 $tables] rows columns
                set positions [added_points $rows $columns $tables]
            }
        }
        dict set decks $deck $positions
        if {[llength $positions] == 0} {
            continue
        }

        set answer [{*}$run $deck $positions]
        if {[dict size $answer] == 0} {
            error "$deck deck gave no table"
        }
        if {[dict size $tables] > 0 && [lsort [dict keys $answer]] ne [lsort [dict keys $tables]]} {
            error "$deck deck gave tables [lsort [dict keys $answer]], not [lsort [dict keys $tables]]"
        }
        dict for {name values} $answer {
            if {[llength $values] != [llength $positions]} {
                error "$deck deck gave [llength $values] $name values for [llength $positions] points"
            }
            foreach position $positions value $values {
                dict set tables $name $position $value
            }
        }
    }

    # ROW BY ROW
    set sorted {}
    dict for {name table} $tables {
        dict set sorted $name {}
        foreach position [sort_points [dict keys $table]] {
            dict set sorted $name $position [dict get $table $position]
        }
    }
    dict create points $sorted decks $decks
}
