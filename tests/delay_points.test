package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::measure

# TABLES
# A table here is every dense point of a function, as if the whole 13 x 13
# had been measured. measure_grid takes from it only the points it asks
# for, deck by deck, and the full table gives the verdict to match.
set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}

proc sloped {x y} {
    expr {1.0 + 0.4 * $x + 5.0 * $y + 3.0 * $x * $y}
}
proc dense {shipped_1 shipped_2 function} {
    set table {}
    set i 0
    foreach x [::isotau::measure::midpoints $shipped_1] {
        set j 0
        foreach y [::isotau::measure::midpoints $shipped_2] {
            dict set table [list $i $j] [{*}$function $x $y]
            incr j
        }
        incr i
    }
    return $table
}
proc from_rows {rows} {
    set table {}
    set i 0
    foreach row $rows {
        set j 0
        foreach value $row {
            dict set table [list $i $j] $value
            incr j
        }
        incr i
    }
    return $table
}
proc lookup {tables deck positions} {
    lappend ::decks_run $deck
    set answer {}
    dict for {name table} $tables {
        dict set answer $name [lmap position $positions {dict get $table $position}]
    }
    return $answer
}
proc choose {shipped_1 shipped_2 tables} {
    set ::decks_run {}
    ::isotau::measure::measure_grid $shipped_1 $shipped_2 [list lookup $tables]
}
proc verdicts {shipped_1 shipped_2 tables} {
    set grid [choose $shipped_1 $shipped_2 $tables]
    list [::isotau::measure::refine $shipped_1 $shipped_2 [dict get $grid points]] \
        [::isotau::measure::refine $shipped_1 $shipped_2 $tables]
}
proc even_columns {i count} {
    set positions {}
    for {set j 0} {$j < $count} {incr j 2} {
        lappend positions [list $i $j]
    }
    return $positions
}
proc even_rows {j count} {
    set positions {}
    for {set i 0} {$i < $count} {incr i 2} {
        lappend positions [list $i $j]
    }
    return $positions
}

# A kink at a shipped value: linear inside every interval, so each midpoint
# lies on its line, yet the second difference at the kink is large.
proc kink_1 {x y} {
    expr {[sloped $x $y] + 2.0 * max(0.0, $x - 0.650743)}
}
proc kink_2 {x y} {
    expr {[sloped $x $y] + 20.0 * max(0.0, $y - 0.0618331)}
}
proc saddle {x y} {
    expr {[sloped $x $y] + 0.18 * $x * $x - 12.9 * $y * $y}
}

# BASE DECK
test points-1 {base deck is the shipped grid and every centre} -body {
    set positions [::isotau::measure::base_points $slews $loads]
    list [llength $positions] [lrange $positions 0 8] [lindex $positions end]
} -result {85 {{0 0} {0 2} {0 4} {0 6} {0 8} {0 10} {0 12} {1 1} {1 3}} {12 12}}
test points-2 {flat table with unequal corners runs no second or third deck} -body {
    set tables [dict create delay [dense $slews $loads sloped] transition [dense $slews $loads sloped]]
    set grid [choose $slews $loads $tables]
    list $::decks_run [lmap deck {dense edges added} {llength [dict get $grid decks $deck]}] \
        [::isotau::measure::refine $slews $loads [dict get $grid points]]
} -result {dense {85 0 0} {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}}}
test points-3 {edge deck takes the screened midpoints of either table, in both orders} -body {
    set flat [dense $slews $loads sloped]
    set kinked [dense $slews $loads kink_1]
    set base {}
    foreach name {flat kinked} {
        foreach position [::isotau::measure::base_points $slews $loads] {
            dict set base $name $position [dict get [set $name] $position]
        }
    }
    set first [::isotau::measure::edge_points $slews $loads [dict create a [dict get $base kinked] b [dict get $base flat]]]
    set second [::isotau::measure::edge_points $slews $loads [dict create a [dict get $base flat] b [dict get $base kinked]]]
    list [expr {$first eq $second}] [llength $first]
} -result {1 14}

# SCREEN ALONG ONE AXIS
test screen-1 {kink along index_1 runs the index_1 midpoints beside it, last interval included} -body {
    set table [dense $slews $loads kink_1]
    set run [::isotau::measure::screen $slews $loads $table]
    expr {$run eq [::isotau::measure::sort_points [concat [even_columns 9 13] [even_columns 11 13]]]}
} -result 1
test screen-2 {kink along index_2 runs the index_2 midpoints beside it, last interval included} -body {
    set table [dense $slews $loads kink_2]
    set run [::isotau::measure::screen $slews $loads $table]
    expr {$run eq [::isotau::measure::sort_points [concat [even_rows 9 13] [even_rows 11 13]]]}
} -result 1
test screen-3 {kinks along either axis add nothing, as the full grid says} -body {
    list [verdicts $slews $loads [dict create delay [dense $slews $loads kink_1]]] \
        [verdicts $slews $loads [dict create delay [dense $slews $loads kink_2]]]
} -result [lrepeat 2 [lrepeat 2 {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}}]]
test screen-4 {saddle whose last centre cancels still runs the last midpoints of both axes} -body {
    set table [dense $slews $loads saddle]
    set tables [dict create delay $table]
    lassign [verdicts $slews $loads $tables] chosen full
    set edges [dict get [choose $slews $loads $tables] decks edges]
    list [expr {$chosen eq $full}] $chosen \
        [expr {[::isotau::measure::deviation [dict get $table {11 11}] [::isotau::measure::bilinear_centre $table 11 11]] < 0.01}] \
        [expr {{11 0} in $edges}] [expr {{0 11} in $edges}] [expr {{11 12} in $edges}] $::decks_run
} -result {1 {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}} 1 1 1 0 {dense edges}}

# THRESHOLD
# Shipped axes {0 1 2}; every value stays under 0.04 ns, so the margin is
# the 1 ps floor. A kink of slope change c at 1 bends the second difference
# to c, and each interval of width 1 is screened at c / 8 / 0.001 = 125 c of
# the margin, against a fraction of 0.5. The function is bilinear inside
# each cell, so the centres lie on their planes.
proc small {c x y} {
    expr {0.01 + 0.001 * $x + 0.002 * $y + 0.0005 * $x * $y + $c * max(0.0, $x - 1.0)}
}
test threshold-1 {bend just past the screen runs every index_1 midpoint} -body {
    ::isotau::measure::screen {0 1 2} {0 1 2} [dense {0 1 2} {0 1 2} {small 0.00402}]
} -result {{1 0} {1 2} {1 4} {3 0} {3 2} {3 4}}
test threshold-2 {bend just inside the screen runs none} -body {
    ::isotau::measure::screen {0 1 2} {0 1 2} [dense {0 1 2} {0 1 2} {small 0.00398}]
} -result {}
test threshold-3 {centre just past the screen runs its four edge midpoints} -body {
    set table [dense {0 1 2} {0 1 2} {small 0.0}]
    dict set table {1 1} [expr {[dict get $table {1 1}] + 0.000503}]
    ::isotau::measure::screen {0 1 2} {0 1 2} $table
} -result {{0 1} {1 0} {1 2} {2 1}}
test threshold-4 {centre just inside the screen runs none} -body {
    set table [dense {0 1 2} {0 1 2} {small 0.0}]
    dict set table {1 1} [expr {[dict get $table {1 1}] + 0.000497}]
    ::isotau::measure::screen {0 1 2} {0 1 2} $table
} -result {}
test threshold-5 {centre on either side of an edge runs it} -body {
    set table [dense {0 1 2} {0 1 2} {small 0.0}]
    set left $table
    dict set left {1 1} [expr {[dict get $table {1 1}] - 0.0008}]
    set right $table
    dict set right {1 3} [expr {[dict get $table {1 3}] - 0.0008}]
    list [::isotau::measure::screen {0 1 2} {0 1 2} $left] [::isotau::measure::screen {0 1 2} {0 1 2} $right]
} -result {{{0 1} {1 0} {1 2} {2 1}} {{0 3} {1 2} {1 4} {2 3}}}
test threshold-6 {bend at either end of an interval runs it} -body {
    # axis {0 1 2 3}: interval 1 to 2 is dense row 3, with a second difference at each end
    proc at_1 {x y} {expr {0.01 + 0.001 * $y + 0.006 * max(0.0, 1.0 - $x)}}
    proc at_2 {x y} {expr {0.01 + 0.001 * $y + 0.006 * max(0.0, $x - 2.0)}}
    list [::isotau::measure::screen {0 1 2 3} {0 1 2} [dense {0 1 2 3} {0 1 2} at_1]] \
        [::isotau::measure::screen {0 1 2 3} {0 1 2} [dense {0 1 2 3} {0 1 2} at_2]]
} -result {{{1 0} {1 2} {1 4} {3 0} {3 2} {3 4}} {{3 0} {3 2} {3 4} {5 0} {5 2} {5 4}}}
test threshold-7 {two shipped values give no second difference, so every midpoint runs} -body {
    ::isotau::measure::screen {0 1} {0 1 2} [dense {0 1} {0 1 2} {small 0.0}]
} -result {{1 0} {1 2} {1 4}}

# PLANTED BENDS
# The sloped with one shipped point raised: the centres beside it and every
# other midpoint move with their corners, while the index_1 midpoint at
# dense (3, 0) stays where it was, 0.1 ns below its line.
proc bent_edge {} {
    set table [dense $::slews $::loads sloped]
    set raise 0.2
    dict set table {4 0} [expr {[dict get $table {4 0}] + $raise}]
    foreach position {{3 1} {5 1}} {
        dict set table $position [expr {[dict get $table $position] + $raise / 4.0}]
    }
    foreach position {{5 0} {4 1}} {
        dict set table $position [expr {[dict get $table $position] + $raise / 2.0}]
    }
    return $table
}
test planted-1 {bent edge: the screen runs its midpoint, the row is added and measured} -body {
    set tables [dict create delay [bent_edge]]
    set grid [choose $slews $loads $tables]
    set written [::isotau::measure::written $slews $loads [dict get $grid points]]
    list [expr {{3 0} in [dict get $grid decks edges]}] \
        [dict get $grid decks added] \
        [::isotau::measure::refine $slews $loads [dict get $grid points]] \
        [::isotau::measure::refine $slews $loads $tables] \
        [lindex [dict get $written index_1] 2] [llength [dict get $written delay]]
} -result {1 {{3 2} {3 4} {3 6} {3 8} {3 10} {3 12}} {{0 2 3 4 6 8 10 12} {0 2 4 6 8 10 12}} {{0 2 3 4 6 8 10 12} {0 2 4 6 8 10 12}} 0.03809175 8}
test planted-2 {bent edge: centres on their planes, so the curvature alone runs it} -body {
    set table [bent_edge]
    list [format %.3f [::isotau::measure::deviation [dict get $table {3 1}] [::isotau::measure::bilinear_centre $table 3 1]]] \
        [format %.3f [::isotau::measure::deviation [dict get $table {5 1}] [::isotau::measure::bilinear_centre $table 5 1]]] \
        [format %.3f [::isotau::measure::deviation [dict get $table {3 0}] \
            [expr {([dict get $table {2 0}] + [dict get $table {4 0}]) / 2.0}]]]
} -result {0.000 0.000 3.930}
test planted-3 {bent centre: its edges run, both index values are added and measured} -body {
    set table [dense $slews $loads sloped]
    dict set table {7 5} [expr {[dict get $table {7 5}] + 0.2}]
    set tables [dict create delay $table transition [dense $slews $loads sloped]]
    set grid [choose $slews $loads $tables]
    set written [::isotau::measure::written $slews $loads [dict get $grid points]]
    list [dict get $grid decks edges] [dict get $grid decks added] \
        [::isotau::measure::refine $slews $loads [dict get $grid points]] \
        [::isotau::measure::refine $slews $loads $tables] \
        [lindex [dict get $written delay] 4 3]
} -result {{{6 5} {7 4} {7 6} {8 5}} {{0 5} {2 5} {4 5} {7 0} {7 2} {7 8} {7 10} {7 12} {10 5} {12 5}} {{0 2 4 6 7 8 10 12} {0 2 4 5 6 8 10 12}} {{0 2 4 6 7 8 10 12} {0 2 4 5 6 8 10 12}} 1.3158229063050872}

# MISSING AND GARBLED POINTS
test missing-1 {refine with a screened midpoint missing fails naming it} -body {
    set table [dense $slews $loads kink_1]
    set grid [choose $slews $loads [dict create delay $table]]
    set points [dict get $grid points]
    dict unset points delay {11 0}
    ::isotau::measure::refine $slews $loads $points
} -returnCodes error -result {delay: the edge midpoint at index_1 1.07537, index_2 0.0005 (dense row 11, column 0) is needed and was not measured}
test missing-2 {refine with a centre missing fails naming it} -body {
    set table [dense $slews $loads sloped]
    dict unset table {5 7}
    ::isotau::measure::refine $slews $loads [dict create transition $table]
} -returnCodes error -result {transition: no measured point at index_1 0.0878035, index_2 0.016297 (dense row 5, column 7)}
test missing-3 {written grid with an added row not measured fails naming the point} -body {
    set table [dense $slews $loads sloped]
    dict set table {7 5} [expr {[dict get $table {7 5}] + 0.2}]
    dict unset table {7 0}
    ::isotau::measure::written $slews $loads [dict create delay $table]
} -returnCodes error -result {delay: the written grid needs index_1 0.202392, index_2 0.0005 (dense row 7, column 0), which was not measured}
test garbled-1 {ragged answer from a deck fails} -body {
    set short {apply {{deck positions} {dict create delay [lrange [lrepeat [llength $positions] 1.0] 1 end]}}}
    ::isotau::measure::measure_grid $slews $loads $short
} -returnCodes error -result {dense deck gave 84 delay values for 85 points}
test garbled-2 {deck that answers with no table fails} -body {
    ::isotau::measure::measure_grid $slews $loads [list apply {{deck positions} {return {}}}]
} -returnCodes error -result {dense deck gave no table}
test garbled-3 {value that is not a number fails} -body {
    set table [dense $slews $loads sloped]
    dict set table {2 2} 0.3x
    ::isotau::measure::refine $slews $loads [dict create delay $table]
} -returnCodes error -result {delay: point at index_1 0.0230506, index_2 0.00131045 (dense row 2, column 2) holds '0.3x', not a number}
test garbled-4 {position that is not two row and column numbers fails} -body {
    set table [dense $slews $loads sloped]
    dict set table {02 2} 1.0
    ::isotau::measure::refine $slews $loads [dict create delay $table]
} -returnCodes error -result {delay: point '02 2' is not on the 13 x 13 dense grid}
test garbled-5 {shipped axis that does not rise fails} -body {
    ::isotau::measure::refine {0.01 0.5 0.3} $loads [dict create delay {}]
} -returnCodes error -result {index_1 does not rise at 0.3}
test garbled-6 {refine of no table fails} -body {
    ::isotau::measure::refine $slews $loads {}
} -returnCodes error -result {no table to refine}

# STORED RESULT
proc stored {tables} {
    set grid [choose $::slews $::loads $tables]
    set written [::isotau::measure::written $::slews $::loads [dict get $grid points]]
    dict create index_1 [dict get $written index_1] index_2 [dict get $written index_2] \
        delay [dict get $written delay] transition [dict get $written transition] \
        shipped_1 $::slews shipped_2 $::loads points [dict get $grid points]
}
test stored-1 {edge tables come from the measured points on the written grid} -body {
    set table [dense $slews $loads sloped]
    dict set table {7 5} [expr {[dict get $table {7 5}] + 0.2}]
    lassign [::isotau::measure::edge_tables [stored [dict create delay $table transition [dense $slews $loads sloped]]]] delay transition
    list [llength [dict get $delay index_1]] [llength [dict get $transition index_2]] \
        [lindex [dict get $delay values] 4 3] [lindex [dict get $delay values] 4 4] [lindex [dict get $delay values] 0 3]
} -result {8 8 1.3158229063050872 1.1314306811275499 1.03527696755}
test stored-2 {stored table that differs from its points fails} -body {
    set result [stored [dict create delay [dense $slews $loads sloped] transition [dense $slews $loads sloped]]]
    dict set result delay [lreplace [dict get $result delay] 0 0 [lrepeat 7 1.0]]
    ::isotau::measure::edge_tables $result
} -returnCodes error -result {delay result: stored delay differs from the written grid of its points}
test stored-3 {result without measured points fails} -body {
    set result [stored [dict create delay [dense $slews $loads sloped] transition [dense $slews $loads sloped]]]
    ::isotau::measure::edge_tables [dict remove $result points]
} -returnCodes error -result {delay result has no points}

# WHOLE TABLE THROUGH A STAND-IN
# delay_table hands each deck to ::isotau::ngspice::run. The stand-in reads
# the slews and loads back from the deck, answers with the bent centre of
# planted-3 as a narrow bump, and keeps the folder of every run. The real
# proc is put back after each use, because every suite shares one
# interpreter.
set flop [dict create cell dff corner tt vdd 1.8 netlist /none.spice \
    ports {CLK D VGND VNB VPB VPWR Q} models "* models" \
    arcs {
        rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
        pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
              Q {direction output function IQ pg {VPWR VGND}}}
        store {0 {D 0} 1 {D 1}}
        clock {pin CLK active rise}
    } \
    time 1e-9 capacitance 1e-12 span 0.6 reltol 1e-4 step 2e-12 \
    v_in_rise 0.9 v_in_fall 0.9 v_out_rise 0.9 v_out_fall 0.9 \
    slew_low_rise 0.36 slew_high_rise 1.44 slew_low_fall 0.36 slew_high_fall 1.44]
set flop_arc {pin Q related_pin CLK timing_type rising_edge edges {rise {related rise before {D 1} state 0}}}

proc bump {x y} {
    set x0 0.20239249999999998
    set y0 0.006218085
    expr {[sloped $x $y] + 0.2 * exp(-pow(($x - $x0) / (0.001 * $x0), 2) - pow(($y - $y0) / (0.001 * $y0), 2))}
}
proc through_stand_in {function script} {
    set ::stand_in_function $function
    set ::stand_in_folders {}
    rename ::isotau::ngspice::run ::isotau::ngspice::run_kept
    proc ::isotau::ngspice::run {folder text args} {
        lappend ::stand_in_folders [file tail $folder]
        set slews {}
        set loads {}
        foreach {- name k value} [regexp -all -inline -line {^let (slews|loads)\[(\d+)\] = (\S+)$} $text] {
            lappend $name $value
        }
        set records {}
        set k 0
        foreach slew $slews load $loads {
            set delay [expr {[{*}$::stand_in_function [expr {$slew / 1e-9}] [expr {$load / 1e-12}]] * 1e-9}]
            lappend records [dict create key [list point $k] \
                values [dict create delay $delay transition [expr {$delay / 4.0}] settled 1.8]]
            incr k
        }
        check_expect $folder $records [dict get $args -expect]
        return $records
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::isotau::ngspice::run {}
        rename ::isotau::ngspice::run_kept ::isotau::ngspice::run
    }
}
test table-1 {flat table runs the probe and the dense deck only} -body {
    set result [through_stand_in sloped {
        ::isotau::measure::delay_table $flop $flop_arc rise $slews $loads /runs/delay_CLK_Q_rise
    }]
    list $::stand_in_folders [dict get $result transients] [dict get $result decks probe] \
        [expr {[dict get $result index_1] eq $slews && [dict get $result index_2] eq $loads}] \
        [dict size [dict get $result points delay]]
} -result {{probe dense} {probe 2 dense 85 edges 0 added 0} {{12 0} {12 12}} 1 85}
test table-2 {bent centre runs its edges and the added row and column, each in its own folder} -body {
    set result [through_stand_in bump {
        ::isotau::measure::delay_table $flop $flop_arc rise $slews $loads /runs/delay_CLK_Q_rise
    }]
    set file [makeFile {} delay_result.tcl]
    ::isotau::measure::write_result $file $result
    lassign [::isotau::measure::edge_tables [::isotau::measure::read_result $file]] delay transition
    list $::stand_in_folders [dict get $result transients] [dict get $result decks edges] \
        [lindex [dict get $delay index_1] 4] [lindex [dict get $transition index_2] 3] \
        [format %.6f [lindex [dict get $delay values] 4 3]] [format %.6f [lindex [dict get $transition values] 4 3]]
} -cleanup {
    removeFile delay_result.tcl
} -result {{probe dense edges added} {probe 2 dense 85 edges 4 added 10} {{6 5} {7 4} {7 6} {8 5}} 0.20239249999999998 0.006218085 1.315823 0.328956}

# FLOW RESULTS
# The dense tables of the tt run at commit 7ea2529, measured at every point.
# The chosen points must reach the verdict of the full grid. The screen of
# every edge midpoint above a twentieth of the margin must also stay above
# screen_fraction of its measured error, so that the same shape scaled to
# a miss would still have been run.
set fixtures [lsort [glob -directory [file join $root tests fixtures delay_dense] *.tcl]]
proc fixture {file} {
    set result {}
    source $file
    dict create \
        delay [from_rows [dict get $result delay]] \
        transition [from_rows [dict get $result transition]] \
        shipped_1 [dict get $result shipped_1] \
        shipped_2 [dict get $result shipped_2]
}
proc chord {table position} {
    lassign $position i j
    if {$i % 2 == 1} {
        set low [list [expr {$i - 1}] $j]
        set high [list [expr {$i + 1}] $j]
    } else {
        set low [list $i [expr {$j - 1}]]
        set high [list $i [expr {$j + 1}]]
    }
    expr {([dict get $table $low] + [dict get $table $high]) / 2.0}
}

test flow-1 {six fixture tables are found} -body {
    lmap file $fixtures {file tail $file}
} -result {dfxtp_1_delay_CLK_Q_fall.tcl dfxtp_1_delay_CLK_Q_rise.tcl dlxtn_1_delay_D_Q_fall.tcl dlxtn_1_delay_D_Q_rise.tcl dlxtn_1_delay_GATE_N_Q_fall.tcl dlxtn_1_delay_GATE_N_Q_rise.tcl}
foreach file $fixtures {
    set name [file rootname [file tail $file]]
    test flow-verdict-$name "$name: chosen points give the verdict of the full grid" -body {
        set data [fixture $file]
        set tables [dict filter $data key delay transition]
        set shipped_1 [dict get $data shipped_1]
        set shipped_2 [dict get $data shipped_2]
        set grid [choose $shipped_1 $shipped_2 $tables]
        set counts [lmap deck {dense edges added} {llength [dict get $grid decks $deck]}]
        puts [format "%-32s transients: probe 2, dense %d, edges %d, added %d, total %d of 171" \
            $name {*}$counts [expr {2 + [::tcl::mathop::+ {*}$counts]}]]
        set chosen [::isotau::measure::refine $shipped_1 $shipped_2 [dict get $grid points]]
        set full [::isotau::measure::refine $shipped_1 $shipped_2 $tables]
        list [expr {$chosen eq $full}] [llength [lindex $chosen 0]] [llength [lindex $chosen 1]]
    } -result {1 7 7}
    test flow-screen-$name "$name: screen covers the measured error of every edge midpoint" -body {
        set data [fixture $file]
        set short {}
        foreach table_name {delay transition} {
            set table [dict get $data $table_name]
            dict for {position ratio} [::isotau::measure::screen_values [dict get $data shipped_1] [dict get $data shipped_2] $table] {
                set error [::isotau::measure::deviation [dict get $table $position] [chord $table $position]]
                if {$error >= 0.05 && $ratio <= $::isotau::measure::screen_fraction * $error} {
                    lappend short "$table_name $position error $error screen $ratio"
                }
            }
        }
        return $short
    } -result {}
}

cleanupTests
