package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::measure

# SYNTHETIC STATES
# Each state has a full 3 x 3 table whose corners all differ; a point run
# reads the state's table, and every run is counted.
namespace eval sides_test {
    variable tables {}
    variable calls {}

    proc point {side name position} {
        variable tables
        variable calls
        lappend calls [list point $side $name]
        lassign $position i j
        lindex [dict get $tables $side] $i $j
    }

    proc full {side} {
        variable tables
        variable calls
        lappend calls [list full $side]
        dict create values [dict get $tables $side] transients 80
    }

    proc run {given sides} {
        variable tables $given
        variable calls {}
        ::isotau::measure::side_table $sides ::sides_test::point ::sides_test::full {0 0} {2 2} {1 1}
    }

    variable larger {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.33}}
    variable smaller {{0.08 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.31}}
    variable bumped {{0.08 0.18 0.28} {0.09 0.25 0.29} {0.10 0.20 0.31}}
    variable crossed {{0.12 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.30}}
}

test sides-1 {the larger state is written whichever comes first} -body {
    set one [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::smaller] {{D 0} {D 1}}]
    set two [sides_test::run [dict create {D 0} $sides_test::smaller {D 1} $sides_test::larger] {{D 0} {D 1}}]
    list [dict get [lindex $one 1] chosen] [dict get [lindex $two 1] chosen] \
        [expr {[dict get [lindex $one 0] values] eq $sides_test::larger}] \
        [expr {[dict get [lindex $two 0] values] eq $sides_test::larger}]
} -result {{D 0} {D 1} 1 1}

test sides-2 {the lead is the smaller margin of the two corners, and the third point confirms it} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::smaller] {{D 0} {D 1}}] table report
    list [format %.3f [dict get $report leads {D 1}]] [dict get $report confirm] [dict get $report full] \
        [lsort -unique [lmap call $sides_test::calls {lindex $call 0}]] [llength $sides_test::calls]
} -result {0.020 {{D 1} 0.19} {{D 0}} {full point} 6}

test sides-3 {a state that beats the written one at the third point runs in full, larger value at each point} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::bumped] {{D 0} {D 1}}] table report
    list [dict get $report full] [lindex [dict get $table values] 1 1] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2]
} -result {{{D 0} {D 1}} 0.25 0.1 0.33}

test sides-4 {corners that disagree run both states in full} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::crossed] {{D 0} {D 1}}] table report
    list [dict get $report chosen] [dict get $report full] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2]
} -result {{D 0} {{D 0} {D 1}} 0.12 0.33}

test sides-5 {one state is not a choice} -body {
    sides_test::run [dict create {D 0} $sides_test::larger] {{D 0}}
} -returnCodes error -result {side_table wants at least two side states, got 1}

test sides-6 {a point that gives no number fails naming the state} -body {
    sides_test::run [dict create {D 0} $sides_test::larger {D 1} {{x 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}}] {{D 0} {D 1}}
} -returnCodes error -result {side state {D 1} at the low corner gave 'x', not a number}

test sides-7 {full tables of another size fail} -body {
    sides_test::run [dict create {D 0} $sides_test::larger {D 1} {{0.12 0.18 0.28 0.3} {0.09 0.19 0.29 0.3} {0.10 0.20 0.30 0.3}}] {{D 0} {D 1}}
} -returnCodes error -result {full tables of side states {D 0} and {D 1} differ in size}

cleanupTests
